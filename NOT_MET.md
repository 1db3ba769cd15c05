# What is not met

CI prints this list on every run. A row leaves it only when what it names is built and gated in CI.
No release is cut while it holds a row. Sections: cells and views of the request not yet built; figures not
yet reached; faults of the request not yet planted; checks of the issues so far not met; listed misses
(test cases that fail and stay in).

## Cells of the first set not yet built
- INV x2/x4, BUF x4, NAND3, NAND4, NOR2 x1/x2, NOR3, AOI21, AOI211, OAI22, OAI211, plain 3-state inverter,
  decap cells: not built yet (INV x1, llsc__inv_1, is built and gated like the other gates).

## Macro and comparison
- 16-word by 8-bit pitch-matched macro with shared met2 read bit-lines, NAND/NOR word decoder, NOR/AOI write
  gating: not built.
- second read path as an AOI22/NAND mux tree: not built.
- synthesised comparison macro (Yosys + OpenROAD on sky130hs) and the side-by-side table of area per bit,
  read delay and leakage per stored bit at 125 C: not built.
- ngspice on the extracted macro writing and reading back checkerboard and random patterns at the slow and
  leaky-hot corners, with every other driver on the bit-line leaking: not built.
- data-retention voltage (both butterfly eyes positive) per temperature: not reported yet.
- macro deliberate bugs: one word's 3-state enable inverted; AOI21 A1 and B1 exchanged: not planted yet
  (no macro, no AOI21).

## Later work of the request
- 128-word bit-line with the strong-against-weak driver study at -40, 27 and 125 C: not done.
- integrated clock gate for the write side: not drawn.
- full corner set behind a make target: only tt, ss and ffhot exist.
- min and max RC corners: only one RC corner (nominal) exists, for cells (Magic's sky130A extraction style)
  and for the block (the sky130hs platform's setRC.tcl).
- folded (two-finger) devices in the logic gates: not drawn. The gates' sizing study sweeps only widths the
  template draws in one finger (nfet W up to 0.84 um, pfet W up to 1.0 um); at the chosen lengths (nfet 0.18,
  hvt pfet 0.25 um) AOI22 and OAI21 then reach no better than 1.521 and 1.525 times the kit cells' delays
  (see Figures not reached); folded pull-ups would bring them within 1.5 times (the gates' sizing report,
  `make gate-sizing` of 2026-12-18 04:31 UTC).

## Figures not reached
- The CI budget: on the machine of 2026-12-19 `.ci/run` took 6727 s on 2 cores, over the specification's
  60 minutes (3600 s), and its budget gate failed the run (clean clone of commit be74ed1, `taskset -c 0,1`,
  `CI=true`, TERM unset, empty HOME, 19:39 to 21:31 UTC; every step of `make all` passed, and every test but
  the listed misses).
  `make all` 4644 s, of it characterise-central 2464 s (the two latches' setup and hold searches about three
  quarters of it) and resim-central 1228 s; the test suite 2082 s, its longest: the datasheet's freshness
  check 464 s (a fresh datasheet run), the functional simulation on the seven LVS-alone copies about 500 s,
  the gates' layout-corner builds at least 570 s, the block sign-off cases about 270 s (pytest's --durations
  list of that run). That machine took 2 to 3 times as long as the one of the README's earlier run (2183 s on
  2026-12-18) for the same steps. Not met yet: the latches' cheaper constraint search (see the run-order entry
  below) would take about 1200 s off; the functional runs of the five CDL-only copies simulate a netlist
  extracted from the product's own layout again; with both the run would still stay above 60 minutes on such a
  machine.
- AOI22 (llsc__a22oi_1, nfet 0.42 / hvt pfet 1.0 um at L 0.18 / 0.25 um): worst tt fall 1.521 times the kit
  a22oi_1's at the Verilog delay point (rise 1.49996 times), above the 1.5 times of
  `devices.gate_sizing.delay_ratio`: the hvt pull-up stack at L 0.25 um within one finger of 1.0 um holds the
  rise at the ratio only with the least nfet drain load on Y, so the nfets stay at 0.42 um (at 0.52 um the rise
  is 1.55 times); folded pull-ups would reach it, not drawn (the gates' sizing report, `make gate-sizing` of
  2026-12-18 04:31 UTC).
