# Datasheet: llsc__dlxz_1 beside the kit's latch and 3-state inverter

Made by `python -m char.datasheet` on 2026-12-17 11:54 UTC. Every figure names its run (R... / X...), listed at the end with its command, date and run folder. All simulations: ngspice (ngspice-45), models of the kit's combined library, one thread per run, the independent bench of char/indep (its own decks, stimuli and measurements).

Compared: ours, `llsc__dlxz_1` (one cell: latch and stacked 3-state output), against the kit's nearest equivalent, `sky130_fd_sc_hd__dlxtp_1` followed by `sky130_fd_sc_hd__einvp_1` (latch Q into the 3-state inverter's A). Ours drives Z with the stored bit, the kit pair with its inverse; figures are given per Z edge. Both are simulated from Magic extractions with parasitics made the same way (signoff.extract, pex mode): ours from its own GDS, the kit cells from GDS copies of their layouts in the kit library.

## Area

| design | cells | width x height (um) | area (um2) | source | run |
|---|---|---|---|---|---|
| ours | llsc__dlxz_1 | 7.68 x 3.33 | 25.574 | areaid.sc box of build/gds/llsc__dlxz_1.gds | A1 |
| kit | sky130_fd_sc_hd__dlxtp_1 | 5.52 x 2.72 | 15.014 | kit LEF SIZE | A1 |
| kit | sky130_fd_sc_hd__einvp_1 | 2.30 x 2.72 | 6.256 | kit LEF SIZE | A1 |
| kit pair | sky130_fd_sc_hd__dlxtp_1 + sky130_fd_sc_hd__einvp_1 | - | 21.270 | sum of the two | A1 |

Ours is 1.20 times the kit pair's area. The kit cells are 2.72 um high, ours 3.33 um (the project's template).

## Delays

Input slew 0.2 ns (20%-80%, linear ramp), load 0.02 pF (the spec's bit-line load) on Z, delays from 50% of the input to 50% of Z, transitions 20%-80% of Z. Values in ps.

| corner | path | Z edge | ours delay | kit pair delay | ours / kit | ours transition | kit transition | run |
|---|---|---|---|---|---|---|---|---|
| tt (tt, 1.8 V, 27 C) | write GATE->Z | rise | 1724.1 | 713.6 | 2.42 | 1837.6 | 499.0 | R1 |
| tt (tt, 1.8 V, 27 C) | write GATE->Z | fall | 1117.7 | 524.5 | 2.13 | 383.2 | 179.5 | R1 |
| tt (tt, 1.8 V, 27 C) | transparent D->Z | rise | 1724.4 | 697.0 | 2.47 | 1837.6 | 498.9 | R1 |
| tt (tt, 1.8 V, 27 C) | transparent D->Z | fall | 1109.7 | 537.0 | 2.07 | 382.7 | 179.6 | R1 |
| tt (tt, 1.8 V, 27 C) | read TE->Z | rise | 1531.1 | 462.3 | 3.31 | 1833.4 | 498.8 | R1 |
| tt (tt, 1.8 V, 27 C) | read TE->Z | fall | 310.8 | 208.3 | 1.49 | 322.1 | 181.6 | R1 |
| ss (ss, 1.6 V, -40 C) | write GATE->Z | rise | 3135.9 | 1351.6 | 2.32 | 3331.0 | 943.1 | R2 |
| ss (ss, 1.6 V, -40 C) | write GATE->Z | fall | 1847.6 | 880.8 | 2.10 | 477.2 | 223.7 | R2 |
| ss (ss, 1.6 V, -40 C) | transparent D->Z | rise | 3140.4 | 1301.7 | 2.41 | 3331.2 | 943.1 | R2 |
| ss (ss, 1.6 V, -40 C) | transparent D->Z | fall | 1847.5 | 919.1 | 2.01 | 477.2 | 223.8 | R2 |
| ss (ss, 1.6 V, -40 C) | read TE->Z | rise | 2859.1 | 913.0 | 3.13 | 3330.5 | 943.2 | R2 |
| ss (ss, 1.6 V, -40 C) | read TE->Z | fall | 385.7 | 268.8 | 1.43 | 383.5 | 222.7 | R2 |

## Leakage of the whole cell

VPWR + VPB current times VDD, after a hold of 1000 us with the state written (the current at the end of the hold agrees within 1% with the current at half of it). gmin 1e-15 S. 12 states per design: stored bit 0/1, D 0/1, GATE=0, and TE=1 (Z drives the load) or TE=0 with the bit-line held at 0 or at VDD. Values in pW.

| process, VDD | T (C) | ours mean | ours min | ours max | kit mean | kit min | kit max | kit mean / ours mean | run |
|---|---|---|---|---|---|---|---|---|---|
| tt, 1.8 V | 27 | 4.53 | 2.73 | 5.54 | 11.49 | 5.93 | 16.73 | 2.54 | R3 |
| tt, 1.8 V | 125 | 128.35 | 92.92 | 161.28 | 421.94 | 349.20 | 481.28 | 3.29 | R4 |
| ff, 1.95 V | 27 | 11.50 | 6.81 | 14.38 | 42.21 | 32.88 | 53.51 | 3.67 | R5 |
| ff, 1.95 V | 125 | 244.87 | 155.88 | 348.02 | 5271.86 | 3924.94 | 6958.59 | 21.53 | R6 |

Per state (pW):

| design | stored | D | TE / line | tt, 1.8 V 27 C (R3) | tt, 1.8 V 125 C (R4) | ff, 1.95 V 27 C (R5) | ff, 1.95 V 125 C (R6) |
|---|---|---|---|---|---|---|---|
| kit | 0 | 0 | TE=0, line at 0 | 10.12 | 429.45 | 34.07 | 5078.79 |
| kit | 0 | 0 | TE=0, line at VDD | 9.98 | 349.20 | 32.88 | 3924.94 |
| kit | 0 | 0 | TE=1 | 14.21 | 413.02 | 43.21 | 4359.88 |
| kit | 0 | 1 | TE=0, line at 0 | 12.65 | 478.12 | 41.36 | 6216.81 |
| kit | 0 | 1 | TE=0, line at VDD | 12.51 | 397.87 | 40.17 | 5062.97 |
| kit | 0 | 1 | TE=1 | 16.73 | 461.70 | 50.50 | 5497.90 |
| kit | 1 | 0 | TE=0, line at 0 | 8.64 | 406.10 | 44.02 | 4793.09 |
| kit | 1 | 0 | TE=0, line at VDD | 5.93 | 365.66 | 34.55 | 4670.04 |
| kit | 1 | 0 | TE=1 | 12.64 | 453.40 | 53.35 | 6681.04 |
| kit | 1 | 1 | TE=0, line at 0 | 11.08 | 433.97 | 44.17 | 5070.65 |
| kit | 1 | 1 | TE=0, line at VDD | 8.37 | 393.53 | 34.71 | 4947.60 |
| kit | 1 | 1 | TE=1 | 15.08 | 481.28 | 53.51 | 6958.59 |
| ours | 0 | 0 | TE=0, line at 0 | 5.36 | 142.26 | 13.47 | 271.00 |
| ours | 0 | 0 | TE=0, line at VDD | 2.81 | 125.35 | 7.25 | 248.06 |
| ours | 0 | 0 | TE=1 | 5.36 | 137.89 | 13.46 | 251.80 |
| ours | 0 | 1 | TE=0, line at 0 | 5.54 | 161.28 | 14.38 | 348.02 |
| ours | 0 | 1 | TE=0, line at VDD | 2.98 | 144.37 | 8.16 | 325.08 |
| ours | 0 | 1 | TE=1 | 5.54 | 156.91 | 14.37 | 328.83 |
| ours | 1 | 0 | TE=0, line at 0 | 5.28 | 109.94 | 13.04 | 179.95 |
| ours | 1 | 0 | TE=0, line at VDD | 2.73 | 92.98 | 6.81 | 156.45 |
| ours | 1 | 0 | TE=1 | 5.40 | 133.25 | 13.61 | 247.26 |
| ours | 1 | 1 | TE=0, line at 0 | 5.28 | 109.88 | 13.04 | 179.38 |
| ours | 1 | 1 | TE=0, line at VDD | 2.73 | 92.92 | 6.82 | 155.88 |
| ours | 1 | 1 | TE=1 | 5.40 | 133.19 | 13.61 | 246.69 |

## Not measured

- Ours has no pin on its stored node, so its write delay is given as GATE->Z (and D->Z with GATE=1) at the 3-state output, not to an internal Q; the kit pair is measured at the same pin Z for the same reason.
- Switching energy and input capacitance are not in this datasheet (the Liberty files carry them; this report does not compare them).
- Leakage at the slow corner and at -40 C is not reported here (the request asks for 27 C and 125 C).
- The bit-line current into Z with TE=0 is not counted in the cell's leakage (it is drawn from the line's driver); the 3-state output's off leakage as seen by a shared bit-line is a macro figure, not made here.
- Only the nominal RC extraction exists (no min/max RC corners).
- The other cells the request places beside kit cells (the strong latch, NAND2, AOI22, OAI21) are not drawn yet and are not in this datasheet.

