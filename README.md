# llsc — a low-leakage standard-cell library for SKY130

A standard-cell library on the project's own 3.33 um template, drawn in Python with gdsfactory, signed off with
Magic, the kit's KLayout deck and Netgen, characterised with our own ngspice runs, and routed in a small block
with OpenROAD. Its central cell is a D-latch whose output stage is a stacked 3-state inverter (after
"A 500 fW/bit 14 fJ/bit-access 4kb Standard-Cell Based Sub-VT Memory in 65nm CMOS", sections II and III),
re-sized for `sky130_fd_pr__pfet_01v8_hvt` and `sky130_fd_pr__nfet_01v8`.

## Two commands
On a fresh machine of this project's kind (the image provides Magic, Netgen, ngspice, KLayout, OpenROAD,
OpenSTA, Yosys, Icarus Verilog, the sky130A kit in `$PDK_ROOT` and OpenROAD-flow-scripts in `$FLOW_HOME`):

    make all     # set-up, then build and sign off the library and the block (the main job)
    make test    # the same, then every gate's damaged copies and the test suite (what .ci/run calls)

`.ci/run` runs `make test`, prints the step times, the damaged copies and the list of what is not met, and then
fails a run that took longer than the specification's CI budget (`scripts/ci_budget.py`: 60 minutes,
`tolerances.ci_budget_minutes`; `tests/test_spec_request.py` holds that value, and the other values the design
request fixes, equal to the request's figures and to `spec/SPEC.md`).

Set-up (`scripts/setup.sh`) installs the Debian packages it needs (make, git, patch, python3.13,
python3.13-venv) when missing, checks the image's tools, and makes `.venv` with Debian's Python 3.13 and the
pinned packages of `requirements.txt` (constraints in `requirements.lock`). Python 3.13 is used because
gdsfactory 9.46 and newer need Python 3.12 or newer, and 3.13 is the system interpreter here.

## What `make all` makes, and where
Everything goes into `build/` (never committed); `make all` ends with a short summary of it.

| what | where |
|---|---|
| each cell's layout, rebuilt from its gdsfactory source | `build/gds/<cell>.gds` |
| the library's LEF, Liberty per corner (tt, ss, ffhot) and Verilog, merged from the per-cell views | `build/lef/llsc.lef`, `build/lib/llsc__<corner>.lib`, `build/verilog/llsc.v` |
| the per-cell views, committed beside each source (CI regenerates and compares them) | `cells/<cell>/<cell>.lef`, `<cell>__<corner>.lib`, `<cell>.v`, `<cell>.cdl` |
| extracted netlists with parasitics, and the LVS netlists | `build/pex/<cell>.spice`, `build/lvs/<cell>/` |
| characterisation measurements (one JSON per cell and corner) and the regenerated Liberty | `build/char/<cell>/` |
| sign-off run folders (DRC reports, LVS logs) | `build/signoff/` |
| the independent re-simulation's results | `build/indep/resim/<cell>/<corner>/results.json` |
| the routed block: merged GDS, the platform folder made for the flow, sign-off and STA | `build/block/llsc_blk.gds`, `build/block/platform/`, `build/block/signoff/`, `build/block/sta/` |
| each step's run time and verdict; with `make test`, each damaged copy and the gate that caught it | `build/reports/steps.txt`, `build/reports/damage.txt` |