- OAI21 (llsc__o21ai_1, nfet 0.42 / hvt pfet 1.0 um at L 0.18 / 0.25 um): worst tt rise 1.525 times the kit
  o21ai_1's (fall 1.496 times), above the 1.5 times: the hvt pull-up stack (A1 series A2) at L 0.25 um within
  one finger of 1.0 um; folded pull-ups would reach it, not drawn (same report and run).
- The strong latch's output driver (4 fingers of 0.42 um at L 0.18 um, the fastest of 1 to 4 fingers) is not
  within the specification's 1.5 ns max transition on a read bit-line of 128 drivers of its own kind at ss: its
  worst 20%-80% transition there is 6.22 ns. No count of 1 to 4 fingers at L 0.15 or 0.18 um gets below that:
  every finger also loads the line through the 127 disabled drivers of its own kind (2 fingers 7.23 ns, 1 finger
  11.6 ns). On the 16-driver bit-line it is 0.829 ns. Figures from the CDL with estimated junction areas and
  wire (reports/strong_latch_sizing.md). Its Liberty max_capacitance at ss (0.055 pF) is accordingly far below
  that bit-line's 0.433 pF.
- Datasheet figures where ours is worse than the kit's (the datasheet report, every row from its run
  `python -m char.datasheet --step-check --jobs 6` of 2026-12-18 19:37 UTC; every such figure is in the report's
  list "Worse than the kit" of that cell):
  - weak latch against dlxtp_1 + einvp_1: area 1.20 times; all 12 delays 1.46 to 3.30 times and every
    transition worse (its stacked hvt pull-up, W 0.42 um at L 0.30 um, gives 14.5 uA against einvp_1's
    59 uA: drive traded for leakage).
  - strong latch against dlxtp_1 + einvp_2: area 1.41 times (21 sites); write and transparent fall delays into
    0.02 pF 2.28 to 2.44 times at tt and ss (the weak core drives the gates of four output fingers through its
    stacked hvt pfets at L 0.30 um); write and transparent rise at tt into 0.02 pF 1.05 to 1.09 times; read rise
    into 0.02 pF 1.34 times at tt and 1.19 times at ss; into 0.434 pF rises 1.08 to 1.21 times and write and
    transparent falls 1.27 to 1.44 times; rise transitions worse at both loads and write/transparent fall
    transitions into 0.02 pF about 1.9 times (its pull-up gives 89.5 uA against einvp_2's 109 uA).
  - llsc__buf_2 against sky130_fd_sc_hd__buf_2: area 1.60 times (the project's
    3.33 um template and 0.48 um site against the kit's 2.72 um and 0.46 um); 7 of 8 delays 1.00 to 1.01
    times and leakage mean, least and greatest 1.00 times (within 0.4%) at all three points: the same
    device sizes as the kit's, with unshared input-stage diffusions (larger junctions: a little more
    capacitance and junction leakage); no transition worse.
  - llsc__nand2_1 against sky130_fd_sc_hd__nand2_1: area 1.70 times (the
    project's 3.33 um template and four 0.48 um sites); all 16 delays and transitions worse, delays 1.36 to 1.68
    times, transitions 1.42 to 1.84 times: hvt pull-ups W 1.0 um at L 0.25 um and series nfets W 0.42 um at
    L 0.18 um against the kit's 1.0 um pfets and 0.65 um nfets at L 0.15 um trade drive for leakage (mean 55
    times less at tt 27 C, 34 times less at ff 1.95 V 125 C).
  - llsc__a22oi_1 against sky130_fd_sc_hd__a22oi_1: area 1.28 times; all 32 delays
    and transitions worse, delays 1.23 to 1.63 times, transitions 1.17 to 1.72 times: the stacked hvt pull-ups
    (W 1.0 um at L 0.25 um) and the series nfet pairs (W 0.42 um at L 0.18 um) trade drive for leakage (mean 47
    times less at tt 27 C, 26 times less at ff 1.95 V 125 C).
  - llsc__o21ai_1 against sky130_fd_sc_hd__o21ai_1: area 1.60 times; all 24 delays
    and transitions worse, delays 1.20 to 1.75 times, transitions 1.16 to 1.93 times: hvt pull-ups W 1.0 um at
    L 0.25 um (a stacked pair for A1, A2) and nfets W 0.42 um at L 0.18 um trade drive for leakage (mean 51
    times less at tt 27 C, 20 times less at ff 1.95 V 125 C).
  - llsc__inv_1 against sky130_fd_sc_hd__inv_1: area 1.28 times (the project's
    3.33 um template and three 0.48 um sites); all 16 delays and transitions worse, delays 1.32 to 1.60 times,
    transitions 1.30 to 1.80 times: the hvt pull-up W 1.0 um at L 0.25 um and the nfet W 0.42 um at L 0.18 um
    against the kit's 1.0 um pfet and 0.65 um nfet at L 0.15 um trade drive for leakage (mean 56 times less at
    tt 27 C, 31 times less at ff 1.95 V 125 C).
