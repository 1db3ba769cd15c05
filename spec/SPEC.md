# llsc specification

The machine-readable specification is `spec/library.yaml`; every script takes its numbers from there.
This page says what they mean and where the project leans on the paper
"A 500 fW/bit 14 fJ/bit-access 4kb Standard-Cell Based Sub-VT Memory in 65nm CMOS" (Meinerzhagen et al.,
ESSCIRC 2012) and on the "Design request for the SKY130 low-leakage latch library and standard-cell memory
macro" (cited by paragraph).

## Library and cells
- Library `llsc`, cell names `llsc__<function>_<drive>`.
- `llsc__dlxz_1`: the weak drive of the central cell. A transparent-high D latch built only from stacked
  stages (every VDD-to-VGND path has two series devices), whose output stage is a stacked 3-state inverter
  driving a shared read bit-line; paper, sections II (latch topology built of 3-state buffers, stacking factor
  capped at 2, channel length stretched to 1.5 to 2 times minimum) and III (the output inverter of the latch is
  the 3-state read driver; the weak driver has W/Wmin 1 and L/Lmin 2 in Table I). Re-sized for SKY130 with
  `sky130_fd_pr__pfet_01v8_hvt` and `sky130_fd_pr__nfet_01v8`. Pins: `D GATE TE VGND VNB VPB VPWR Z`.
  Z carries the stored value while TE=1 and is high impedance while TE=0.
- `llsc__buf_2` (A, X), `llsc__conb_1` (HI, LO): the buffer and tie cell the block flow needs.
- `llsc__tap_1` (VGND, VPWR), `llsc__fill_1`, `llsc__fill_2` (VGND VNB VPB VPWR).
- Pin order is the same in CDL, LEF, Verilog and Liberty: inputs, then VGND VNB VPB VPWR, then outputs.

## Template (request, paragraph "the first set of cells and template")
- Height 3.33 um; the project's own site `llsc_site`, 0.48 x 3.33 um, symmetry Y.
- met1 horizontal tracks at y = 0.185 + k*0.37 (pitch 0.37); li1 vertical tracks at x = 0.24 + k*0.48.
- Rails: met1 0.48 um wide centred on y = 0 (VGND) and y = 3.33 (VPWR); li1 strips 0.17 um wide on the same
  centre lines; rail mcons on the 0.48 um grid.
- Signal pins are li1 shapes, each holding at least one crossing of an li1 x-track and a met1 y-track
  (k = 2 to 7) where an mcon fits.
- nwell from y = 1.58 to 3.52 (0.19 past the VPWR edge, so flipped rows share one well); nsdm below
  y = 1.58, psdm and hvtp above; areaid.sc over the cell box. The tap cell swaps the implants locally.
- Tap cells at most `tap_spacing_max` = 20 um apart (centre to centre): Magic's latch-up rules LU.2 and LU.3
  allow 15 um from any diffusion to a tap; 20 um keeps every diffusion within 10 um of one.

## Devices
- Channel lengths of the weak latch (`devices.latch_weak`) are chosen at cell level, on the whole latch's
  leakage against its nfet and pfet lengths (`reports/latch_l_sweep.md`, made by `char/latch_l_sweep.py` on
  the CDL; CI re-checks the choice with `python -m char.latch_l_sweep --check`). nfet L = 0.18 um: the nfet
  length of least mean leakage at ffhot at every pfet length of the sweep (41.8 pW at 0.18 um against 149 pW
  at 0.15 um and 150 pW at 0.225 um, with the pfets at 0.30 um). hvt pfet L = 0.30 um: the least product of
  that leakage and the TE-to-Z rise delay at tt (the hvt pfet's leakage keeps falling up to 0.50 um, 31.9 pW,
  but its pull-up slows in proportion: TE-to-Z rise 1.37 ns at 0.30 um, 2.27 ns at 0.50 um).
- The request's stretch (`devices.stretch`, 1.5x to 2x the 0.15 um minimum, kept here as the request's
  number) is the paper's choice on its 65 nm process ("A 500 fW/bit 14 fJ/bit-access 4kb Standard-Cell Based
  Sub-VT Memory in 65nm CMOS", section II), where a longer channel lowers the leakage. On SKY130's model bins
  the nfet_01v8's off current is not monotonic in L (bin edges 0.15, 0.18, 0.25, 0.50 um): at ff 1.95 V 125 C
  it is 72.2 pA at 0.15 um, 11.6 pA at 0.18 um (1.2x minimum) and 54.5 pA at 0.225 um (1.5x), device level,
  `reports/ioff_sweep.md`. So the nfets take 0.18 um, below the stretch range; the hvt pfets' 0.30 um (2x) lies
  inside it. `python -m char.ioff_sweep --check` requires the nfet length to equal the nfet's device-level
  minimum.