## Runs

| run | what | command | date | folder | seconds |
|---|---|---|---|---|---|
| A1 | cell sizes read (our GDS, the kit LEF); no simulation | `python -m char.datasheet` | 2026-12-17 11:54 UTC | - | 0.1 |
| X-dlxtp_1 | Magic pex extraction of sky130_fd_sc_hd__dlxtp_1 | `python -m char.datasheet (calls signoff.extract, mode pex)` | 2026-12-17 11:53 UTC | build/indep/datasheet/kit/extract/pex | 0.6 |
| X-einvp_1 | Magic pex extraction of sky130_fd_sc_hd__einvp_1 | `python -m char.datasheet (calls signoff.extract, mode pex)` | 2026-12-17 11:53 UTC | build/indep/datasheet/kit/extract/pex | 0.6 |
| R1 | delays at tt (tt, 1.8 V, 27 C) | `python -m char.datasheet` | 2026-12-17 11:53 UTC | build/indep/datasheet/delay_tt | 20.9 |
| R2 | delays at ss (ss, 1.6 V, -40 C) | `python -m char.datasheet` | 2026-12-17 11:53 UTC | build/indep/datasheet/delay_ss | 16.5 |
| R3 | leakage at tt, 1.8 V, 27 C | `python -m char.datasheet` | 2026-12-17 11:54 UTC | build/indep/datasheet/leak_tt_27C | 16.5 |
| R4 | leakage at tt, 1.8 V, 125 C | `python -m char.datasheet` | 2026-12-17 11:54 UTC | build/indep/datasheet/leak_tt_125C | 14.6 |
| R5 | leakage at ff, 1.95 V, 27 C | `python -m char.datasheet` | 2026-12-17 11:54 UTC | build/indep/datasheet/leak_ffhot_27C | 15.2 |
| R6 | leakage at ff, 1.95 V, 125 C | `python -m char.datasheet` | 2026-12-17 11:54 UTC | build/indep/datasheet/leak_ffhot_125C | 14.0 |