- The weak latch's nfet length, 0.18 um (1.2 times minimum), lies outside the request's 1.5 to 2 times stretch:
  on SKY130's model bins the nfet leaks least at 0.18 um (spec/SPEC.md, section Devices).

## Checks of the issues so far not met or only in part
- Magic's extraction writes a cell's parasitic elements in a different order from run to run (the same GDS gave
  two orders on 2026-12-18), and the strong latch's capacitor GATE-VNB as 0.56897 or 0.56898 fF (clean-clone
  builds of 2026-12-18): the simulated figures then differ slightly between runs (within the bands); the
  extracted netlists are not put in a canonical order. The reports' netlist rows therefore leave R and C values
  out and name the cell's GDS beside (step reports-current); the netlist hash the Liberty headers quote keeps the
  values and so differs between such builds. With the independent bench's 16 s leakage hold one such
  reordering failed its settle check at ss; the hold is now 32 s.
- Leakage figures depend on ngspice's tolerances in a way not resolved. Every bench (characteriser, independent
  bench, datasheet) uses reltol 1e-4 (abstol 1e-16 A, vntol 1e-9 V, gmin 1e-15 S). The DC operating point of the
  datasheet's strong-latch leakage deck at tt 27 C (run here on 2026-12-18 with every node set from the end of its
  transient, one `.op` per reltol) gives the strong latch's state 2 (stored 0, D 0, TE=0, line at VDD) 1.475 pA at
  reltol 1e-3 and 1e-4, as the transients and the Liberty (2.66 pW) do, but 4.02, 4.08 and 4.09 pA at reltol 1e-5,
  1e-6 and 1e-7 (the kit pair's same state 5.54 against 6.51 pA); that tighter solution puts internal nodes of the
  latch at 1.95 to 2.04 V, above the 1.8 V supplies, which no passive network of the cell's devices can do, so it
  was not taken as the better figure. A transient at reltol 1e-5 with no step limit stopped at 1.1 ns (time step
  too small). No study of this is committed; the leakage figures are those at reltol 1e-4.
- The pin-access test holds a 0.02 um margin around each pin's access point only for the latches, the OAI21 and the
  AOI22; the NAND2, the inverter, the buffer and the tie cell (pins of one 0.17 um li1 strip) meet the
  specification's rule (an mcon fits at a track crossing) without it.
- Block STA does not time the latch write checks (D against the falling GATE): the block's GATE lines are
  decoded from we and waddr (block/gen.py), not clocked, so OpenSTA reports them unclocked. A write-side clock
  (the clock gate of later work) is needed first. Nor is the write timing the decoder assumes checked by any
  gate: waddr stable while we is high (a change then glitches a decoded GATE, and a glitch while we is high
  writes that word).
- The block's gate-level simulation (block/gatesim.py) runs the cells' Verilog models in zero time (Icarus
  without specify delays): it checks the decoder's and the bit-lines' logic against the behavioural model, not
  glitches or overlaps of decoded selects.
- Block STA uses parasitics estimated from global routing with the platform's setRC.tcl, not an extraction
  of the detailed routes.
- The Liberty has no min_pulse_width for GATE and no max_transition on output pins; input pins take the
  specification's block max transition.
- Setup and hold are found by a final-value criterion (Z settles past the swing fraction 5 ns after GATE
  falls), not by a delay push-out criterion.
- The XOR gate against kit cells catches exact copies only (also moved, mirrored or wrapped in hierarchy);
  a near-copy would pass it.
- Tap and fill cells have no devices, and netgen does not compare empty circuits: their LVS gate requires
  zero devices in the layout and checks the ports; an open in a rail of these cells is not caught.
- The weak latch's max_capacitance at ss is 0.0081 pF (derived from its transition tables against the
  specification's 1.5 ns max transition): below the specification's 0.02 pF read bit-line load and the
  block's 0.01 pF output load. The block keeps it within that limit by splitting each bit-line into segments
  of two weak latches joined to the bit-line by a strong latch held transparent.
- The latches' Liberty gives the 3-state output Z no pin capacitance, so block STA leaves the other drivers'
  off-state capacitance out of a shared net's load (about 1.2 fF per disabled weak latch, 3.06 fF per disabled
  strong latch at ss, from ngspice runs of the extracted cells): the block's max capacitance and max transition
  checks are optimistic by that much (listed misses test_bitline_drivers_have_pin_capacitance below).