- The strong latch (`devices.latch_strong`): the weak latch's core unchanged, its output 3-state inverter
  `out_fingers` parallel fingers of the stacked pair, each `w_out` wide, at `l_out_nfet` / `l_out_pfet`
  (today 4 fingers of 0.42 um at 0.18 um). The rule of the sizing study (`reports/strong_latch_sizing.md`,
  `char/strong_sizing.py`) takes the strong pole as the fast driver of the pair ("A 500 fW/bit 14 fJ/bit-access
  4kb Standard-Cell Based Sub-VT Memory in 65nm CMOS", section III, Table I: the strong driver, W/Wmin 15 at
  L/Lmin 1, reads the bit-line in half the weak driver's time at nominal VDD). With T the worst 20%-80% output
  transition at ss on a read bit-line of 128 drivers of its own kind (127 disabled) plus wire: the finger count
  (1 to 4) whose least T over the output lengths studied (0.15, 0.18 um) is least; at that count, of the lengths
  whose T is at most 1.10 times the least, the one whose mean disabled output-stage leakage at ffhot is least; a
  second-best within 1% is undecided and fails. `block.max_transition_ns` (1.5 ns) is reported, not chosen on:
  every finger also loads the bit-line through the 127 disabled drivers of its own kind, so no count of 1 to 4
  fingers meets it on the 128-driver bit-line at ss (4 fingers at 0.18 um: 6.22 ns; 2 fingers: 7.23 ns at half
  the disabled leakage, 74 against 148 pW), while on the 16-driver bit-line the chosen point does (0.83 ns); the
  list of what is not met carries the 128-driver figure.
- The logic gates (NAND2, AOI22, OAI21, INV and later gates): one pair of lengths for all (`devices.gates`) and one
  nfet and one pfet width per gate (`devices.gate_widths`), chosen at cell level by the gates' sizing study
  (`reports/gate_sizing.md`, made by `char/gate_sizing.py` on subcircuits of the four topologies it writes
  itself, no layout parasitics; CI re-checks the choice with `python -m char.gate_sizing --check`, the first
  step of the gates). The rule: (1) at each nfet L (0.15, 0.18, 0.25 um) the hvt pfet L of least sum over the
  gates of mean ffhot leakage times worst tt delay, at fixed widths (nfet 0.64 um, pfet 1.0 um: the latch's
  pfet rule); (2) at each nfet L with its pfet L, each gate's widths: the least mean ffhot leakage among the
  widths whose worst tt rise and worst tt fall at the Verilog delay point are each at most
  `devices.gate_sizing.delay_ratio` = 1.5 times the nearest kit cell's, simulated in the same bench; when none
  is, the fastest, listed as not reached; (3) the nfet L whose gates' chosen widths leak least in sum (mean
  ffhot), the latches' rule: whether a gate is within the ratio does not enter. The nfet L is chosen with the
  widths, not at fixed widths as the latch's was: the models are binned in W as in L, and the nfet L of least
  leakage changes with W (at 0.64 um wide 0.25 um leaks least, at 0.42 um 0.18 um). The widths swept are only
  those the gates' layout template draws in one finger: nfet W up to `devices.gate_sizing.w_max_nfet` = 0.84 um
  and pfet W up to `devices.gate_sizing.w_max_pfet` = 1.0 um (grid nfet 0.42 to 0.84 um, pfet 0.42 to 1.0 um;
  the grid's 1.26 um pfet point is left out). The template puts the input poly contacts between the n and p
  rows, under the p diffusion: the drawn NAND2 refuses a 1.05 um pfet (licon.9, psdm.5a), the drawn OAI21 a
  pfet above 1.06 um (too close to the input contacts), the drawn INV a pfet above 1.005 um (li.3 between its
  A contact's li1 and a VPWR column), and an nfet above 0.96 um comes too close to the nwell;
  folded (two-finger) devices are not drawn. Chosen: nfet L = 0.18 um with hvt pfet L = 0.25 um; NAND2 nfet
  0.42 / pfet 1 um (13.1 pW mean at ffhot against the kit nand2_1's 979 pW; greater delay ratio 1.44), AOI22
  0.42 / 1 um (19.6 pW against 1230 pW; fall 1.521, not within 1.5), OAI21 0.42 / 1 um (16.3 pW against 942 pW;
  rise 1.525, not within 1.5), INV 0.42 / 1 um (13.2 pW against the kit inv_1's 985 pW; greater delay
  ratio 1.42); summed 62.2 pW. AOI22 and OAI21 are the fastest of their width points there,
  listed as not reached: the hvt pull-up stack at L 0.25 um within one finger of 1.0 um holds their rise at or
  past the ratio even with the narrowest nfets (the least drain load on Y), and AOI22's 0.42 um nfet pairs then
  miss the fall; folded pull-ups would reach it, not drawn. Why the rule of stage 3 changed: the library's
  purpose is leakage at the hot end, and the gates sit in the macro's decoders and read logic, so their leakage
  adds to every word's; the rule before (fewest gates outside the ratio first, then least summed leakage) chose
  nfet L 0.15 um with hvt pfet L 0.18 um and 0.52 / 0.84 um widths, every gate within 1.5 times, at 350 pW
  summed over the four gates: 5.6 times the 62.2 pW now chosen. The 1.5 ratio stays as set before the widths were measured. Figures
  from `make gate-sizing`, 2026-12-18 10:38 UTC (the gates' sizing report; the inverter joined the study in
  that run, and the lengths and the three other gates' widths stayed as chosen at 04:31 UTC).
  The request asks the gates for hvt pull-ups and stretches L for the latches only ("Size the latches with
  pfet_01v8_hvt and nfet_01v8 at stretched L, and the gates with pfet_01v8_hvt pull-ups", the design request's
  second paragraph); the gates' lengths are 1.2 times the minimum (nfet) and 1.67 times it (hvt pfet).
- Any device longer than 0.18 um is at least 0.42 um wide (Magic extracts narrower long devices as
  `special_` devices whose models stop at L = 0.18 um).

## Corners
| name | process | VDD | T | RC | role |
|---|---|---|---|---|---|
| tt | tt | 1.80 V | 27 C | nom | typical |
| ss | ss | 1.60 V | see `reports/slow_corner.md` | nom | slow |
| ffhot | ff | 1.95 V | 125 C | nom | leaky-hot |

The slow corner's temperature is the one at which the latch's D-to-Z delay at ss 1.60 V is larger (-40 C
or 125 C, largest delay over the input slews and loads), measured on the extracted latch in
`reports/slow_corner.md` (its Inputs section names the extracted netlist and the spec values it was made
from; it lists the devices it read from that netlist). CI gates it: `python -m char.slow_corner --pex` fails
when `corners.ss.temp` is not the slower temperature, and `python -m signoff.reports_current` fails when the
committed report was made from another netlist or other spec values than the product's. Only one RC corner exists here: Magic's sky130A extraction style for cells and
the sky130hs platform's `setRC.tcl` for the block; min and max RC corners are on the list of what is not met.

## Simulation
- Every bench reads the kit's models of the two device types only (`sky130_fd_pr__nfet_01v8`,
  `sky130_fd_pr__pfet_01v8_hvt`): `char/models.py` copies their subcircuits and the corner sections' parameter
  lines from the kit's combined library into `build/models/`. Reading it takes ngspice about 0.1 s against
  about 10 s for the combined library. The gate `python -m char.models --check` (step `models` of `make all`)
  runs a bench of both devices and of the extracted weak latch on both libraries at every corner process and
  fails unless every value is identical; a netlist with any other kit device fails in ngspice.
- Characterisation transients: gear, reltol 1e-4, trtol 1, chgtol 1e-16 C, largest internal step 200 ps
  (40 ps for the three-state enable bench, 100 ps for the pin-capacitance bench). `reports/char_step.md`
  (`make step-study`) compares every value of the weak latch at tt with runs at a 5 ps step limit.

## Liberty load index
- Every logic cell's delay, transition and internal-power tables take `characterisation.loads_pf`
  (0.002 to 0.04 pF), unless `characterisation.cell_loads_pf` gives the cell its own index of as many points
  (the Liberty header's templates keep `loads_pf`; the cell's tables carry their own `index_2`). The
  characteriser, the Liberty writer's check, the re-simulation, the Verilog view's delay point and the
  interpolation study all read the cell's own index.
- `llsc__dlxz_4` (the strong latch) takes 0.005, 0.01, 0.05, 0.2, 0.5 pF: its last point reaches the read
  bit-line of 128 disabled drivers of its own kind plus the wire, so a macro on that bit-line never reads its
  tables by extrapolation (design request, the strong latch's Liberty). The index holds 0.01 pF, the Verilog
  delay point's load.
- That bit-line, as `python -m char.bitline --cell llsc__dlxz_4 --pex` computed it on the extracted cell
  (and `char.characterise` checks it before any arc runs, failing when the index's last point is below it):
  Z's capacitance to ground of one disabled copy (TE low; charge into Z over a 0-to-VDD ramp, divided by VDD)
  is 2.956 fF at tt, 3.06 fF at ss and 2.854 fF at ffhot, the same with 0 or 1 stored; 128 x 3.06 fF =
  0.392 pF. The wire is 128 x 3.33 um (one row height per driver) of met2 at 97.8 aF/um: minimum-width met2
  (0.14 um) over local interconnect with the nominal figures of the extract section of Magic's sky130A
  technology file (metal2 over locali, overlap 37.56 aF/um^2 and side overlap 46.28 aF/um per edge), 0.042 pF.
  Total 0.4334 pF, under the index's last point of 0.5 pF. Coupling to neighbouring met2 wires is not counted
  in the wire figure.

## Liberty constraint index
- The setup and hold tables of the latches take `characterisation.constraint_slews_ns` = 0.05, 0.2, 0.4, 0.6,
  0.8 ns on both axes (GATE transition by D transition). With 0.05, 0.2, 0.8 ns alone the weak latch's ffhot
  tables, read by interpolation half-way between 0.2 and 0.8 ns (0.5 ns on both axes, the re-simulation gate's
  interior point), lay outside the re-simulation band: setup rise 270.0 ps against 285.1 ps simulated, setup
  fall 323.9 against 307.7 ps, hold rise -265.6 against -283.9 ps, hold fall -321.2 against -305.1 ps (1.06,
  1.05, 1.29 and 1.05 of the band; `python -m char.indep.resim --cell llsc__dlxz_1 --corner ffhot --jobs 7` on
  the tree of commit b984722, 2026-12-19 01:18 UTC). With 0.4 ns added (four points) the gate passed, but the
  interpolation study found the fall constraints at GATE slew 0.6 ns and D slew 0.05 ns, half-way between 0.4
  and 0.8 ns, at 1.42 (tt) and 1.22 (ffhot) of the band (`python -m char.indep.midpoints --jobs 5`, 2026-12-19
  01:35 to 01:50 UTC): the constraint falls steeply and bends between 0.4 and 0.8 ns of GATE slew. With 0.6 ns
  added too, the gate's interior point is 0.5 ns on both axes, where the weak latch's eight setup and hold
  values lie at 0.00 to 0.25 of the band at tt, ss and ffhot (`python -m char.indep.resim --cell llsc__dlxz_1
  --corner all --jobs 8`, 2026-12-19 01:56 UTC); every other midpoint is in the interpolation study
  (`reports/midpoints.md`, every setup and hold midpoint within the band at tt, ss and ffhot). The Liberty
  header's template `constraint_5x5` names the index in every file. Each setup or hold characterisation run of
  the weak latch at tt takes 36 to 43 s against 12 s with three points (`reports/char_step.md`).
- Every Liberty corner the library ships (corners.liberty_corners: tt, ss, ffhot) is re-simulated by the
  independent bench in `make all` (`python -m char.indep.resim --cell <cell> --corner all`, every logic cell),
  and the interpolation study covers the same corners.

## Committed reports and what they were made from
Every report in `reports/` that the specification or the README cites ends with a section "Inputs": each
netlist (its canonical form: cards sorted, instance names and comments dropped, each resistor and capacitor
cut to its two nodes, so that Magic's order of writing the same extraction, and the last digit in which it
writes one capacitor of the strong latch, do not count; an extracted netlist is named with its layout's GDS
beside it, whose bytes tie the parasitic values), each other file (Liberty, SDC, the routed block's netlist and
database, GDS, the kit's netlists and LEF) and each value of this specification its writer read, with the
sha256 of each when the report was made. Spec values are recorded by the spec reader itself
(`signoff/provenance.py`): every value read by key, every key looked up and found missing, every mapping
iterated as a whole. The gate `python -m signoff.reports_current` (step `reports-current`, the last of
`make all`) recomputes each of them from the tree and the build and fails on any difference: a report that no
longer describes the product fails CI until it is made again. Not recorded: the kit's model files (the
installed kit; `python -m char.models --check` holds the benches' model subset equal to it), the benches' own
source and the tools' versions.

## Block, SDC, derates and limits
`block:` in the YAML: clock port and period, input and output delays, output load, input transition, early
and late derates, max transition and max capacitance. The block flow and STA generate their SDC from these,
and a test compares what they use with the specification.

## Gate tolerances
- Committed Liberty against regenerated: 1% relative or 0.5 ps absolute.
- Re-simulated arc against its table: 5% or 2 ps, whichever is larger.
- LVS W and L: the netgen sky130A setup's 1% (`tolerance {w 0.01} {l 0.01}`).
- CI: the whole library within 60 minutes on a 2-core machine.