## Make targets
| target | what | run time on 2 cores |
|---|---|---|
| `make all` | set-up, lint, cells, sign-off, characterisation, views, block (the main job) | 4644 s (the 2026-12-19 run below; 1375 s on the faster machine of 2026-12-18) |
| `make test` | `make all`, then the test suite with every damaged copy (what `.ci/run` calls) | `make all`, then the suite: `.ci/run` prints each step's time |
| `make lint` | ruff over the whole tree (rules in `ruff.toml`) | under 1 s |
| `make cells` | every cell's GDS from its source | 4 s |
| `make drc` | Magic DRC (full style) and the kit's KLayout deck on every cell, between taps and in the abutment array; then both decks on the pairs array of every logic cell (below) | 203 s (the two latches' mixed arrays and the pairs array included; the steps drc-* of the 2026-12-19 run) |
| `make lvs` | Netgen LVS of every cell against its CDL, with the port-order check | 17 s |
| `make pex` | Magic extraction with parasitics of every logic cell | 13 s |
| `make lib` | `pex`, then characterisation at every Liberty corner and the Liberty files (into `build/char/`) | 2526 s (the steps pex-*, characterise-* and liberty-* of the 2026-12-19 run; the two latches' characterisation 2464 s of it) |
| `make views-write` | rewrites the committed LEF, Liberty and Verilog in `cells/` from a fresh build (never run by CI) | 7 s |
| `make datasheet` | rewrites `reports/datasheet.md` (both latches and each combinational cell beside the kit's cells, one bench); `make datasheet ROWS="llsc__nand2_1 ..."` makes only those rows and keeps the others with their runs | 344 s with its step check, every row (`python -m char.datasheet --step-check --jobs 6`, 2026-12-18 19:31 to 19:37 UTC, nothing else running; 356 s with 2 jobs at 15:03 UTC beside two other studies) |
| `make midpoints` | rewrites `reports/midpoints.md`: every midpoint of every table of the committed Liberty at every Liberty corner (tt, ss, ffhot) against the independent bench (never run by CI) | about 12 minutes (`python -m char.indep.midpoints --jobs 6`, every logic cell at tt, ss and ffhot, 2026-12-19 01:57 to 02:09 UTC, beside the step study on 2 jobs) |
| `make step-study` | rewrites `reports/char_step.md`: the weak latch's characterisation at tt against runs with a 5 ps step limit (never run by CI) | 703 s (`python -m char.step_study --cell llsc__dlxz_1 --pex --corner tt --jobs 2 --report reports/char_step.md`, 2026-12-19 01:57 to 02:09 UTC, beside the interpolation study on 6 jobs; each setup and hold job takes about three times as long as with the former three-point index) |
| `make lengths` | rewrites `reports/latch_l_sweep.md`: the weak latch's leakage and delays over its nfet and pfet lengths, and the choice | 95 s (2 jobs, 2026-12-18 13:39 UTC) |
| `make strong-sizing` | rewrites `reports/strong_latch_sizing.md`: the strong latch's output fingers and length, and the choice | 77 s (2 jobs, 2026-12-18 13:39 UTC) |
| `make strong-sizing-check` | the sizing study's choice against the spec, on the runs the choice needs (not in CI) | 73 s (2 jobs) |
| `make gate-sizing` | rewrites `reports/gate_sizing.md`: NAND2, AOI22, OAI21 and INV: the pfet length at each nfet length, then each gate's widths at each against its nearest kit cell, the nfet length, and the choice over the widths the template draws in one finger (its check, step gate-sizing-check, is the first step of `gates`: 56 s on 2 cores, `taskset -c 4,5 python -m char.gate_sizing --check --jobs 2` on 2026-12-18 10:46 UTC; before the inverter joined, of two wrong specs tried, a 1.26 um pfet failed in 0 s, the former lengths 0.15 / 0.18 um with 0.52 / 0.84 um widths in 105 s) | 82 s (3 jobs, 2026-12-18 13:41 UTC) |
| `make clean` | removes `build/` | under 1 s |

Times: `make all` and its steps (cells to lib) in a 2-core run of `bash .ci/run` (`taskset -c 0,1`, `CI=true`,
TERM and COLUMNS unset, empty HOME, clean clone of commit be74ed1, 2026-12-19 19:39 to 21:31 UTC): the whole
`.ci/run` 6727 s, `make all` 4644 s (characterise-central 2464 s, resim-central 1228 s, the step yosys-map
11 s), its test suite 2082 s (1885 passed, 138 listed misses). Every step and every test passed; the budget
gate then failed the run: 6727 s is over the specification's 3600 s (60 minutes), and the list of what is not
met says so. The machine of that run was slower than the one of the earlier figures: the same steps took 2 to 3
times as long (slow-corner 35 s against 14 s, functional-central 105 s against 39 s in the first steps of a
2-core clean-clone run on the earlier machine, 2026-12-19 05:36 UTC, cut off after them by a restart of the machine), and a one-thread Python
loop of 30 million additions took 6 to 9 s, varying with the hour. Besides the run, only one-core ngspice runs
(one table of a latch at a time, about 20:13 to 20:40 UTC) and one 9-second timing loop (20:20 UTC) used the
machine. The earlier run: a clean clone
of commit 604b702, 2026-12-18, the whole `.ci/run` 2183 s (`make all` 11:56 to 12:19 UTC, the test suite 808 s),
before every Liberty corner was re-simulated and before the latches' constraint index had five points. The
other targets ran on the 8-core machine shared with other runs (load up to about 14), 2026-12-17 and
2026-12-18: `make views-write` 2026-12-17 21:12 UTC; on 2026-12-18, every committed report made again with its
section "Inputs", several at once on the 8-core machine (load up to about 8): `python -m char.latch_l_sweep` and
`python -m char.strong_sizing` (2 jobs each) from 13:39 UTC, `python -m char.gate_sizing --jobs 3` from 13:41 UTC,
`python -m char.indep.midpoints --jobs 4` 13:41 to 13:51 UTC, `python -m block.sta --report reports/block_sta.md`
13:47 UTC; and, once the netlist rows left R and C values out and named the layout beside, the reports made from
extracted netlists again: `python -m char.slow_corner --pex --jobs 1` 14:57 UTC, `python -m char.step_study`
(2 jobs) 14:57 to 15:03 UTC, and
`python -m char.indep.midpoints --jobs 3` at 15:04 UTC, its ngspice results taken from the run cache of the
13:41 run's identical decks (the gate-sizing check 10:46 UTC); the datasheet, after its leakage hold became
the independent bench's 32 s, `python -m char.datasheet --step-check --jobs 6` 19:31 to 19:37 UTC.
`.ci/run` prints the step times of every run.

Long steps show that they move: `char.characterise` prints a line per finished ngspice run (`k/N corner job
(seconds)`), `char.indep.resim` one per run and one per table checked; `--quiet` leaves only the verdict line.
Every gate ends in one line that starts with PASS or FAIL and exits nonzero on FAIL.

## Use the library in your flow
- OpenROAD-flow-scripts: `build/block/platform/` is a whole platform folder made by `make all` (technology LEF
  with the project's site `llsc_site`, the cells' LEF, the typical Liberty, GDS, layer map, tracks, PDN and a
  `config.mk` whose variables all use `?=`). Copy it, point `PLATFORM_DIR` at the copy and set `PLATFORM=llsc`;
  `block/platform.py` says what each file is. Its `config.mk` names the tap, fill, tie and buffer cells, and
  sets `ABC_LOAD_IN_FF` (the spec's Verilog delay point load, 10 fF), without which the flow's own synthesis
  script stops. The platform holds the cells the block uses (today every cell of the library). The flow's
  synthesis maps combinational RTL onto it: `tests/test_block_platform_synth.py` runs `make -f
  $FLOW_HOME/Makefile DESIGN_CONFIG=... synth` on a copy with the issue's two Yosys cases and checks the netlist
  as the Yosys gate below does (cells of the library only, simulated against the truth table). Sequential RTL
  does not map (no flip-flop; see the Yosys item), and the block itself bypasses the flow's synthesis
  (`SYNTH_NETLIST_FILES`: Yosys rejects its shared 3-state bit-lines).
- Any other place-and-route tool: the technology LEF `build/block/platform/lef/llsc_tech.lef`, then
  `build/lef/llsc.lef`; GDS per cell in `build/gds/`; the LEF/DEF-to-GDS layer map
  `build/block/platform/llsc.map`.
- Yosys (0.69 on this machine): combinational RTL maps onto the library with either of these commands (ABC's
  default script, or its classic mapper); `hilomap` makes each constant a tie cell `llsc__conb_1`:

      yosys -p "read_verilog design.v; synth -top TOP; abc -liberty build/lib/llsc__tt.lib; hilomap -singleton -hicell llsc__conb_1 HI -locell llsc__conb_1 LO; write_verilog -noattr netlist.v"
      yosys -p "read_verilog design.v; synth -top TOP; abc -liberty build/lib/llsc__tt.lib -script +strash;map; hilomap -singleton -hicell llsc__conb_1 HI -locell llsc__conb_1 LO; write_verilog -noattr netlist.v"

  ABC maps onto the combinational cells of the merged Liberty (inverter, buffer, NAND2, AOI22, OAI21).
  CI runs exactly these commands (step `yosys-map`, `views/yosys_map.py`) on the issue's case
  (`tests/fixtures/c-yosys-map/`) and on the project's cases (`tests/cases/yosys_map/`: XOR/XNOR parity, 2:1 and
  4:1 multiplexers, a 3-to-8 decoder with enable, a 3-bit adder and comparator, constant outputs, pass-throughs,
  wiring only and random sums of products). It passes only when Yosys exits 0 without error or warning, the
  netlist holds cells of the Liberty only (no Yosys `$` cell, no constant left without a tie cell), and that
  netlist, simulated by Icarus Verilog with `build/verilog/llsc.v`, gives every row of the case's truth table.
  The same step checks that `read_liberty -lib build/lib/llsc__tt.lib` exits 0 and makes every cell a black box
  with the Liberty's pins (for RTL that instantiates cells by name, such as the latches).
  What does not map (observed with Yosys 0.69 on this machine):
  - Sequential RTL: the library has no flip-flop. A flip-flop stays a Yosys `$_DFF_P_` cell in the netlist
    (the commands above still exit 0), and the gate fails such a netlist. `dfflibmap -liberty
    build/lib/llsc__tt.lib` finds no cell for it either: it lists every flip-flop and latch type as unmapped and
    stops with "cannot be legalized: D flip-flops are not supported" (exit 1).
  - RTL latches: the library's two latches have 3-state outputs, and Yosys does not map an RTL latch onto them.
    The commands above leave a `$_DLATCH_P_` (with the warning "Latch inferred"), and `dfflibmap -liberty`
    lists `$_DLATCH_P_` as unmapped and stops with "cannot be legalized: D latches are not supported" (exit 1).
    Instantiate `llsc__dlxz_1` or `llsc__dlxz_4` by name instead.
  - 3-state RTL (`assign z = en ? d : 1'bz;`) is not mapped onto the 3-state latches: Yosys warns that it has
    "only limited support for tri-state logic" and writes `assign z = d`, exit 0, a netlist that is wrong while
    `en` is low. The gate fails any run with a Yosys warning; the truth tables hold 0 and 1 only, so no case
    can state a 3-state output.
  - Yosys caches ABC's conversion of the Liberty under `$TMPDIR/yosys-liberty-scl-cache`, by the Liberty's path
    and its time stamp in whole seconds: a Liberty rewritten at the same path within the same second can be
    mapped with the old conversion. The gate gives every Yosys run a TMPDIR of its own.
  - Without a usable terminal type (TERM unset, empty, dumb or unknown, as on a batch runner) these commands
    never end once `$TMPDIR` is long (36 characters or more measured): yosys-abc reads ABC's commands through
    readline, whose 80-column default scrolls the long `source $TMPDIR/yosys-abc-.../abc.script` line sideways,
    and Yosys waits for ABC's done marker that it then never sees. Run them with a wide `COLUMNS` (the gate
    gives every Yosys run `TERM=dumb COLUMNS=8192`, `views/yosys_map.py`, "Terminal": measured on this machine
    2026-12-19, every TERM tried then ends in about 0.1 s) or with a short TMPDIR.
- OpenSTA: `read_liberty build/lib/llsc__<corner>.lib` for each of tt, ss and ffhot (`spec/SPEC.md` says what
  each corner is).
- Simulation: `build/verilog/llsc.v`, models with specify blocks whose delays come from the tt Liberty; define
  `USE_POWER_PINS` for the supply ports.

## Folders, in the order of the flow
| folder | what |
|---|---|
| `spec/` | the specification: `library.yaml` (read by every script) and `SPEC.md` |
| `tech/` | layer map, design-rule numbers, cross-sections, the template, drawing primitives, GDS writer |
| `cells/<cell>/` | each cell's views side by side: gdsfactory source, CDL schematic, LEF, Verilog, Liberty per corner |
| `signoff/` | Magic DRC (full style), the kit's KLayout deck (each cell between taps, in an abutment array, and every logic cell beside every other in the pairs array), Netgen LVS with a port-order check, XOR against kit cells, extraction; the committed reports against the inputs they name (`reports_current`, from the records `provenance.py` keeps of what a writer read) |
| `char/` | ngspice: the kit models' subset every bench reads, Ioff and length sweeps, the strong driver's sizing, functional test on the extracted netlist, one measurement procedure per arc kind, Liberty writer, step study; `char/indep/` the independent re-simulation and the datasheet bench |
| `views/` | LEF from layout, Verilog from Liberty, merged library views, their gates |
| `block/` | the routed block: platform made at run time from sky130hs with our site and cells, SDC, sign-off of the merged GDS |
| `tests/` | pytest; `tests/cases/` deliberate-bug patches and inputs the project writes; `tests/fixtures/` files taken from elsewhere (the issue's case c-yosys-map; its page says why the kit and the platform are read in place) |
| `reports/` | short committed reports (Ioff and length sweeps, strong driver sizing, step study, slow corner, datasheet, interpolation study, block STA); each ends with its section "Inputs": every netlist, file and spec value it was made from, with its sha256 (see "Committed reports" below) |
| `scripts/` | set-up, the step timer, the lint gate, the closing summary of `make all` |

## Abutment: the pairs array
Both DRC decks also run on the pairs array of `signoff/pairs.py` (Makefile variable `PAIRS`, every logic cell;
steps `drc-magic-pairs` and `drc-klayout-pairs` after the gates' own sign-off): each side (left, right) of each
logic cell meets each side of each logic cell, itself included, as a segment of two abutting cells between tap
cells, once in an unflipped row and once in a row flipped about the shared rail. The gates read the meetings back
from the array's GDS and fail naming any that is missing, and name the segment of every violation. The strong
latch cannot meet itself: two of them and a tap exceed the 20 um tap spacing, so it cannot lie between two
taps of a row that keeps that spacing (here or in a block); the verdicts name its three meetings as not placed.
Run time on one core (`taskset -c 5 .venv/bin/python -m signoff.magic_drc --pairs <the seven logic cells> --tap llsc__tap_1`, the same
with `signoff.klayout_drc`; 2026-12-18 03:52 UTC, machine load about 11, with draft GDS of the three new gates):
Magic 2.6 s, the KLayout deck 4.3 s (102 segments in 16 rows); with the four cells drawn before them 1.4 s and
3.5 s.

## The cells
| cell | what | size |
|---|---|---|
| `llsc__dlxz_1` | weak D-latch with a stacked 3-state output (24 devices, all stacks of two; nfet L 0.18 um, hvt pfet L 0.30 um, W 0.42 um) | 16 sites, 7.68 x 3.33 um |
| `llsc__dlxz_4` | strong D-latch: the weak latch's core, its stacked 3-state output as four fingers of W 0.42 um at L 0.18 um (36 devices) | 21 sites, 10.08 x 3.33 um |
| `llsc__buf_2` | buffer, drive 2 (hvt pfet pull-ups) | 5 sites |
| `llsc__conb_1` | tie cell, HI and LO through devices | 2 sites |
| `llsc__nand2_1` | 2-input NAND, drive 1 (nfets W 0.42 um at L 0.18 um, hvt pfets W 1.0 um at L 0.25 um: spec devices.gates and gate_widths) | 4 sites, 1.92 x 3.33 um |
| `llsc__a22oi_1` | 2-2 AND-OR-invert, drive 1 (same device sizes) | 6 sites, 2.88 x 3.33 um |
| `llsc__o21ai_1` | 2-1 OR-AND-invert, drive 1 (same device sizes) | 5 sites, 2.40 x 3.33 um |
| `llsc__inv_1` | inverter, drive 1 (same device sizes; the decoder's complements and selects, and the inverter Yosys's ABC needs) | 3 sites, 1.44 x 3.33 um |
| `llsc__tap_1` | nwell and substrate tap | see its LEF |
| `llsc__fill_1`, `llsc__fill_2` | fillers | 1 and 2 sites |

Pins, template and corners: `spec/SPEC.md`. Channel lengths: `reports/latch_l_sweep.md` (the whole weak latch's
leakage against its nfet and pfet lengths; device level: `reports/ioff_sweep.md`). The strong latch's output
fingers and length: `reports/strong_latch_sizing.md`. The logic gates' lengths and widths:
`reports/gate_sizing.md`. Slow-corner temperature (-40 C): `reports/slow_corner.md` (made by
`python -m char.slow_corner --pex --report reports/slow_corner.md` on the extracted weak latch; it lists the
devices it read from that netlist: 12 nfets W 0.42 um L 0.18 um, 12 hvt pfets W 0.42 um L 0.30 um).

Committed reports: every report in `reports/` ends with its section "Inputs", which names each netlist (in its
canonical form: cards sorted, instance names and comments dropped, resistors and capacitors without their values;
an extracted netlist with its layout's GDS beside it, which ties those values), each other file (Liberty, SDC, the routed
block's netlist and database, GDS, the kit's netlists and LEF) and each value of `spec/library.yaml` its writer
read, with the sha256 of each when the report was made. The last step of `make all`, `reports-current`
(`python -m signoff.reports_current`), recomputes every one of them from the tree and the build and fails on any
difference, naming the report and the input: a report made from another netlist, Liberty file or spec value than
the product's fails CI until it is made again with the command its first lines name. What it does not tie: the
kit's model files (the installed kit; the step `models` holds the benches' model subset equal to it), the
benches' own source and the tools' versions. A report made from a bench whose source changed since, on the same
inputs, still passes this step.

Channel lengths, the paper's and ours: the paper stretches the channel to 1.5 to 2 times the minimum on its
65 nm process (section II), where a longer channel leaks less. On SKY130's model bins the nfet_01v8's off current
is not monotonic in L: at ff 1.95 V 125 C it is 72.2 pA at 0.15 um, 11.6 pA at 0.18 um (1.2x minimum) and
54.5 pA at 0.225 um (1.5x) (`reports/ioff_sweep.md`), and the whole weak latch leaks least with its nfets at
0.18 um at every pfet length swept (41.8 pW mean at ffhot with the pfets at 0.30 um, against 150 pW at
0.225 um; `reports/latch_l_sweep.md`, on the CDL). So the nfets take 0.18 um, below the request's range; the
hvt pfets take 0.30 um (2x), the least product of that leakage and the TE-to-Z delay (their leakage keeps
falling to 0.50 um, 31.9 pW, but the pull-up slows in proportion). `spec/SPEC.md`, section Devices, gives the
rule of each choice.

## Figures
Both latches beside the kit's `sky130_fd_sc_hd__dlxtp_1` followed by its 3-state inverter nearest in drive
(`einvp_1` for the weak latch, `einvp_2` for the strong one, chosen by simulated drive current), all extracted
from layout the same way and simulated by the same independent bench: `reports/datasheet.md` (every row made by
`python -m char.datasheet --step-check --jobs 6` on 2026-12-18 19:37 UTC). From that report:
- weak latch `llsc__dlxz_1`: area 25.57 um2 against 21.27 um2 (1.20 times); read delay TE->Z at tt into 20 fF
  1527.3 ps rise and 306.4 ps fall against 462.6 and 208.4 ps; cell leakage (mean of 12 states) at tt 27 C
  4.33 pW against 11.48 pW, at tt 125 C 85.17 pW against 421.96 pW, at ff 1.95 V 125 C 132.03 pW against
  5271.83 pW (39.9 times less).
- strong latch `llsc__dlxz_4`: area 33.57 um2 against 23.77 um2 (1.41 times); read delay TE->Z at tt into 20 fF
  419.4 ps rise and 138.0 ps fall against 313.1 and 146.8 ps; cell leakage at tt 27 C 7.91 pW against 11.97 pW,
  at tt 125 C 106.64 pW against 465.22 pW, at ff 1.95 V 125 C 248.43 pW against 6075.97 pW.

The combinational cells beside the kit cell the spec names as their nearest (same report, bench and run; the
gates at the spec's sizes: nfets W 0.42 um at L 0.18 um, hvt pfets W 1.0 um at L 0.25 um):
- `llsc__buf_2` against `sky130_fd_sc_hd__buf_2`: area 7.99 um2 against 5.00 um2 (1.60 times); delays and
  leakage within 1% of the kit's (the same device sizes).
- `llsc__nand2_1` against `sky130_fd_sc_hd__nand2_1`: area 6.39 um2 against 3.75 um2 (1.70 times); delays 1.36
  to 1.68 times the kit's; leakage mean at tt 27 C 0.03 pW against 1.47 pW, at tt 125 C 16.04 pW against
  70.76 pW, at ff 1.95 V 125 C 29.28 pW against 999.27 pW (34.1 times less).
- `llsc__a22oi_1` against `sky130_fd_sc_hd__a22oi_1`: area 9.59 um2 against 7.51 um2 (1.28 times); delays 1.23
  to 1.63 times the kit's; leakage mean at tt 27 C 0.04 pW against 1.92 pW, at tt 125 C 28.04 pW against
  120.90 pW, at ff 1.95 V 125 C 48.35 pW against 1278.45 pW (26.4 times less).
- `llsc__o21ai_1` against `sky130_fd_sc_hd__o21ai_1`: area 7.99 um2 against 5.00 um2 (1.60 times); delays 1.20
  to 1.75 times the kit's; leakage mean at tt 27 C 0.04 pW against 1.82 pW, at tt 125 C 32.11 pW against
  85.45 pW, at ff 1.95 V 125 C 49.27 pW against 966.65 pW (19.6 times less).
- `llsc__inv_1` against `sky130_fd_sc_hd__inv_1`: area 4.80 um2 against 3.75 um2 (1.28 times); delays 1.32 to
  1.60 times the kit's; leakage mean at tt 27 C 0.03 pW against 1.48 pW, at tt 125 C 19.53 pW against
  72.50 pW, at ff 1.95 V 125 C 32.33 pW against 1005.80 pW (31.1 times less).

Block read delay from the read address and enable to the output port: through the decoder's gates (INV, NAND2,
AOI22, OAI21), the latch's TE to Z, its bit-line segment, the segment's repeater (the strong latch), the bit-line
and the buffer (OpenSTA on the routed block; from `reports/block_sta.md`, made by
`python -m block.sta --report reports/block_sta.md` on 2026-12-19 01:57 UTC): tt 2343.0 ps, ss 4169.8 ps, ffhot 1691.5 ps.

The latches' setup and hold index gained 0.4 and 0.6 ns before that run; the three read delays are those of the
run of 2026-12-18 13:47 UTC. Each corner's Liberty these figures come from is re-simulated by the independent
bench in `make all` (`python -m char.indep.resim --corner all`: tt, ss and ffhot, every logic cell).

Before the decoder took the inverter (its complements and selects were NAND2 cells with both inputs tied; the
same command on 2026-12-18 04:41 UTC) those read delays were 2617.7, 4570.1 and 1916.4 ps.

CI run times per step on a 2-core machine are printed by `.ci/run` (from `build/reports/steps.txt`).

## The list of what is not met
`NOT_MET.md`, printed by CI on every run.