- The block's words are all weak latches (spec block.strong_words is empty); the strong latch is in the block
  as the bit-line segments' repeater only.
- The 16-driver bit-line read of the functional gate takes the specification's 0.02 pF as the wire, not an
  extracted bit-line; a 128-driver read is not simulated. The 128-driver bit-line of the datasheet and of the
  strong latch's load index is a lumped capacitance (no wire resistance, no off currents of the other
  drivers), and its wire figure leaves out coupling to neighbouring met2.
- Two strong latches never abut in the DRC arrays: two of them (20.16 um) and a tap exceed the 20 um tap spacing,
  so no row that keeps it holds that meeting; the pairs array names the strong latch's three meetings with itself
  (R|L, R|R, L|L) as not placed, and no deck checks them.
- Damaged copies of the strong latch: the DRC spacing damage and the functional runs on damaged layouts run on
  the weak latch only; the strong latch has its CDL W/L and port copies, the layout feedback cut and output
  gate +-5 nm copies (LVS), a Liberty delay halved and a LEF pin moved.
- The length sweep (reports/latch_l_sweep.md) runs on the CDL (no parasitics, CDL junctions); the strong
  driver's sizing study uses junction areas estimated from the weak latch's extraction and an estimated wire.
  CI's check of the length choice (step latch-l-check) re-runs only the points through the spec's lengths;
  that the same nfet length wins at every pfet length is checked by `make lengths` only. The sizing study's
  choice check (`make strong-sizing-check`, 73 s) is not in CI; CI tests its choice on made-up tables only.
- The committed reports are tied (step reports-current) to the netlists, files and spec values they were made
  from, not to the benches' own source, the kit's model files or the tools' versions: a report made by a bench
  whose code has changed since, on the same inputs, still passes that step (the model files are the installed
  kit, held equal to the benches' model subset by the step models).
- The step study (reports/char_step.md, `make step-study`) covers the weak latch at tt only and is not in CI:
  its 5 ps reference runs took 1170 s of one core in all (the run of 2026-12-19 01:57 UTC on the 8-core machine
  beside the interpolation study, with the five-point setup and hold index; 544 s on 2026-12-18 with three). A test ties the
  committed report to the characteriser's current options and step limits, and the step reports-current to the
  extracted netlist and spec values it was made from.
- The independent re-simulation runs one table point per ngspice run (its edges, toggles and constraint
  searches), not several points per run as the issue on the two latch drives asks: with the model subset a
  model load takes about 0.12 s, and one point per run took 148 s against 438 s for 12 points per run (the weak
  latch at tt on 2 cores), because a run takes time steps at the events of every point it holds. The
  characteriser runs all points of an arc kind in one run.
- The independent bench's leakage reads 12 states in one ngspice run: with one state per run (finer time
  steps) 1 to 3 of the weak latch's states at ss drifted 1.4% to 3% between half of a 1 s hold and its end.
  The characteriser holds 16 s and the independent bench 32 s (at ss the stack nodes settle over seconds; with
  16 s the bench's states still moved by up to 2.4% over the second half of the hold).
- The characteriser runs over three corners and has no check of its own that a fault of one corner's bench
  (its supply or temperature) fails: such a fault is caught downstream, by the re-simulation gate at that
  corner (tests/test_indep_resim_corners.py plants the ffhot benches at 1.80 V and at 27 C: ffhot fails, tt and
  ss pass, the gate fails). The functional gate has such cases too (an ss-only supply and an ss-only model
  fault: tt passes, ss fails, the gate fails).
- The strong latch llsc__dlxz_4 is re-simulated at every corner by the gate, but the test of its bands' power
  to reject wrong values (tests/test_indep_resim.py, test_bands_reject_wrong_values) runs on the other logic
  cells only: run on the strong latch's results of 2026-12-19 (step resim-central), its bands do not reject the
  other edge's value for many D->Z and GATE->Z internal energies and, at ffhot, transitions (rise and fall
  within 5% of each other) and halved or doubled TE->Z fall energies; those values are not listed one by one.
