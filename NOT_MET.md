# What is not met

CI prints this list on every run. A row leaves it only when what it names is built and gated in CI.
No release is cut while it holds a row. Sections: cells and views of the request not yet built; figures not
yet reached; faults of the request not yet planted; checks of the current issue not met; listed misses
(test cases that fail and stay in).

## Cells of the first set not yet built
- strong latch (3-state output latch, strong drive): not drawn yet; this issue covers the weak drive only.
- NAND2, AOI22, OAI21 (of the first five cells): not drawn yet.
- INV x1/x2/x4, BUF x4, NAND3, NAND4, NOR2 x1/x2, NOR3, AOI21, AOI211, OAI22, OAI211, plain 3-state inverter,
  decap cells: not drawn yet.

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

## Checks of the current issue (the weak-latch spine) not met or only in part
- Block STA does not time the latch write checks (D against the falling GATE): the block's GATE lines are
  plain input ports, not clocked, so OpenSTA reports them unclocked. A write-side clock (the clock gate of
  later work) is needed first.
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
- The weak latch's max_capacitance at ss is 0.008 pF (derived from its transition tables against the
  specification's 1.5 ns max transition): below the specification's 0.02 pF read bit-line load and the
  block's 0.01 pF output load. Into the bit-line load its output transition at ss exceeds 1.5 ns.
- Block STA does not gate max-capacitance and max-transition violations. At ss each bit-line (about
  8.6 fF) is above the weak latch's 0.008 pF max_capacitance, so such a check would fail there today.
- The characteriser runs over three corners, but no test plants a case in which one corner fails while the
  others pass (planting one needs a bench change or a long simulation). The functional gate has such cases
  (an ss-only supply and an ss-only model fault: tt passes, ss fails, the gate fails).
- No damaged copy draws one device's W past the LVS tolerance in the layout: the W copies (+-1.1%) change the
  CDL only, and the layout copies change one device's L (N6A drawn 5 nm longer and shorter, +-2.2%, the smallest
  step the 5 nm grid allows). Drawing N6A 5 nm wider broke poly.7 (diffusion past the gate) or poly.4 (reaching
  the neighbouring gates) in Magic's full DRC, so it is not a clean just-past-tolerance case yet.
- The LEF gate reads the pin and obstruction shapes from the GDS with its own code, but it still parses the
  committed LEF with the writer's reader (views.lef.read_lef) and takes each pin's DIRECTION and USE from the
  writer's pin_direction and pin_use: a fault in those three functions is shared by the writer and the gate.
- Every table has enough index points that interpolation at every midpoint stays inside the re-simulation
  band, except the two disable-table midpoints listed below. CI checks each table only at its corners and one
  interpolated interior point; every other midpoint is covered only by the committed study at tt and ss (not
  ffhot), which CI does not re-run (a test ties the study to the committed Liberty by its hash).
- The three-state enable energy depends on how long the output was off before (its supply current has a tail
  of about 1 nA for tens of ns); it is characterised with 15 ns between events, not after a long idle time.
- The datasheet's step-size check (its delay runs against runs with a 5 ps step limit: delays within 0.2%,
  transitions within 1%) runs with `make datasheet` (`python -m char.datasheet --step-check`), not in CI: the
  step-limited runs take about 4 minutes on 2 cores, which the specification's 60-minute CI budget on 2 cores
  does not leave room for next to the finer Liberty grids. CI tests the comparison at its limits on made-up
  figures only.
- CI time on 2 cores: a clean clone of commit c37d4b8 run as `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash
  .ci/run` (2026-12-17 21:19 to 22:21 UTC, nothing else running) took 3672 s, 72 s over the specification's
  3600 s budget, so .ci/run failed on its budget check there although every step and test passed (make test
  exit 0; pytest 698 passed, 10 expected failures, 1171 s in two workers). `make all` took 2499 s of it:
  characterisation of the latch on the finer grids 1072 s, its re-simulation 396 s (tt) and 421 s (ss). On this 8-core machine
  the same run is well inside the budget; a 2-core machine needs about 100 s more cut (for example fewer
  re-simulated points per table or a shorter settle window per characterised point), without loosening a check.

## Listed misses (test cases that fail, stay in, and do not fail CI)
Each listed miss of the independent re-simulation is a strict expected failure of its own
(`tests/test_indep_resim.py::test_listed_band_miss[...]`): it fails CI the day it passes, so the mark must then
come off. Every other value of the same cell and corner runs in the main case and must pass. In each of these
the band cannot reject one of the wrong values the gate records for it (the value doubled or halved, or the
other edge's value); the latch's values, by point of the table (slew index, load index):
- tt, TE->Z three_state_enable fall internal energy at (0, 4): small and negative, under twice the band's floor
  (0.5% of C*VDD^2 = 0.65 fJ at 40 fF): halved is not rejected.
- tt, setup and hold, rise and fall constraint, at (2, 2) (0.8 ns on both slews): the two edges differ by about
  20 ps, under the 5% band (23 ps): the other edge's value is not rejected (four cases).
- ss, TE->Z three_state_disable rise and fall transition at the interior point (5.5,) (0.25 ns): the two edges
  differ by 2.5 ps, under the 5% band (8 ps) (two cases).
- ss, TE->Z three_state_enable fall internal energy at (0, 0), (0, 4) and (4, 4): small and negative, under
  twice the band's floor: halved (and at (0, 4) doubled) is not rejected (three cases).

The interpolation study (`reports/midpoints.md`, `make midpoints`; `tests/test_indep_midpoints.py`, list
`STUDY_MISSES`) found two midpoints of the 2,952 it simulated outside the re-simulation band; they are listed
there and do not fail CI:
- tt, the latch's three_state_disable fall_transition at TE slew 0.65 ns (between the grid points 0.6 and
  0.7 ns): the table interpolates 188 ps against 175 ps simulated (7%); the curve falls between 0.6 and 0.7 ns
  and rises again.
- ss, the latch's three_state_disable cell_rise at 0.05625 ns (between 0.05 and 0.0625 ns): 7.96 ps against
  5.73 ps (2.2 ps, band 2 ps). A grid point there (and at 0.65 ns) should close both; the latch was not
  re-characterised with them in this issue.