- No damaged copy draws one device's W past the LVS tolerance in the layout: the W copies (+-1.1%) change the
  CDL only, and the layout copies change one device's L (N6A drawn 5 nm longer and shorter, +-2.8%, the smallest
  step the 5 nm grid allows). Drawing N6A 5 nm wider broke poly.7 (diffusion past the gate) or poly.4 (reaching
  the neighbouring gates) in Magic's full DRC, so it is not a clean just-past-tolerance case yet.
- The LEF gate reads the pin and obstruction shapes from the GDS with its own code, and holds each pin's
  DIRECTION and USE against the cell's Verilog model, Liberty and schematic (views/pin_roles.py), but it still
  parses the committed LEF with the writer's reader (views.lef.read_lef): a fault in that reader is shared by the
  writer and the gate.
- Every table has enough index points that interpolation at every midpoint stays inside the re-simulation
  band, except the midpoints listed below. CI checks each table only at its corners and one interpolated
  interior point, at every Liberty corner; every other midpoint is covered only by the committed study (tt, ss
  and ffhot), which CI does not re-run (a test ties the study to the committed Liberty by its hash).
- The three-state enable energy depends on how long the output was off before (its supply current has a tail
  of about 1 nA for tens of ns); it is characterised with 15 ns between events, not after a long idle time.
- The datasheet's step-size check (its delay runs against runs with a 5 ps step limit: delays within 0.2%,
  transitions within 1%) runs with `make datasheet` (`python -m char.datasheet --step-check`), not in CI: the
  step-limited runs of both latches took about 20 of its 23 minutes on 2 jobs (2026-12-18 00:25 to 00:48 UTC),
  which the specification's 60-minute CI budget on 2 cores does not leave room for. CI tests the comparison at
  its limits on made-up figures only.

- Yosys maps combinational RTL only (the README's section "Use the library in your flow"; step yosys-map): with
  no flip-flop in the library a flip-flop stays a `$_DFF_P_`, an RTL latch stays a `$_DLATCH_P_` (Yosys does not
  map it onto the 3-state-output latches; `dfflibmap -liberty` stops with "D latches are not supported"), and
  3-state RTL becomes a plain wire with only a warning. The gate fails each of these; no case of the project
  states a 3-state output (its truth tables hold 0 and 1 only).
- The latches' setup and hold figures depend on the transients run before them in the same ngspice process
  (char/arcs/constraint.py runs a table's 25 searches, 325 transients, in one process): for the strong latch the
  same separation passed after one sequence of runs and failed after another. Measured 2026-12-19 on the
  extracted netlists of a `make all` of that day, with uncommitted variants of char/arcs/constraint.py run one
  table at a time (their scripts were not kept): (1) the same bisection without its two end runs gave other tt
  setup_rise and hold_fall tables of llsc__dlxz_4; (2) a search from a guess extrapolated from the points
  before (93 to 122 transients per table instead of 325, about a third of the step's ngspice time) gave all 12
  tables of llsc__dlxz_1 identical to the committed ones at tt, ss and ffhot, but moved every one of the 8
  llsc__dlxz_4 tables it ran (tt and ss) by one to five grid steps (3.2 to 15.9 ps, up to about 2% of the
  figure); (3) with ngspice's `reset` (and the pair's `alter` lines again) before every transient, the
  bisection gave the same llsc__dlxz_4 tt setup_fall table with and without its end runs, and that table and
  the tt hold_fall table equal the guessed search's. So the committed llsc__dlxz_4 constraint tables carry up
  to five grid steps of run-order error; CI's regeneration check (1% or 0.5 ps) holds them only because the
  order of the runs is fixed. Not mended yet: a reset before every transient and the cheaper search (which
  would take about 1200 s off the 2-core CI run) mean making every latch Liberty, the Verilog and the reports
  made from them again, which this session's time did not leave room to run and check.

## Listed misses (test cases that fail, stay in, and do not fail CI)
Each listed miss of the independent re-simulation is a strict expected failure of its own
(`tests/test_indep_resim.py::test_listed_band_miss[...]`): it fails CI the day it passes, so the mark must then
come off. Every other value of the same cell and corner runs in the main case and must pass. In each of these
the band cannot reject one of the wrong values the gate records for it (the value doubled or halved, or the
other edge's value); the latch's values, by point of the table (slew index, load index):
- tt, TE->Z three_state_enable fall internal energy at (0, 4): small and negative, under twice the band's floor
  (0.5% of C*VDD^2 = 0.65 fJ at 40 fF): halved is not rejected.
- tt, setup and hold, rise and fall constraint, at (4, 4) (0.8 ns on both slews; the constraint index is 0.05,
  0.2, 0.4, 0.6, 0.8 ns): the two edges differ by 13 to 22 ps, under the 5% band (23 to 24 ps): the other edge's
  value is not rejected (four cases).
- ss, TE->Z three_state_disable rise and fall transition at the interior point (5.5,) (0.25 ns): the two edges
  differ by 2.5 ps, under the 5% band (8 ps) (two cases).
- ss, TE->Z three_state_enable fall internal energy at (0, 0), (0, 4) and (4, 4): small and negative, under
  twice the band's floor: halved (and at (0, 4) doubled) is not rejected (three cases).
- ss, TE->Z three_state_disable cell_rise at (0,) (0.05 ns): 3.5 ps with the nfets at 0.18 um, under twice the
  band's 2 ps floor: halved (1.8 ps) is not rejected.
- ffhot, TE->Z three_state_enable fall internal energy at (0, 4) and (4, 4): -1.30 and -1.36 fJ, under twice the
  band's floor (0.5% of C*VDD^2 = 0.76 fJ at 40 fF and 1.95 V): halved is not rejected (two cases).
- ffhot, setup and hold, rise and fall constraint, at (4, 4) (0.8 ns on both slews): the two edges differ by
  12.7 ps, under the 5% band (15 ps) (four cases).
The three gates at their chosen sizes (nfet W 0.42 um at L 0.18 um, hvt pfet W 1.0 um at L 0.25 um; their
committed Liberty re-simulated on 2026-12-18 04:45 UTC; 69 values, each a strict expected failure listed in
`_GATE_MISSES` of tests/test_indep_resim.py with its kind):
- leakage_power of a state under about 20 fW (tt 27 C and ss -40 C), within twice the band's 1e-5 nW (10 fW)
  floor, where the simulator's gmin currents are of the same size: halved (below 10 fW also doubled) is not
  rejected. NAND2 3 states at tt and 4 at ss, AOI22 4 at tt and 16 at ss, OAI21 4 at tt and 8 at ss (39); and
  at ss the cell_leakage_power mean of each gate (3).
- Y fall internal energy at a few points (under 1.3 fJ in magnitude), within twice the band's floor (0.2 fJ, or
  0.5% of C*VDD^2 at the point's load): halved (at some points doubled) is not rejected. NAND2 3 at tt and 4 at
  ss, AOI22 4 and 4, OAI21 3 and 1 (19).
- rise and fall transitions (or delays) at one point that differ by less than the band: the other edge's value
  is not rejected. NAND2 transitions at (4, 0) at tt and ss, AOI22 transitions at (4, 0) at tt, OAI21 B1 delays
  at (0, 0) at tt (8).
The inverter llsc__inv_1 at its chosen sizes (the same; its committed Liberty re-simulated on 2026-12-18 10:52
UTC; 6 values in `_GATE_MISSES`): leakage_power of !A at tt (10.5 fW: halved is not rejected) and of both
states at ss (2.6 and 9.5 fW: doubled, halved and the other state's value are not rejected), the ss
cell_leakage_power mean; Y fall internal energy at ss at (0, 4) and (4, 4) (halved is not rejected).
At ffhot (ff, 1.95 V, 125 C; the gates' committed Liberty re-simulated by `make all`'s step resim-gates on
2026-12-19 01:33 UTC; 43 values in `_GATE_MISSES`): rise and fall values within 5% of each other, where the band
does not reject the other edge's value (NAND2 21, among them the named arc's cell_rise at (0, 0) and (0, 4);
OAI21 4; AOI22 2), and Y fall internal energies of at most 1.4 fJ in magnitude within twice the band's floor
(halved, at two points also doubled, not rejected: NAND2 5, OAI21 4, AOI22 6, INV 1).

Block STA (`tests/test_block_sta.py::test_bitline_drivers_have_pin_capacitance[tt]`, `[ss]` and `[ffhot]`,
strict expected failures): the latches' Liberty gives the 3-state output Z no pin capacitance, so STA leaves
the disabled drivers' off-state capacitance out of each shared net's load.

The interpolation study (`reports/midpoints.md`, `python -m char.indep.midpoints --jobs 6`, run 2026-12-19
01:57 to 02:09 UTC, every logic cell at tt, ss and ffhot; the gates, the inverter, the buffer and the tie cell
have no midpoint outside; `tests/test_indep_midpoints.py`, list `STUDY_MISSES`) found 26 midpoints outside the
re-simulation band (the figure is the deviation over the band, 1.00 = at the band's edge); they are listed
there and do not fail CI:
- tt, the weak latch's three_state_disable fall_transition at TE slew 0.65 ns (between 0.6 and 0.7 ns): 1.44 of
  the band (190 ps interpolated against 178 ps simulated); the curve falls between 0.6 and 0.7 ns and rises
  again.
- ffhot, the weak latch's three_state_disable fall_transition at TE slew 0.125 ns (1.39: 85.1 ps against
  79.6 ps) and its three_state_enable cell_fall at TE slew 0.6 ns (between the input slews 0.4 and 0.8 ns) at
  loads 0.002 and 0.0035 pF (1.32 and 1.45: 56.6 against 60.5 ps, 96.8 against 104.4 ps).
- tt, ss and ffhot, the strong latch's three_state_enable cell_fall and fall_transition at load 0.03 pF (between
  its index points 0.01 and 0.05 pF) for TE slews 0.15 to 0.8 ns: six values at tt, worst 1.71 of the band
  (cell_fall 242 ps against 264 ps at 0.6 ns), one at ss (1.10), eight at ffhot, worst 2.76 (156 ps against
  181 ps at 0.6 ns); and at ffhot seven more at TE slews 0.3 to 0.8 ns and loads 0.005 to 0.125 pF, worst 2.65
  (30.4 against 35.7 ps at 0.6 ns and 0.0075 pF). A load point near 0.02 to 0.03 pF in the strong latch's own
  index (spec characterisation.cell_loads_pf) and an input slew near 0.6 ns should close them; neither latch
  was re-characterised with them in this issue (an input slew point changes every logic cell's tables).
- The setup and hold midpoints, outside before at tt (GATE slew 0.5 ns, D slew 0.05 ns: 1.03 and 1.05 of the
  band) and, with the index 0.05, 0.2, 0.4, 0.8 ns, at tt and ffhot (GATE slew 0.6 ns: 1.42 and 1.22), all lie
  within the band with the index 0.05, 0.2, 0.4, 0.6, 0.8 ns.
