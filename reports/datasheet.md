# Datasheet: the library's cells beside their nearest kit cells

Every figure names its run (an id in its row's last column, listed at the end with its command, date and run folder). The rows of each cell (the two latches together) are made by one invocation of `python -m char.datasheet`; a run with `--cells` makes only the rows it names and keeps the others as they were, with their own runs. The table "Rows and their runs" says which invocation made which rows. All simulations: ngspice (ngspice-45), one thread per run, the independent bench of char/indep (its own decks, stimuli and measurements). Models: the kit's models of the two device types of the library (sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8_hvt), read from the subset library that char/models.py writes from the kit's combined library (each corner's parameters and the two devices' model blocks, copied line for line; its gate `python -m char.models --check` holds every value it gives identical to the combined library's); any other kit device a kit cell uses (the latch dlxtp_1's sky130_fd_pr__special_nfet_01v8) from the files the kit's corner file of that process includes for it.

Compared: each latch of the library (one cell: latch and stacked 3-state output) against `sky130_fd_sc_hd__dlxtp_1` followed by one of the kit's 3-state inverters (latch Q into the inverter's A); ours drives Z with the stored bit, the kit pair with its inverse, so the latches' figures are given per Z edge. Each combinational cell is set against the kit cell the spec names as its nearest_kit. All are simulated from Magic extractions with parasitics made the same way (signoff.extract, pex mode): ours from their own GDS, the kit cells from GDS copies of their layouts in the kit library.

## Rows and their runs

| rows | command | date | ngspice jobs at once | wall time of the command (s) |
|---|---|---|---|---|
| latches (llsc__dlxz_1, llsc__dlxz_4) | `python -m char.datasheet --step-check --jobs 6` | 2026-12-18 19:37 UTC | 6 | 343.8 |
| llsc__buf_2 | `python -m char.datasheet --step-check --jobs 6` | 2026-12-18 19:37 UTC | 6 | 343.8 |
| llsc__nand2_1 | `python -m char.datasheet --step-check --jobs 6` | 2026-12-18 19:37 UTC | 6 | 343.8 |
| llsc__a22oi_1 | `python -m char.datasheet --step-check --jobs 6` | 2026-12-18 19:37 UTC | 6 | 343.8 |
| llsc__o21ai_1 | `python -m char.datasheet --step-check --jobs 6` | 2026-12-18 19:37 UTC | 6 | 343.8 |
| llsc__inv_1 | `python -m char.datasheet --step-check --jobs 6` | 2026-12-18 19:37 UTC | 6 | 343.8 |

## Choice of the kit's 3-state inverter

Each latch is set beside the pair whose 3-state inverter is nearest in drive: the enabled output's pull-down current (Z held at VDD by a source while the cell drives 0) and pull-up current (Z held at 0 while it drives 1), 10 ns after GATE closed, at tt (tt, 1.8 V, 27 C). Score of a kit cell: the sum over the two currents of |ln(kit / ours)|; the least score is the nearest. Drive current is chosen as the figure because the read delay into a bit-line is set by it, at any load. Currents in uA.

| cell | pull-down (uA) | pull-up (uA) | run |
|---|---|---|---|
| llsc__dlxz_1 | 89.47 | 14.45 | R1 |
| llsc__dlxz_4 | 353.13 | 89.50 | R1 |
| sky130_fd_sc_hd__einvp_1 | 160.85 | 59.42 | R1 |
| sky130_fd_sc_hd__einvp_2 | 284.29 | 109.09 | R1 |
| sky130_fd_sc_hd__einvp_4 | 526.03 | 205.17 | R1 |
| sky130_fd_sc_hd__einvp_8 | 896.29 | 378.28 | R1 |

| latch | score einvp_1 | score einvp_2 | score einvp_4 | score einvp_8 | nearest | spec nearest_kit | run |
|---|---|---|---|---|---|---|---|
| llsc__dlxz_1 | 2.000 | 3.177 | 4.424 | 5.569 | sky130_fd_sc_hd__einvp_1 | sky130_fd_sc_hd__einvp_1 | R1 |
| llsc__dlxz_4 | 1.196 | 0.415 | 1.228 | 2.373 | sky130_fd_sc_hd__einvp_2 | sky130_fd_sc_hd__einvp_2 | R1 |

## Read bit-line of 128 strong latches

Z's capacitance to ground of one disabled `llsc__dlxz_4` (TE=0, bit 0 or 1 held): Z driven by a source ramping 0 to VDD in 1 ns, the charge it delivers until 4 ns after the ramp's end over VDD, at each delay corner; the greatest is taken. The wire: 128 x 3.33 um (one row height per driver) of minimum-width met2 (0.14 um) over local interconnect at 97.8 aF/um, from the nominal figures of the ngspice extraction style of Magic's sky130A technology file (metal2 over locali: overlap 37.56 aF/um2, side overlap 46.28 aF/um per edge; 0.14 x 37.56 + 2 x 46.28 = 97.8) (figure from spec characterisation.bitline_wire). The line's neighbours and any metal1 under it are not counted.

| corner | stored | Z capacitance (fF) | run |
|---|---|---|---|
| tt | 0 | 2.950 | R1 |
| tt | 1 | 2.950 | R1 |
| ss | 0 | 3.065 | R2 |
| ss | 1 | 3.065 | R2 |

Bit-line: 128 x 3.065 fF + 128 x 3.33 um x 97.8 aF/um = **0.4340 pF** (runs R1, R2).

## llsc__dlxz_1 (weak latch) beside sky130_fd_sc_hd__dlxtp_1 + sky130_fd_sc_hd__einvp_1

### Area: llsc__dlxz_1

| design | cells | width x height (um) | area (um2) | source | run |
|---|---|---|---|---|---|
| ours | llsc__dlxz_1 | 7.68 x 3.33 | 25.574 | areaid.sc box of build/gds/llsc__dlxz_1.gds | A1 |
| kit | sky130_fd_sc_hd__dlxtp_1 | 5.52 x 2.72 | 15.014 | kit LEF SIZE | A1 |
| kit | sky130_fd_sc_hd__einvp_1 | 2.30 x 2.72 | 6.256 | kit LEF SIZE | A1 |
| kit pair | sky130_fd_sc_hd__dlxtp_1 + sky130_fd_sc_hd__einvp_1 | - | 21.270 | sum of the two | A1 |

Ours is 1.20 times the kit pair's area. The kit cells are 2.72 um high, ours 3.33 um (the project's template).

### Delays: llsc__dlxz_1

Input slew 0.2 ns (20%-80%, linear ramp), loads on Z: 0.0200 pF (the spec's bit-line load). Delays from 50% of the input to 50% of Z, transitions 20%-80% of Z. Values in ps.

| corner | load (pF) | path | Z edge | ours delay | kit pair delay | ours / kit | ours transition | kit transition | run |
|---|---|---|---|---|---|---|---|---|---|
| tt (tt, 1.8 V, 27 C) | 0.0200 | write GATE->Z | rise | 1698.4 | 713.1 | 2.38 | 1825.2 | 498.7 | R3 |
| tt (tt, 1.8 V, 27 C) | 0.0200 | write GATE->Z | fall | 1086.2 | 524.2 | 2.07 | 359.6 | 179.1 | R3 |
| tt (tt, 1.8 V, 27 C) | 0.0200 | transparent D->Z | rise | 1699.8 | 696.9 | 2.44 | 1825.1 | 498.7 | R3 |
| tt (tt, 1.8 V, 27 C) | 0.0200 | transparent D->Z | fall | 1081.7 | 536.9 | 2.01 | 359.5 | 179.1 | R3 |
| tt (tt, 1.8 V, 27 C) | 0.0200 | read TE->Z | rise | 1527.3 | 462.6 | 3.30 | 1823.9 | 498.7 | R3 |
| tt (tt, 1.8 V, 27 C) | 0.0200 | read TE->Z | fall | 306.4 | 208.4 | 1.47 | 306.7 | 181.3 | R3 |
| ss (ss, 1.6 V, -40 C) | 0.0200 | write GATE->Z | rise | 3100.4 | 1351.4 | 2.29 | 3306.1 | 942.8 | R6 |
| ss (ss, 1.6 V, -40 C) | 0.0200 | write GATE->Z | fall | 1819.8 | 880.6 | 2.07 | 465.2 | 223.3 | R6 |
| ss (ss, 1.6 V, -40 C) | 0.0200 | transparent D->Z | rise | 3106.9 | 1301.7 | 2.39 | 3306.2 | 942.8 | R6 |
| ss (ss, 1.6 V, -40 C) | 0.0200 | transparent D->Z | fall | 1817.7 | 917.8 | 1.98 | 465.3 | 223.3 | R6 |
| ss (ss, 1.6 V, -40 C) | 0.0200 | read TE->Z | rise | 2852.4 | 912.8 | 3.12 | 3305.9 | 942.8 | R6 |
| ss (ss, 1.6 V, -40 C) | 0.0200 | read TE->Z | fall | 394.1 | 269.1 | 1.46 | 385.1 | 222.5 | R6 |

### Leakage: llsc__dlxz_1

Whole cell (kit: both cells of the pair): VPWR + VPB current times VDD, after a hold of 32 s with the state written, time steps chosen by ngspice (the current at the end of the hold agrees within 1% or 10 fA with the current at half of it; a run where it does not fails). gmin 1e-15 S. 12 states per design: stored bit 0/1, D 0/1, GATE=0, and TE=1 (Z drives the spec's bit-line load) or TE=0 with the bit-line held at 0 or at VDD. Values in pW.

| process, VDD | T (C) | ours mean | ours min | ours max | kit mean | kit min | kit max | kit mean / ours mean | run |
|---|---|---|---|---|---|---|---|---|---|
| tt, 1.8 V | 27 | 4.33 | 2.60 | 5.20 | 11.48 | 5.92 | 16.72 | 2.65 | R9 |
| tt, 1.8 V | 125 | 85.17 | 65.79 | 98.75 | 421.96 | 349.21 | 481.29 | 4.95 | R11 |
| ff, 1.95 V | 125 | 132.03 | 96.34 | 159.89 | 5271.83 | 3924.91 | 6958.57 | 39.93 | R13 |

### Leakage per state: llsc__dlxz_1

| design | stored | D | TE / line | tt, 1.8 V 27 C (R9) | tt, 1.8 V 125 C (R11) | ff, 1.95 V 125 C (R13) |
|---|---|---|---|---|---|---|
| kit | 0 | 0 | TE=0, line at 0 | 10.11 | 429.46 | 5078.75 |
| kit | 0 | 0 | TE=0, line at VDD | 9.97 | 349.21 | 3924.91 |
| kit | 0 | 0 | TE=1 | 14.20 | 413.04 | 4359.85 |
| kit | 0 | 1 | TE=0, line at 0 | 12.63 | 478.13 | 6216.79 |
| kit | 0 | 1 | TE=0, line at VDD | 12.49 | 397.88 | 5062.94 |
| kit | 0 | 1 | TE=1 | 16.72 | 461.71 | 5497.87 |
| kit | 1 | 0 | TE=0, line at 0 | 8.62 | 406.11 | 4793.07 |
| kit | 1 | 0 | TE=0, line at VDD | 5.92 | 365.67 | 4670.02 |
| kit | 1 | 0 | TE=1 | 12.62 | 453.42 | 6681.01 |
| kit | 1 | 1 | TE=0, line at 0 | 11.07 | 433.99 | 5070.63 |
| kit | 1 | 1 | TE=0, line at VDD | 8.36 | 393.55 | 4947.58 |
| kit | 1 | 1 | TE=1 | 15.07 | 481.29 | 6958.57 |
| ours | 0 | 0 | TE=0, line at 0 | 5.16 | 93.42 | 145.20 |
| ours | 0 | 0 | TE=0, line at VDD | 2.60 | 76.51 | 122.27 |
| ours | 0 | 0 | TE=1 | 5.19 | 98.05 | 145.79 |
| ours | 0 | 1 | TE=0, line at 0 | 5.16 | 94.12 | 159.30 |
| ours | 0 | 1 | TE=0, line at VDD | 2.61 | 77.21 | 136.37 |
| ours | 0 | 1 | TE=1 | 5.20 | 98.75 | 159.89 |
| ours | 1 | 0 | TE=0, line at 0 | 5.18 | 82.80 | 120.42 |
| ours | 1 | 0 | TE=0, line at VDD | 2.63 | 65.84 | 96.91 |
| ours | 1 | 0 | TE=1 | 5.19 | 93.46 | 141.33 |
| ours | 1 | 1 | TE=0, line at 0 | 5.18 | 82.75 | 119.85 |
| ours | 1 | 1 | TE=0, line at VDD | 2.63 | 65.79 | 96.34 |
| ours | 1 | 1 | TE=1 | 5.19 | 93.40 | 140.76 |

## llsc__dlxz_4 (strong latch) beside sky130_fd_sc_hd__dlxtp_1 + sky130_fd_sc_hd__einvp_2

### Area: llsc__dlxz_4

| design | cells | width x height (um) | area (um2) | source | run |
|---|---|---|---|---|---|
| ours | llsc__dlxz_4 | 10.08 x 3.33 | 33.566 | areaid.sc box of build/gds/llsc__dlxz_4.gds | A1 |
| kit | sky130_fd_sc_hd__dlxtp_1 | 5.52 x 2.72 | 15.014 | kit LEF SIZE | A1 |
| kit | sky130_fd_sc_hd__einvp_2 | 3.22 x 2.72 | 8.758 | kit LEF SIZE | A1 |
| kit pair | sky130_fd_sc_hd__dlxtp_1 + sky130_fd_sc_hd__einvp_2 | - | 23.773 | sum of the two | A1 |

Ours is 1.41 times the kit pair's area. The kit cells are 2.72 um high, ours 3.33 um (the project's template).

### Delays: llsc__dlxz_4

Input slew 0.2 ns (20%-80%, linear ramp), loads on Z: 0.0200 pF (the spec's bit-line load), 0.4340 pF (the read bit-line of 128 strong latches). Delays from 50% of the input to 50% of Z, transitions 20%-80% of Z. Values in ps.

| corner | load (pF) | path | Z edge | ours delay | kit pair delay | ours / kit | ours transition | kit transition | run |
|---|---|---|---|---|---|---|---|---|---|
| tt (tt, 1.8 V, 27 C) | 0.0200 | write GATE->Z | rise | 590.0 | 560.2 | 1.05 | 379.5 | 276.4 | R4 |
| tt (tt, 1.8 V, 27 C) | 0.0200 | write GATE->Z | fall | 1158.0 | 493.5 | 2.35 | 205.1 | 110.5 | R4 |
| tt (tt, 1.8 V, 27 C) | 0.0200 | transparent D->Z | rise | 590.7 | 544.1 | 1.09 | 379.6 | 276.4 | R4 |
| tt (tt, 1.8 V, 27 C) | 0.0200 | transparent D->Z | fall | 1155.2 | 506.1 | 2.28 | 205.0 | 110.5 | R4 |
| tt (tt, 1.8 V, 27 C) | 0.0200 | read TE->Z | rise | 419.4 | 313.1 | 1.34 | 374.0 | 276.4 | R4 |
| tt (tt, 1.8 V, 27 C) | 0.0200 | read TE->Z | fall | 138.0 | 146.8 | 0.94 | 106.9 | 115.1 | R4 |
| tt (tt, 1.8 V, 27 C) | 0.4340 | write GATE->Z | rise | 4916.4 | 4166.7 | 1.18 | 6266.2 | 5261.4 | R5 |
| tt (tt, 1.8 V, 27 C) | 0.4340 | write GATE->Z | fall | 2399.1 | 1869.6 | 1.28 | 1605.8 | 2009.1 | R5 |
| tt (tt, 1.8 V, 27 C) | 0.4340 | transparent D->Z | rise | 4917.2 | 4150.5 | 1.18 | 6266.2 | 5261.3 | R5 |
| tt (tt, 1.8 V, 27 C) | 0.4340 | transparent D->Z | fall | 2396.3 | 1882.1 | 1.27 | 1605.8 | 2009.0 | R5 |
| tt (tt, 1.8 V, 27 C) | 0.4340 | read TE->Z | rise | 4752.6 | 3920.3 | 1.21 | 6265.9 | 5261.3 | R5 |
| tt (tt, 1.8 V, 27 C) | 0.4340 | read TE->Z | fall | 1232.0 | 1524.9 | 0.81 | 1579.7 | 2009.2 | R5 |
| ss (ss, 1.6 V, -40 C) | 0.0200 | write GATE->Z | rise | 951.8 | 1028.1 | 0.93 | 636.1 | 514.2 | R7 |
| ss (ss, 1.6 V, -40 C) | 0.0200 | write GATE->Z | fall | 2080.1 | 852.4 | 2.44 | 268.1 | 137.6 | R7 |
| ss (ss, 1.6 V, -40 C) | 0.0200 | transparent D->Z | rise | 959.0 | 978.5 | 0.98 | 636.2 | 514.0 | R7 |
| ss (ss, 1.6 V, -40 C) | 0.0200 | transparent D->Z | fall | 2081.7 | 889.5 | 2.34 | 268.1 | 137.6 | R7 |
| ss (ss, 1.6 V, -40 C) | 0.0200 | read TE->Z | rise | 699.2 | 589.1 | 1.19 | 631.6 | 513.9 | R7 |
| ss (ss, 1.6 V, -40 C) | 0.0200 | read TE->Z | fall | 176.4 | 193.9 | 0.91 | 115.5 | 135.7 | R7 |
| ss (ss, 1.6 V, -40 C) | 0.4340 | write GATE->Z | rise | 9038.3 | 8374.7 | 1.08 | 10910.0 | 9995.5 | R8 |
| ss (ss, 1.6 V, -40 C) | 0.4340 | write GATE->Z | fall | 3744.5 | 2607.8 | 1.44 | 2028.3 | 2453.2 | R8 |
| ss (ss, 1.6 V, -40 C) | 0.4340 | transparent D->Z | rise | 9045.5 | 8325.0 | 1.09 | 10910.1 | 9994.4 | R8 |
| ss (ss, 1.6 V, -40 C) | 0.4340 | transparent D->Z | fall | 3746.1 | 2645.0 | 1.42 | 2028.3 | 2453.2 | R8 |
| ss (ss, 1.6 V, -40 C) | 0.4340 | read TE->Z | rise | 8795.3 | 7937.3 | 1.11 | 10906.1 | 9995.2 | R8 |
| ss (ss, 1.6 V, -40 C) | 0.4340 | read TE->Z | fall | 1607.3 | 1950.2 | 0.82 | 1986.9 | 2453.4 | R8 |

### Leakage: llsc__dlxz_4

Whole cell (kit: both cells of the pair): VPWR + VPB current times VDD, after a hold of 32 s with the state written, time steps chosen by ngspice (the current at the end of the hold agrees within 1% or 10 fA with the current at half of it; a run where it does not fails). gmin 1e-15 S. 12 states per design: stored bit 0/1, D 0/1, GATE=0, and TE=1 (Z drives the spec's bit-line load) or TE=0 with the bit-line held at 0 or at VDD. Values in pW.

| process, VDD | T (C) | ours mean | ours min | ours max | kit mean | kit min | kit max | kit mean / ours mean | run |
|---|---|---|---|---|---|---|---|---|---|
| tt, 1.8 V | 27 | 7.91 | 2.65 | 15.65 | 11.97 | 5.93 | 16.32 | 1.51 | R10 |
| tt, 1.8 V | 125 | 106.64 | 65.83 | 139.96 | 465.22 | 349.21 | 569.35 | 4.36 | R12 |
| ff, 1.95 V | 125 | 248.43 | 96.42 | 399.88 | 6075.97 | 3924.91 | 9382.92 | 24.46 | R14 |

### Leakage per state: llsc__dlxz_4

| design | stored | D | TE / line | tt, 1.8 V 27 C (R10) | tt, 1.8 V 125 C (R12) | ff, 1.95 V 125 C (R14) |
|---|---|---|---|---|---|---|
| kit | 0 | 0 | TE=0, line at 0 | 10.26 | 504.53 | 6495.37 |
| kit | 0 | 0 | TE=0, line at VDD | 9.98 | 349.21 | 3924.91 |
| kit | 0 | 0 | TE=1 | 12.98 | 492.58 | 5224.90 |
| kit | 0 | 1 | TE=0, line at 0 | 12.78 | 553.21 | 7633.40 |
| kit | 0 | 1 | TE=0, line at VDD | 12.50 | 397.88 | 5062.94 |
| kit | 0 | 1 | TE=1 | 15.50 | 541.25 | 6362.92 |
| kit | 1 | 0 | TE=0, line at 0 | 11.34 | 423.00 | 4911.89 |
| kit | 1 | 0 | TE=0, line at VDD | 5.93 | 365.67 | 4670.02 |
| kit | 1 | 0 | TE=1 | 13.87 | 541.47 | 9105.36 |
| kit | 1 | 1 | TE=0, line at 0 | 13.78 | 450.88 | 5189.45 |
| kit | 1 | 1 | TE=0, line at VDD | 8.37 | 393.55 | 4947.58 |
| kit | 1 | 1 | TE=1 | 16.32 | 569.35 | 9382.92 |
| ours | 0 | 0 | TE=0, line at 0 | 15.62 | 118.61 | 252.07 |
| ours | 0 | 0 | TE=0, line at VDD | 2.65 | 76.56 | 122.35 |
| ours | 0 | 0 | TE=1 | 5.61 | 139.26 | 385.78 |
| ours | 0 | 1 | TE=0, line at 0 | 15.62 | 119.31 | 266.16 |
| ours | 0 | 1 | TE=0, line at VDD | 2.65 | 77.26 | 136.44 |
| ours | 0 | 1 | TE=1 | 5.61 | 139.96 | 399.88 |
| ours | 1 | 0 | TE=0, line at 0 | 15.65 | 116.39 | 392.17 |
| ours | 1 | 0 | TE=0, line at VDD | 2.67 | 65.89 | 96.99 |
| ours | 1 | 0 | TE=1 | 5.28 | 122.20 | 220.94 |
| ours | 1 | 1 | TE=0, line at 0 | 15.65 | 116.33 | 391.60 |
| ours | 1 | 1 | TE=0, line at VDD | 2.67 | 65.83 | 96.42 |
| ours | 1 | 1 | TE=1 | 5.28 | 122.14 | 220.37 |

## llsc__buf_2 beside sky130_fd_sc_hd__buf_2

Function `X = A` (the spec's). Ours from its Magic extraction with parasitics (build/pex/llsc__buf_2.spice), the kit cell extracted the same way from a GDS copy of its layout in the kit library.

### Area: llsc__buf_2

| design | cells | width x height (um) | area (um2) | source | run |
|---|---|---|---|---|---|
| ours | llsc__buf_2 | 2.40 x 3.33 | 7.992 | areaid.sc box of build/gds/llsc__buf_2.gds | buf_2-A |
| kit | sky130_fd_sc_hd__buf_2 | 1.84 x 2.72 | 5.005 | kit LEF SIZE | buf_2-A |

Ours is 1.60 times the kit cell's area.

### Delays: llsc__buf_2

Every arc: each input toggled with the other inputs at the first assignment (binary order of the spec's inputs) under which it toggles the output (char/cells.py sensitise), input rising and falling. Input slew 0.2 ns (20%-80%, linear ramp), loads on the output: 0.0100 pF, 0.0400 pF (the middle and the last of the spec's loads_pf). Delays from 50% of the input to 50% of the output, transitions 20%-80% of the output. Values in ps.

| corner | load (pF) | arc | output edge | ours delay | kit delay | ours / kit | ours transition | kit transition | run |
|---|---|---|---|---|---|---|---|---|---|
| tt (tt, 1.8 V, 27 C) | 0.0100 | A rise -> X | rise | 176.5 | 175.5 | 1.01 | 75.8 | 76.2 | buf_2-R1 |
| tt (tt, 1.8 V, 27 C) | 0.0400 | A rise -> X | rise | 297.1 | 296.9 | 1.00 | 245.2 | 247.5 | buf_2-R1 |
| tt (tt, 1.8 V, 27 C) | 0.0100 | A fall -> X | fall | 222.3 | 221.3 | 1.00 | 46.6 | 47.1 | buf_2-R1 |
| tt (tt, 1.8 V, 27 C) | 0.0400 | A fall -> X | fall | 284.8 | 284.6 | 1.00 | 111.4 | 114.2 | buf_2-R1 |
| ss (ss, 1.6 V, -40 C) | 0.0100 | A rise -> X | rise | 278.2 | 277.2 | 1.00 | 129.8 | 130.4 | buf_2-R2 |
| ss (ss, 1.6 V, -40 C) | 0.0400 | A rise -> X | rise | 503.5 | 503.9 | 1.00 | 433.1 | 436.6 | buf_2-R2 |
| ss (ss, 1.6 V, -40 C) | 0.0100 | A fall -> X | fall | 355.5 | 353.7 | 1.01 | 65.0 | 65.4 | buf_2-R2 |
| ss (ss, 1.6 V, -40 C) | 0.0400 | A fall -> X | fall | 437.3 | 436.7 | 1.00 | 143.7 | 146.3 | buf_2-R2 |

### Leakage: llsc__buf_2

Whole cell: VPWR + VPB current times VDD, after a hold of 32 s with the state written, time steps chosen by ngspice (the current at the end of the hold agrees within 1% or 10 fA with the current at half of it; a run where it does not fails). 2 states per design: every input state, the output at the function's level (checked) into 0.0100 pF. Values in pW.

| process, VDD | T (C) | ours mean | ours min | ours max | kit mean | kit min | kit max | kit mean / ours mean | run |
|---|---|---|---|---|---|---|---|---|---|
| tt, 1.8 V | 27 | 4.28 | 3.07 | 5.49 | 4.28 | 3.07 | 5.49 | 1.00 | buf_2-R3 |
| tt, 1.8 V | 125 | 167.73 | 162.32 | 173.14 | 167.24 | 161.87 | 172.60 | 1.00 | buf_2-R4 |
| ff, 1.95 V | 125 | 2578.24 | 1454.03 | 3702.45 | 2577.71 | 1453.44 | 3701.99 | 1.00 | buf_2-R5 |

### Leakage per state: llsc__buf_2

| design | inputs | tt, 1.8 V 27 C (buf_2-R3) | tt, 1.8 V 125 C (buf_2-R4) | ff, 1.95 V 125 C (buf_2-R5) |
|---|---|---|---|---|
| ours | A=0 | 5.49 | 162.32 | 3702.45 |
| ours | A=1 | 3.07 | 173.14 | 1454.03 |
| kit | A=0 | 5.49 | 161.87 | 3701.99 |
| kit | A=1 | 3.07 | 172.60 | 1453.44 |

### Worse than the kit: llsc__buf_2

Summary: area: 1 figure, 1.60 times; delay: 7 figures, 1.00 to 1.01 times; leakage mean: 2 figures, 1.00 to 1.00 times; leakage min: 3 figures, 1.00 to 1.00 times; leakage max: 2 figures, 1.00 to 1.00 times.

| figure | point | ours | kit | ours / kit | unit | run |
|---|---|---|---|---|---|---|
| area | - | 7.992 | 5.005 | 1.60 | um2 | buf_2-A |
| delay | tt, 0.0100 pF, A rise -> X rise | 176.529 | 175.532 | 1.01 | ps | buf_2-R1 |
| delay | tt, 0.0400 pF, A rise -> X rise | 297.058 | 296.861 | 1.00 | ps | buf_2-R1 |
| delay | tt, 0.0100 pF, A fall -> X fall | 222.325 | 221.262 | 1.00 | ps | buf_2-R1 |
| delay | tt, 0.0400 pF, A fall -> X fall | 284.795 | 284.620 | 1.00 | ps | buf_2-R1 |
| delay | ss, 0.0100 pF, A rise -> X rise | 278.208 | 277.152 | 1.00 | ps | buf_2-R2 |
| delay | ss, 0.0100 pF, A fall -> X fall | 355.454 | 353.683 | 1.01 | ps | buf_2-R2 |
| delay | ss, 0.0400 pF, A fall -> X fall | 437.296 | 436.661 | 1.00 | ps | buf_2-R2 |
| leakage min | tt, 1.8 V, 27 C | 3.066 | 3.066 | 1.00 | pW | buf_2-R3 |
| leakage mean | tt, 1.8 V, 125 C | 167.731 | 167.236 | 1.00 | pW | buf_2-R4 |
| leakage min | tt, 1.8 V, 125 C | 162.318 | 161.871 | 1.00 | pW | buf_2-R4 |
| leakage max | tt, 1.8 V, 125 C | 173.144 | 172.602 | 1.00 | pW | buf_2-R4 |
| leakage mean | ff, 1.95 V, 125 C | 2578.240 | 2577.710 | 1.00 | pW | buf_2-R5 |
| leakage min | ff, 1.95 V, 125 C | 1454.025 | 1453.435 | 1.00 | pW | buf_2-R5 |
| leakage max | ff, 1.95 V, 125 C | 3702.455 | 3701.985 | 1.00 | pW | buf_2-R5 |

## llsc__nand2_1 beside sky130_fd_sc_hd__nand2_1

Function `Y = !(A & B)` (the spec's). Ours from its Magic extraction with parasitics (build/pex/llsc__nand2_1.spice), the kit cell extracted the same way from a GDS copy of its layout in the kit library.

### Area: llsc__nand2_1

| design | cells | width x height (um) | area (um2) | source | run |
|---|---|---|---|---|---|
| ours | llsc__nand2_1 | 1.92 x 3.33 | 6.394 | areaid.sc box of build/gds/llsc__nand2_1.gds | nand2_1-A |
| kit | sky130_fd_sc_hd__nand2_1 | 1.38 x 2.72 | 3.754 | kit LEF SIZE | nand2_1-A |

Ours is 1.70 times the kit cell's area.

### Delays: llsc__nand2_1

Every arc: each input toggled with the other inputs at the first assignment (binary order of the spec's inputs) under which it toggles the output (char/cells.py sensitise), input rising and falling. Input slew 0.2 ns (20%-80%, linear ramp), loads on the output: 0.0100 pF, 0.0400 pF (the middle and the last of the spec's loads_pf). Delays from 50% of the input to 50% of the output, transitions 20%-80% of the output. Values in ps.

| corner | load (pF) | arc | output edge | ours delay | kit delay | ours / kit | ours transition | kit transition | run |
|---|---|---|---|---|---|---|---|---|---|
| tt (tt, 1.8 V, 27 C) | 0.0100 | A rise (B=1) -> Y | fall | 210.3 | 146.0 | 1.44 | 172.5 | 113.5 | nand2_1-R1 |
| tt (tt, 1.8 V, 27 C) | 0.0400 | A rise (B=1) -> Y | fall | 522.7 | 317.8 | 1.64 | 587.1 | 324.9 | nand2_1-R1 |
| tt (tt, 1.8 V, 27 C) | 0.0100 | A fall (B=1) -> Y | rise | 269.2 | 196.4 | 1.37 | 204.3 | 143.6 | nand2_1-R1 |
| tt (tt, 1.8 V, 27 C) | 0.0400 | A fall (B=1) -> Y | rise | 648.4 | 432.4 | 1.50 | 715.4 | 473.6 | nand2_1-R1 |
| tt (tt, 1.8 V, 27 C) | 0.0100 | B rise (A=1) -> Y | fall | 204.1 | 140.7 | 1.45 | 171.5 | 106.1 | nand2_1-R1 |
| tt (tt, 1.8 V, 27 C) | 0.0400 | B rise (A=1) -> Y | fall | 516.6 | 313.4 | 1.65 | 587.2 | 324.9 | nand2_1-R1 |
| tt (tt, 1.8 V, 27 C) | 0.0100 | B fall (A=1) -> Y | rise | 280.9 | 206.5 | 1.36 | 214.8 | 150.8 | nand2_1-R1 |
| tt (tt, 1.8 V, 27 C) | 0.0400 | B fall (A=1) -> Y | rise | 659.1 | 441.7 | 1.49 | 726.2 | 482.4 | nand2_1-R1 |
| ss (ss, 1.6 V, -40 C) | 0.0100 | A rise (B=1) -> Y | fall | 269.2 | 185.8 | 1.45 | 213.1 | 125.0 | nand2_1-R2 |
| ss (ss, 1.6 V, -40 C) | 0.0400 | A rise (B=1) -> Y | fall | 677.5 | 404.4 | 1.68 | 743.4 | 403.8 | nand2_1-R2 |
| ss (ss, 1.6 V, -40 C) | 0.0100 | A fall (B=1) -> Y | rise | 455.2 | 315.6 | 1.44 | 389.2 | 247.0 | nand2_1-R2 |
| ss (ss, 1.6 V, -40 C) | 0.0400 | A fall (B=1) -> Y | rise | 1217.5 | 761.2 | 1.60 | 1364.8 | 848.2 | nand2_1-R2 |
| ss (ss, 1.6 V, -40 C) | 0.0100 | B rise (A=1) -> Y | fall | 270.0 | 185.8 | 1.45 | 213.2 | 122.4 | nand2_1-R2 |
| ss (ss, 1.6 V, -40 C) | 0.0400 | B rise (A=1) -> Y | fall | 678.2 | 404.9 | 1.67 | 743.4 | 403.8 | nand2_1-R2 |
| ss (ss, 1.6 V, -40 C) | 0.0100 | B fall (A=1) -> Y | rise | 477.1 | 333.6 | 1.43 | 405.4 | 259.8 | nand2_1-R2 |
| ss (ss, 1.6 V, -40 C) | 0.0400 | B fall (A=1) -> Y | rise | 1238.3 | 778.2 | 1.59 | 1382.0 | 861.5 | nand2_1-R2 |

### Leakage: llsc__nand2_1

Whole cell: VPWR + VPB current times VDD, after a hold of 32 s with the state written, time steps chosen by ngspice (the current at the end of the hold agrees within 1% or 10 fA with the current at half of it; a run where it does not fails). 4 states per design: every input state, the output at the function's level (checked) into 0.0100 pF. Values in pW.

| process, VDD | T (C) | ours mean | ours min | ours max | kit mean | kit min | kit max | kit mean / ours mean | run |
|---|---|---|---|---|---|---|---|---|---|
| tt, 1.8 V | 27 | 0.03 | 0.00 | 0.08 | 1.47 | 0.03 | 5.42 | 55.16 | nand2_1-R3 |
| tt, 1.8 V | 125 | 16.04 | 10.05 | 25.36 | 70.76 | 27.92 | 132.64 | 4.41 | nand2_1-R4 |
| ff, 1.95 V | 125 | 29.28 | 16.45 | 43.57 | 999.27 | 43.55 | 3548.47 | 34.12 | nand2_1-R5 |

### Leakage per state: llsc__nand2_1

| design | inputs | tt, 1.8 V 27 C (nand2_1-R3) | tt, 1.8 V 125 C (nand2_1-R4) | ff, 1.95 V 125 C (nand2_1-R5) |
|---|---|---|---|---|
| ours | A=0 B=0 | 0.00 | 14.04 | 21.62 |
| ours | A=0 B=1 | 0.01 | 14.71 | 35.50 |
| ours | A=1 B=0 | 0.01 | 25.36 | 43.57 |
| ours | A=1 B=1 | 0.08 | 10.05 | 16.45 |
| kit | A=0 B=0 | 0.03 | 27.92 | 43.55 |
| kit | A=0 B=1 | 0.24 | 60.48 | 217.64 |
| kit | A=1 B=0 | 0.19 | 62.00 | 187.45 |
| kit | A=1 B=1 | 5.42 | 132.64 | 3548.47 |

### Worse than the kit: llsc__nand2_1

Summary: area: 1 figure, 1.70 times; delay: 16 figures, 1.36 to 1.68 times; transition: 16 figures, 1.42 to 1.84 times.

| figure | point | ours | kit | ours / kit | unit | run |
|---|---|---|---|---|---|---|
| area | - | 6.394 | 3.754 | 1.70 | um2 | nand2_1-A |
| delay | tt, 0.0100 pF, A rise (B=1) -> Y fall | 210.270 | 146.005 | 1.44 | ps | nand2_1-R1 |
| transition | tt, 0.0100 pF, A rise (B=1) -> Y fall | 172.504 | 113.549 | 1.52 | ps | nand2_1-R1 |
| delay | tt, 0.0400 pF, A rise (B=1) -> Y fall | 522.685 | 317.776 | 1.64 | ps | nand2_1-R1 |
| transition | tt, 0.0400 pF, A rise (B=1) -> Y fall | 587.112 | 324.914 | 1.81 | ps | nand2_1-R1 |
| delay | tt, 0.0100 pF, A fall (B=1) -> Y rise | 269.175 | 196.416 | 1.37 | ps | nand2_1-R1 |
| transition | tt, 0.0100 pF, A fall (B=1) -> Y rise | 204.288 | 143.612 | 1.42 | ps | nand2_1-R1 |
| delay | tt, 0.0400 pF, A fall (B=1) -> Y rise | 648.429 | 432.423 | 1.50 | ps | nand2_1-R1 |
| transition | tt, 0.0400 pF, A fall (B=1) -> Y rise | 715.434 | 473.599 | 1.51 | ps | nand2_1-R1 |
| delay | tt, 0.0100 pF, B rise (A=1) -> Y fall | 204.142 | 140.683 | 1.45 | ps | nand2_1-R1 |
| transition | tt, 0.0100 pF, B rise (A=1) -> Y fall | 171.515 | 106.139 | 1.62 | ps | nand2_1-R1 |
| delay | tt, 0.0400 pF, B rise (A=1) -> Y fall | 516.600 | 313.447 | 1.65 | ps | nand2_1-R1 |
| transition | tt, 0.0400 pF, B rise (A=1) -> Y fall | 587.180 | 324.924 | 1.81 | ps | nand2_1-R1 |
| delay | tt, 0.0100 pF, B fall (A=1) -> Y rise | 280.888 | 206.472 | 1.36 | ps | nand2_1-R1 |
| transition | tt, 0.0100 pF, B fall (A=1) -> Y rise | 214.831 | 150.817 | 1.42 | ps | nand2_1-R1 |
| delay | tt, 0.0400 pF, B fall (A=1) -> Y rise | 659.084 | 441.717 | 1.49 | ps | nand2_1-R1 |
| transition | tt, 0.0400 pF, B fall (A=1) -> Y rise | 726.217 | 482.405 | 1.51 | ps | nand2_1-R1 |
| delay | ss, 0.0100 pF, A rise (B=1) -> Y fall | 269.220 | 185.774 | 1.45 | ps | nand2_1-R2 |
| transition | ss, 0.0100 pF, A rise (B=1) -> Y fall | 213.137 | 125.009 | 1.70 | ps | nand2_1-R2 |
| delay | ss, 0.0400 pF, A rise (B=1) -> Y fall | 677.530 | 404.446 | 1.68 | ps | nand2_1-R2 |
| transition | ss, 0.0400 pF, A rise (B=1) -> Y fall | 743.392 | 403.795 | 1.84 | ps | nand2_1-R2 |
| delay | ss, 0.0100 pF, A fall (B=1) -> Y rise | 455.183 | 315.630 | 1.44 | ps | nand2_1-R2 |
| transition | ss, 0.0100 pF, A fall (B=1) -> Y rise | 389.207 | 246.976 | 1.58 | ps | nand2_1-R2 |
| delay | ss, 0.0400 pF, A fall (B=1) -> Y rise | 1217.485 | 761.226 | 1.60 | ps | nand2_1-R2 |
| transition | ss, 0.0400 pF, A fall (B=1) -> Y rise | 1364.793 | 848.215 | 1.61 | ps | nand2_1-R2 |
| delay | ss, 0.0100 pF, B rise (A=1) -> Y fall | 270.014 | 185.842 | 1.45 | ps | nand2_1-R2 |
| transition | ss, 0.0100 pF, B rise (A=1) -> Y fall | 213.180 | 122.384 | 1.74 | ps | nand2_1-R2 |
| delay | ss, 0.0400 pF, B rise (A=1) -> Y fall | 678.244 | 404.933 | 1.67 | ps | nand2_1-R2 |
| transition | ss, 0.0400 pF, B rise (A=1) -> Y fall | 743.404 | 403.782 | 1.84 | ps | nand2_1-R2 |
| delay | ss, 0.0100 pF, B fall (A=1) -> Y rise | 477.062 | 333.649 | 1.43 | ps | nand2_1-R2 |
| transition | ss, 0.0100 pF, B fall (A=1) -> Y rise | 405.366 | 259.778 | 1.56 | ps | nand2_1-R2 |
| delay | ss, 0.0400 pF, B fall (A=1) -> Y rise | 1238.307 | 778.207 | 1.59 | ps | nand2_1-R2 |
| transition | ss, 0.0400 pF, B fall (A=1) -> Y rise | 1381.983 | 861.520 | 1.60 | ps | nand2_1-R2 |

## llsc__a22oi_1 beside sky130_fd_sc_hd__a22oi_1

Function `Y = !((A1 & A2) | (B1 & B2))` (the spec's). Ours from its Magic extraction with parasitics (build/pex/llsc__a22oi_1.spice), the kit cell extracted the same way from a GDS copy of its layout in the kit library.

### Area: llsc__a22oi_1

| design | cells | width x height (um) | area (um2) | source | run |
|---|---|---|---|---|---|
| ours | llsc__a22oi_1 | 2.88 x 3.33 | 9.590 | areaid.sc box of build/gds/llsc__a22oi_1.gds | a22oi_1-A |
| kit | sky130_fd_sc_hd__a22oi_1 | 2.76 x 2.72 | 7.507 | kit LEF SIZE | a22oi_1-A |

Ours is 1.28 times the kit cell's area.

### Delays: llsc__a22oi_1

Every arc: each input toggled with the other inputs at the first assignment (binary order of the spec's inputs) under which it toggles the output (char/cells.py sensitise), input rising and falling. Input slew 0.2 ns (20%-80%, linear ramp), loads on the output: 0.0100 pF, 0.0400 pF (the middle and the last of the spec's loads_pf). Delays from 50% of the input to 50% of the output, transitions 20%-80% of the output. Values in ps.

| corner | load (pF) | arc | output edge | ours delay | kit delay | ours / kit | ours transition | kit transition | run |
|---|---|---|---|---|---|---|---|---|---|
| tt (tt, 1.8 V, 27 C) | 0.0100 | A1 rise (A2=1 B1=0 B2=0) -> Y | fall | 261.5 | 181.0 | 1.44 | 204.8 | 138.3 | a22oi_1-R1 |
| tt (tt, 1.8 V, 27 C) | 0.0400 | A1 rise (A2=1 B1=0 B2=0) -> Y | fall | 577.2 | 357.2 | 1.62 | 623.3 | 369.1 | a22oi_1-R1 |
| tt (tt, 1.8 V, 27 C) | 0.0100 | A1 fall (A2=1 B1=0 B2=0) -> Y | rise | 428.5 | 337.0 | 1.27 | 353.2 | 301.5 | a22oi_1-R1 |
| tt (tt, 1.8 V, 27 C) | 0.0400 | A1 fall (A2=1 B1=0 B2=0) -> Y | rise | 1052.7 | 781.5 | 1.35 | 1160.9 | 902.1 | a22oi_1-R1 |
| tt (tt, 1.8 V, 27 C) | 0.0100 | A2 rise (A1=1 B1=0 B2=0) -> Y | fall | 255.9 | 177.0 | 1.45 | 205.4 | 135.1 | a22oi_1-R1 |
| tt (tt, 1.8 V, 27 C) | 0.0400 | A2 rise (A1=1 B1=0 B2=0) -> Y | fall | 571.7 | 353.9 | 1.62 | 623.3 | 369.1 | a22oi_1-R1 |
| tt (tt, 1.8 V, 27 C) | 0.0100 | A2 fall (A1=1 B1=0 B2=0) -> Y | rise | 454.8 | 340.0 | 1.34 | 377.9 | 297.9 | a22oi_1-R1 |
| tt (tt, 1.8 V, 27 C) | 0.0400 | A2 fall (A1=1 B1=0 B2=0) -> Y | rise | 1089.6 | 756.4 | 1.44 | 1202.3 | 863.3 | a22oi_1-R1 |
| tt (tt, 1.8 V, 27 C) | 0.0100 | B1 rise (A1=0 A2=0 B2=1) -> Y | fall | 212.8 | 160.1 | 1.33 | 173.7 | 127.4 | a22oi_1-R1 |
| tt (tt, 1.8 V, 27 C) | 0.0400 | B1 rise (A1=0 A2=0 B2=1) -> Y | fall | 525.2 | 334.7 | 1.57 | 588.4 | 352.3 | a22oi_1-R1 |
| tt (tt, 1.8 V, 27 C) | 0.0100 | B1 fall (A1=0 A2=0 B2=1) -> Y | rise | 355.3 | 289.0 | 1.23 | 323.5 | 274.5 | a22oi_1-R1 |
| tt (tt, 1.8 V, 27 C) | 0.0400 | B1 fall (A1=0 A2=0 B2=1) -> Y | rise | 951.5 | 698.1 | 1.36 | 1110.1 | 851.1 | a22oi_1-R1 |
| tt (tt, 1.8 V, 27 C) | 0.0100 | B2 rise (A1=0 A2=0 B1=1) -> Y | fall | 207.5 | 154.9 | 1.34 | 172.9 | 121.6 | a22oi_1-R1 |
| tt (tt, 1.8 V, 27 C) | 0.0400 | B2 rise (A1=0 A2=0 B1=1) -> Y | fall | 519.8 | 330.7 | 1.57 | 588.4 | 352.3 | a22oi_1-R1 |
| tt (tt, 1.8 V, 27 C) | 0.0100 | B2 fall (A1=0 A2=0 B1=1) -> Y | rise | 382.0 | 304.5 | 1.25 | 349.4 | 283.6 | a22oi_1-R1 |
| tt (tt, 1.8 V, 27 C) | 0.0400 | B2 fall (A1=0 A2=0 B1=1) -> Y | rise | 993.0 | 709.1 | 1.40 | 1158.1 | 847.2 | a22oi_1-R1 |
| ss (ss, 1.6 V, -40 C) | 0.0100 | A1 rise (A2=1 B1=0 B2=0) -> Y | fall | 315.2 | 221.2 | 1.43 | 238.9 | 152.6 | a22oi_1-R2 |
| ss (ss, 1.6 V, -40 C) | 0.0400 | A1 rise (A2=1 B1=0 B2=0) -> Y | fall | 727.7 | 446.6 | 1.63 | 768.0 | 446.3 | a22oi_1-R2 |
| ss (ss, 1.6 V, -40 C) | 0.0100 | A1 fall (A2=1 B1=0 B2=0) -> Y | rise | 784.7 | 612.3 | 1.28 | 667.1 | 540.7 | a22oi_1-R2 |
| ss (ss, 1.6 V, -40 C) | 0.0400 | A1 fall (A2=1 B1=0 B2=0) -> Y | rise | 2093.6 | 1499.1 | 1.40 | 2283.0 | 1660.2 | a22oi_1-R2 |
| ss (ss, 1.6 V, -40 C) | 0.0100 | A2 rise (A1=1 B1=0 B2=0) -> Y | fall | 316.8 | 222.8 | 1.42 | 238.9 | 152.5 | a22oi_1-R2 |
| ss (ss, 1.6 V, -40 C) | 0.0400 | A2 rise (A1=1 B1=0 B2=0) -> Y | fall | 729.4 | 448.5 | 1.63 | 768.0 | 446.2 | a22oi_1-R2 |
| ss (ss, 1.6 V, -40 C) | 0.0100 | A2 fall (A1=1 B1=0 B2=0) -> Y | rise | 834.3 | 622.8 | 1.34 | 704.8 | 537.5 | a22oi_1-R2 |
| ss (ss, 1.6 V, -40 C) | 0.0400 | A2 fall (A1=1 B1=0 B2=0) -> Y | rise | 2160.2 | 1463.2 | 1.48 | 2345.5 | 1602.8 | a22oi_1-R2 |
| ss (ss, 1.6 V, -40 C) | 0.0100 | B1 rise (A1=0 A2=0 B2=1) -> Y | fall | 271.9 | 202.2 | 1.34 | 215.7 | 144.3 | a22oi_1-R2 |
| ss (ss, 1.6 V, -40 C) | 0.0400 | B1 rise (A1=0 A2=0 B2=1) -> Y | fall | 680.0 | 425.5 | 1.60 | 745.5 | 434.6 | a22oi_1-R2 |
| ss (ss, 1.6 V, -40 C) | 0.0100 | B1 fall (A1=0 A2=0 B2=1) -> Y | rise | 651.8 | 511.2 | 1.28 | 625.6 | 494.7 | a22oi_1-R2 |
| ss (ss, 1.6 V, -40 C) | 0.0400 | B1 fall (A1=0 A2=0 B2=1) -> Y | rise | 1880.0 | 1307.8 | 1.44 | 2168.5 | 1536.8 | a22oi_1-R2 |
| ss (ss, 1.6 V, -40 C) | 0.0100 | B2 rise (A1=0 A2=0 B1=1) -> Y | fall | 273.7 | 202.6 | 1.35 | 215.8 | 142.8 | a22oi_1-R2 |
| ss (ss, 1.6 V, -40 C) | 0.0400 | B2 rise (A1=0 A2=0 B1=1) -> Y | fall | 681.8 | 426.3 | 1.60 | 745.5 | 434.6 | a22oi_1-R2 |
| ss (ss, 1.6 V, -40 C) | 0.0100 | B2 fall (A1=0 A2=0 B1=1) -> Y | rise | 700.6 | 542.1 | 1.29 | 665.4 | 514.1 | a22oi_1-R2 |
| ss (ss, 1.6 V, -40 C) | 0.0400 | B2 fall (A1=0 A2=0 B1=1) -> Y | rise | 1952.8 | 1334.8 | 1.46 | 2241.1 | 1549.4 | a22oi_1-R2 |

### Leakage: llsc__a22oi_1

Whole cell: VPWR + VPB current times VDD, after a hold of 32 s with the state written, time steps chosen by ngspice (the current at the end of the hold agrees within 1% or 10 fA with the current at half of it; a run where it does not fails). 16 states per design: every input state, the output at the function's level (checked) into 0.0100 pF. Values in pW.

| process, VDD | T (C) | ours mean | ours min | ours max | kit mean | kit min | kit max | kit mean / ours mean | run |
|---|---|---|---|---|---|---|---|---|---|
| tt, 1.8 V | 27 | 0.04 | 0.01 | 0.08 | 1.92 | 0.05 | 5.43 | 47.21 | a22oi_1-R3 |
| tt, 1.8 V | 125 | 28.04 | 9.99 | 63.37 | 120.90 | 53.76 | 169.04 | 4.31 | a22oi_1-R4 |
| ff, 1.95 V | 125 | 48.35 | 15.54 | 74.34 | 1278.45 | 83.91 | 3587.36 | 26.44 | a22oi_1-R5 |

### Leakage per state: llsc__a22oi_1

| design | inputs | tt, 1.8 V 27 C (a22oi_1-R3) | tt, 1.8 V 125 C (a22oi_1-R4) | ff, 1.95 V 125 C (a22oi_1-R5) |
|---|---|---|---|---|
| ours | A1=0 A2=0 B1=0 B2=0 | 0.01 | 16.27 | 30.44 |
| ours | A1=0 A2=0 B1=0 B2=1 | 0.01 | 16.94 | 44.32 |
| ours | A1=0 A2=0 B1=1 B2=0 | 0.02 | 27.59 | 52.39 |
| ours | A1=0 A2=0 B1=1 B2=1 | 0.08 | 10.05 | 16.45 |
| ours | A1=0 A2=1 B1=0 B2=0 | 0.02 | 16.94 | 44.32 |
| ours | A1=0 A2=1 B1=0 B2=1 | 0.02 | 17.61 | 58.20 |
| ours | A1=0 A2=1 B1=1 B2=0 | 0.02 | 28.26 | 66.27 |
| ours | A1=0 A2=1 B1=1 B2=1 | 0.08 | 10.05 | 16.45 |
| ours | A1=1 A2=0 B1=0 B2=0 | 0.02 | 27.59 | 52.39 |
| ours | A1=1 A2=0 B1=0 B2=1 | 0.02 | 28.26 | 66.27 |
| ours | A1=1 A2=0 B1=1 B2=0 | 0.03 | 38.91 | 74.34 |
| ours | A1=1 A2=0 B1=1 B2=1 | 0.08 | 10.05 | 16.45 |
| ours | A1=1 A2=1 B1=0 B2=0 | 0.02 | 63.35 | 73.21 |
| ours | A1=1 A2=1 B1=0 B2=1 | 0.06 | 63.37 | 73.26 |
| ours | A1=1 A2=1 B1=1 B2=0 | 0.06 | 63.37 | 73.26 |
| ours | A1=1 A2=1 B1=1 B2=1 | 0.08 | 9.99 | 15.54 |
| kit | A1=0 A2=0 B1=0 B2=0 | 0.05 | 53.76 | 83.91 |
| kit | A1=0 A2=0 B1=0 B2=1 | 0.26 | 87.15 | 259.27 |
| kit | A1=0 A2=0 B1=1 B2=0 | 0.21 | 87.07 | 227.37 |
| kit | A1=0 A2=0 B1=1 B2=1 | 5.43 | 169.04 | 3587.36 |
| kit | A1=0 A2=1 B1=0 B2=0 | 0.27 | 87.58 | 259.91 |
| kit | A1=0 A2=1 B1=0 B2=1 | 0.48 | 120.97 | 435.27 |
| kit | A1=0 A2=1 B1=1 B2=0 | 0.43 | 120.90 | 403.37 |
| kit | A1=0 A2=1 B1=1 B2=1 | 5.43 | 169.04 | 3586.97 |
| kit | A1=1 A2=0 B1=0 B2=0 | 0.22 | 86.71 | 227.16 |
| kit | A1=1 A2=0 B1=0 B2=1 | 0.43 | 120.11 | 402.52 |
| kit | A1=1 A2=0 B1=1 B2=0 | 0.38 | 120.03 | 370.62 |
| kit | A1=1 A2=0 B1=1 B2=1 | 5.43 | 169.04 | 3587.06 |
| kit | A1=1 A2=1 B1=0 B2=0 | 0.28 | 154.45 | 2301.22 |
| kit | A1=1 A2=1 B1=0 B2=1 | 3.03 | 155.53 | 2241.34 |
| kit | A1=1 A2=1 B1=1 B2=0 | 3.03 | 155.53 | 2241.34 |
| kit | A1=1 A2=1 B1=1 B2=1 | 5.41 | 77.46 | 240.48 |

### Worse than the kit: llsc__a22oi_1

Summary: area: 1 figure, 1.28 times; delay: 32 figures, 1.23 to 1.63 times; transition: 32 figures, 1.17 to 1.72 times.

| figure | point | ours | kit | ours / kit | unit | run |
|---|---|---|---|---|---|---|
| area | - | 9.590 | 7.507 | 1.28 | um2 | a22oi_1-A |
| delay | tt, 0.0100 pF, A1 rise (A2=1 B1=0 B2=0) -> Y fall | 261.464 | 180.990 | 1.44 | ps | a22oi_1-R1 |
| transition | tt, 0.0100 pF, A1 rise (A2=1 B1=0 B2=0) -> Y fall | 204.828 | 138.254 | 1.48 | ps | a22oi_1-R1 |
| delay | tt, 0.0400 pF, A1 rise (A2=1 B1=0 B2=0) -> Y fall | 577.235 | 357.162 | 1.62 | ps | a22oi_1-R1 |
| transition | tt, 0.0400 pF, A1 rise (A2=1 B1=0 B2=0) -> Y fall | 623.336 | 369.121 | 1.69 | ps | a22oi_1-R1 |
| delay | tt, 0.0100 pF, A1 fall (A2=1 B1=0 B2=0) -> Y rise | 428.537 | 336.955 | 1.27 | ps | a22oi_1-R1 |
| transition | tt, 0.0100 pF, A1 fall (A2=1 B1=0 B2=0) -> Y rise | 353.166 | 301.543 | 1.17 | ps | a22oi_1-R1 |
| delay | tt, 0.0400 pF, A1 fall (A2=1 B1=0 B2=0) -> Y rise | 1052.744 | 781.549 | 1.35 | ps | a22oi_1-R1 |
| transition | tt, 0.0400 pF, A1 fall (A2=1 B1=0 B2=0) -> Y rise | 1160.868 | 902.087 | 1.29 | ps | a22oi_1-R1 |
| delay | tt, 0.0100 pF, A2 rise (A1=1 B1=0 B2=0) -> Y fall | 255.874 | 177.010 | 1.45 | ps | a22oi_1-R1 |
| transition | tt, 0.0100 pF, A2 rise (A1=1 B1=0 B2=0) -> Y fall | 205.413 | 135.143 | 1.52 | ps | a22oi_1-R1 |
| delay | tt, 0.0400 pF, A2 rise (A1=1 B1=0 B2=0) -> Y fall | 571.729 | 353.891 | 1.62 | ps | a22oi_1-R1 |
| transition | tt, 0.0400 pF, A2 rise (A1=1 B1=0 B2=0) -> Y fall | 623.288 | 369.144 | 1.69 | ps | a22oi_1-R1 |
| delay | tt, 0.0100 pF, A2 fall (A1=1 B1=0 B2=0) -> Y rise | 454.799 | 340.000 | 1.34 | ps | a22oi_1-R1 |
| transition | tt, 0.0100 pF, A2 fall (A1=1 B1=0 B2=0) -> Y rise | 377.861 | 297.946 | 1.27 | ps | a22oi_1-R1 |
| delay | tt, 0.0400 pF, A2 fall (A1=1 B1=0 B2=0) -> Y rise | 1089.561 | 756.426 | 1.44 | ps | a22oi_1-R1 |
| transition | tt, 0.0400 pF, A2 fall (A1=1 B1=0 B2=0) -> Y rise | 1202.273 | 863.272 | 1.39 | ps | a22oi_1-R1 |
| delay | tt, 0.0100 pF, B1 rise (A1=0 A2=0 B2=1) -> Y fall | 212.844 | 160.140 | 1.33 | ps | a22oi_1-R1 |
| transition | tt, 0.0100 pF, B1 rise (A1=0 A2=0 B2=1) -> Y fall | 173.681 | 127.416 | 1.36 | ps | a22oi_1-R1 |
| delay | tt, 0.0400 pF, B1 rise (A1=0 A2=0 B2=1) -> Y fall | 525.154 | 334.688 | 1.57 | ps | a22oi_1-R1 |
| transition | tt, 0.0400 pF, B1 rise (A1=0 A2=0 B2=1) -> Y fall | 588.414 | 352.301 | 1.67 | ps | a22oi_1-R1 |
| delay | tt, 0.0100 pF, B1 fall (A1=0 A2=0 B2=1) -> Y rise | 355.331 | 288.980 | 1.23 | ps | a22oi_1-R1 |
| transition | tt, 0.0100 pF, B1 fall (A1=0 A2=0 B2=1) -> Y rise | 323.460 | 274.542 | 1.18 | ps | a22oi_1-R1 |
| delay | tt, 0.0400 pF, B1 fall (A1=0 A2=0 B2=1) -> Y rise | 951.526 | 698.082 | 1.36 | ps | a22oi_1-R1 |
| transition | tt, 0.0400 pF, B1 fall (A1=0 A2=0 B2=1) -> Y rise | 1110.149 | 851.089 | 1.30 | ps | a22oi_1-R1 |
| delay | tt, 0.0100 pF, B2 rise (A1=0 A2=0 B1=1) -> Y fall | 207.457 | 154.899 | 1.34 | ps | a22oi_1-R1 |
| transition | tt, 0.0100 pF, B2 rise (A1=0 A2=0 B1=1) -> Y fall | 172.936 | 121.616 | 1.42 | ps | a22oi_1-R1 |
| delay | tt, 0.0400 pF, B2 rise (A1=0 A2=0 B1=1) -> Y fall | 519.835 | 330.727 | 1.57 | ps | a22oi_1-R1 |
| transition | tt, 0.0400 pF, B2 rise (A1=0 A2=0 B1=1) -> Y fall | 588.434 | 352.340 | 1.67 | ps | a22oi_1-R1 |
| delay | tt, 0.0100 pF, B2 fall (A1=0 A2=0 B1=1) -> Y rise | 381.975 | 304.534 | 1.25 | ps | a22oi_1-R1 |
| transition | tt, 0.0100 pF, B2 fall (A1=0 A2=0 B1=1) -> Y rise | 349.353 | 283.619 | 1.23 | ps | a22oi_1-R1 |
| delay | tt, 0.0400 pF, B2 fall (A1=0 A2=0 B1=1) -> Y rise | 993.031 | 709.122 | 1.40 | ps | a22oi_1-R1 |
| transition | tt, 0.0400 pF, B2 fall (A1=0 A2=0 B1=1) -> Y rise | 1158.149 | 847.191 | 1.37 | ps | a22oi_1-R1 |
| delay | ss, 0.0100 pF, A1 rise (A2=1 B1=0 B2=0) -> Y fall | 315.206 | 221.194 | 1.43 | ps | a22oi_1-R2 |
| transition | ss, 0.0100 pF, A1 rise (A2=1 B1=0 B2=0) -> Y fall | 238.946 | 152.592 | 1.57 | ps | a22oi_1-R2 |
| delay | ss, 0.0400 pF, A1 rise (A2=1 B1=0 B2=0) -> Y fall | 727.718 | 446.642 | 1.63 | ps | a22oi_1-R2 |
| transition | ss, 0.0400 pF, A1 rise (A2=1 B1=0 B2=0) -> Y fall | 767.961 | 446.271 | 1.72 | ps | a22oi_1-R2 |
| delay | ss, 0.0100 pF, A1 fall (A2=1 B1=0 B2=0) -> Y rise | 784.718 | 612.295 | 1.28 | ps | a22oi_1-R2 |
| transition | ss, 0.0100 pF, A1 fall (A2=1 B1=0 B2=0) -> Y rise | 667.144 | 540.671 | 1.23 | ps | a22oi_1-R2 |
| delay | ss, 0.0400 pF, A1 fall (A2=1 B1=0 B2=0) -> Y rise | 2093.589 | 1499.114 | 1.40 | ps | a22oi_1-R2 |
| transition | ss, 0.0400 pF, A1 fall (A2=1 B1=0 B2=0) -> Y rise | 2283.030 | 1660.234 | 1.38 | ps | a22oi_1-R2 |
| delay | ss, 0.0100 pF, A2 rise (A1=1 B1=0 B2=0) -> Y fall | 316.815 | 222.847 | 1.42 | ps | a22oi_1-R2 |
| transition | ss, 0.0100 pF, A2 rise (A1=1 B1=0 B2=0) -> Y fall | 238.947 | 152.518 | 1.57 | ps | a22oi_1-R2 |
| delay | ss, 0.0400 pF, A2 rise (A1=1 B1=0 B2=0) -> Y fall | 729.366 | 448.550 | 1.63 | ps | a22oi_1-R2 |
| transition | ss, 0.0400 pF, A2 rise (A1=1 B1=0 B2=0) -> Y fall | 767.965 | 446.243 | 1.72 | ps | a22oi_1-R2 |
| delay | ss, 0.0100 pF, A2 fall (A1=1 B1=0 B2=0) -> Y rise | 834.336 | 622.796 | 1.34 | ps | a22oi_1-R2 |
| transition | ss, 0.0100 pF, A2 fall (A1=1 B1=0 B2=0) -> Y rise | 704.844 | 537.536 | 1.31 | ps | a22oi_1-R2 |
| delay | ss, 0.0400 pF, A2 fall (A1=1 B1=0 B2=0) -> Y rise | 2160.225 | 1463.187 | 1.48 | ps | a22oi_1-R2 |
| transition | ss, 0.0400 pF, A2 fall (A1=1 B1=0 B2=0) -> Y rise | 2345.502 | 1602.797 | 1.46 | ps | a22oi_1-R2 |
| delay | ss, 0.0100 pF, B1 rise (A1=0 A2=0 B2=1) -> Y fall | 271.947 | 202.222 | 1.34 | ps | a22oi_1-R2 |
| transition | ss, 0.0100 pF, B1 rise (A1=0 A2=0 B2=1) -> Y fall | 215.683 | 144.293 | 1.49 | ps | a22oi_1-R2 |
| delay | ss, 0.0400 pF, B1 rise (A1=0 A2=0 B2=1) -> Y fall | 680.038 | 425.474 | 1.60 | ps | a22oi_1-R2 |
| transition | ss, 0.0400 pF, B1 rise (A1=0 A2=0 B2=1) -> Y fall | 745.452 | 434.596 | 1.72 | ps | a22oi_1-R2 |
| delay | ss, 0.0100 pF, B1 fall (A1=0 A2=0 B2=1) -> Y rise | 651.833 | 511.205 | 1.28 | ps | a22oi_1-R2 |
| transition | ss, 0.0100 pF, B1 fall (A1=0 A2=0 B2=1) -> Y rise | 625.650 | 494.656 | 1.26 | ps | a22oi_1-R2 |
| delay | ss, 0.0400 pF, B1 fall (A1=0 A2=0 B2=1) -> Y rise | 1880.041 | 1307.830 | 1.44 | ps | a22oi_1-R2 |
| transition | ss, 0.0400 pF, B1 fall (A1=0 A2=0 B2=1) -> Y rise | 2168.483 | 1536.786 | 1.41 | ps | a22oi_1-R2 |
| delay | ss, 0.0100 pF, B2 rise (A1=0 A2=0 B1=1) -> Y fall | 273.737 | 202.623 | 1.35 | ps | a22oi_1-R2 |
| transition | ss, 0.0100 pF, B2 rise (A1=0 A2=0 B1=1) -> Y fall | 215.787 | 142.786 | 1.51 | ps | a22oi_1-R2 |
| delay | ss, 0.0400 pF, B2 rise (A1=0 A2=0 B1=1) -> Y fall | 681.752 | 426.255 | 1.60 | ps | a22oi_1-R2 |
| transition | ss, 0.0400 pF, B2 rise (A1=0 A2=0 B1=1) -> Y fall | 745.487 | 434.603 | 1.72 | ps | a22oi_1-R2 |
| delay | ss, 0.0100 pF, B2 fall (A1=0 A2=0 B1=1) -> Y rise | 700.627 | 542.124 | 1.29 | ps | a22oi_1-R2 |
| transition | ss, 0.0100 pF, B2 fall (A1=0 A2=0 B1=1) -> Y rise | 665.410 | 514.139 | 1.29 | ps | a22oi_1-R2 |
| delay | ss, 0.0400 pF, B2 fall (A1=0 A2=0 B1=1) -> Y rise | 1952.830 | 1334.825 | 1.46 | ps | a22oi_1-R2 |
| transition | ss, 0.0400 pF, B2 fall (A1=0 A2=0 B1=1) -> Y rise | 2241.119 | 1549.415 | 1.45 | ps | a22oi_1-R2 |

## llsc__o21ai_1 beside sky130_fd_sc_hd__o21ai_1

Function `Y = !((A1 | A2) & B1)` (the spec's). Ours from its Magic extraction with parasitics (build/pex/llsc__o21ai_1.spice), the kit cell extracted the same way from a GDS copy of its layout in the kit library.

### Area: llsc__o21ai_1

| design | cells | width x height (um) | area (um2) | source | run |
|---|---|---|---|---|---|
| ours | llsc__o21ai_1 | 2.40 x 3.33 | 7.992 | areaid.sc box of build/gds/llsc__o21ai_1.gds | o21ai_1-A |
| kit | sky130_fd_sc_hd__o21ai_1 | 1.84 x 2.72 | 5.005 | kit LEF SIZE | o21ai_1-A |

Ours is 1.60 times the kit cell's area.

### Delays: llsc__o21ai_1

Every arc: each input toggled with the other inputs at the first assignment (binary order of the spec's inputs) under which it toggles the output (char/cells.py sensitise), input rising and falling. Input slew 0.2 ns (20%-80%, linear ramp), loads on the output: 0.0100 pF, 0.0400 pF (the middle and the last of the spec's loads_pf). Delays from 50% of the input to 50% of the output, transitions 20%-80% of the output. Values in ps.

| corner | load (pF) | arc | output edge | ours delay | kit delay | ours / kit | ours transition | kit transition | run |
|---|---|---|---|---|---|---|---|---|---|
| tt (tt, 1.8 V, 27 C) | 0.0100 | A1 rise (A2=0 B1=1) -> Y | fall | 225.7 | 159.5 | 1.41 | 190.2 | 120.3 | o21ai_1-R1 |
| tt (tt, 1.8 V, 27 C) | 0.0400 | A1 rise (A2=0 B1=1) -> Y | fall | 554.8 | 349.6 | 1.59 | 631.1 | 371.9 | o21ai_1-R1 |
| tt (tt, 1.8 V, 27 C) | 0.0100 | A1 fall (A2=0 B1=1) -> Y | rise | 499.8 | 328.5 | 1.52 | 493.0 | 292.7 | o21ai_1-R1 |
| tt (tt, 1.8 V, 27 C) | 0.0400 | A1 fall (A2=0 B1=1) -> Y | rise | 1314.7 | 799.9 | 1.64 | 1558.5 | 941.0 | o21ai_1-R1 |
| tt (tt, 1.8 V, 27 C) | 0.0100 | A2 rise (A1=0 B1=1) -> Y | fall | 239.8 | 147.7 | 1.62 | 194.7 | 106.1 | o21ai_1-R1 |
| tt (tt, 1.8 V, 27 C) | 0.0400 | A2 rise (A1=0 B1=1) -> Y | fall | 553.2 | 323.8 | 1.71 | 612.5 | 333.5 | o21ai_1-R1 |
| tt (tt, 1.8 V, 27 C) | 0.0100 | A2 fall (A1=0 B1=1) -> Y | rise | 534.2 | 318.1 | 1.68 | 493.0 | 292.7 | o21ai_1-R1 |
| tt (tt, 1.8 V, 27 C) | 0.0400 | A2 fall (A1=0 B1=1) -> Y | rise | 1348.4 | 790.4 | 1.71 | 1558.7 | 941.0 | o21ai_1-R1 |
| tt (tt, 1.8 V, 27 C) | 0.0100 | B1 rise (A1=0 A2=1) -> Y | fall | 240.4 | 144.8 | 1.66 | 194.4 | 115.2 | o21ai_1-R1 |
| tt (tt, 1.8 V, 27 C) | 0.0400 | B1 rise (A1=0 A2=1) -> Y | fall | 554.9 | 319.8 | 1.73 | 612.5 | 333.4 | o21ai_1-R1 |
| tt (tt, 1.8 V, 27 C) | 0.0100 | B1 fall (A1=0 A2=1) -> Y | rise | 287.9 | 234.9 | 1.23 | 255.1 | 192.8 | o21ai_1-R1 |
| tt (tt, 1.8 V, 27 C) | 0.0400 | B1 fall (A1=0 A2=1) -> Y | rise | 690.7 | 569.7 | 1.21 | 799.6 | 667.9 | o21ai_1-R1 |
| ss (ss, 1.6 V, -40 C) | 0.0100 | A1 rise (A2=0 B1=1) -> Y | fall | 296.8 | 205.4 | 1.44 | 237.8 | 137.0 | o21ai_1-R2 |
| ss (ss, 1.6 V, -40 C) | 0.0400 | A1 rise (A2=0 B1=1) -> Y | fall | 725.7 | 447.3 | 1.62 | 795.7 | 452.2 | o21ai_1-R2 |
| ss (ss, 1.6 V, -40 C) | 0.0100 | A1 fall (A2=0 B1=1) -> Y | rise | 959.8 | 617.2 | 1.56 | 951.7 | 550.2 | o21ai_1-R2 |
| ss (ss, 1.6 V, -40 C) | 0.0400 | A1 fall (A2=0 B1=1) -> Y | rise | 2657.2 | 1587.7 | 1.67 | 3067.4 | 1802.3 | o21ai_1-R2 |
| ss (ss, 1.6 V, -40 C) | 0.0100 | A2 rise (A1=0 B1=1) -> Y | fall | 306.8 | 193.5 | 1.59 | 236.5 | 122.7 | o21ai_1-R2 |
| ss (ss, 1.6 V, -40 C) | 0.0400 | A2 rise (A1=0 B1=1) -> Y | fall | 717.0 | 417.0 | 1.72 | 766.5 | 412.3 | o21ai_1-R2 |
| ss (ss, 1.6 V, -40 C) | 0.0100 | A2 fall (A1=0 B1=1) -> Y | rise | 1015.4 | 593.7 | 1.71 | 951.7 | 550.3 | o21ai_1-R2 |
| ss (ss, 1.6 V, -40 C) | 0.0400 | A2 fall (A1=0 B1=1) -> Y | rise | 2712.1 | 1566.2 | 1.73 | 3067.6 | 1802.0 | o21ai_1-R2 |
| ss (ss, 1.6 V, -40 C) | 0.0100 | B1 rise (A1=0 A2=1) -> Y | fall | 299.5 | 184.2 | 1.63 | 236.4 | 126.3 | o21ai_1-R2 |
| ss (ss, 1.6 V, -40 C) | 0.0400 | B1 rise (A1=0 A2=1) -> Y | fall | 710.2 | 407.0 | 1.75 | 766.6 | 412.4 | o21ai_1-R2 |
| ss (ss, 1.6 V, -40 C) | 0.0100 | B1 fall (A1=0 A2=1) -> Y | rise | 488.9 | 405.0 | 1.21 | 441.2 | 363.9 | o21ai_1-R2 |
| ss (ss, 1.6 V, -40 C) | 0.0400 | B1 fall (A1=0 A2=1) -> Y | rise | 1288.6 | 1074.9 | 1.20 | 1469.7 | 1268.2 | o21ai_1-R2 |

### Leakage: llsc__o21ai_1

Whole cell: VPWR + VPB current times VDD, after a hold of 32 s with the state written, time steps chosen by ngspice (the current at the end of the hold agrees within 1% or 10 fA with the current at half of it; a run where it does not fails). 8 states per design: every input state, the output at the function's level (checked) into 0.0100 pF. Values in pW.

| process, VDD | T (C) | ours mean | ours min | ours max | kit mean | kit min | kit max | kit mean / ours mean | run |
|---|---|---|---|---|---|---|---|---|---|
| tt, 1.8 V | 27 | 0.04 | 0.01 | 0.09 | 1.82 | 0.04 | 5.32 | 50.67 | o21ai_1-R3 |
| tt, 1.8 V | 125 | 32.11 | 15.80 | 55.72 | 85.45 | 36.12 | 136.75 | 2.66 | o21ai_1-R4 |
| ff, 1.95 V | 125 | 49.27 | 27.33 | 78.20 | 966.65 | 66.25 | 2992.63 | 19.62 | o21ai_1-R5 |

### Leakage per state: llsc__o21ai_1

| design | inputs | tt, 1.8 V 27 C (o21ai_1-R3) | tt, 1.8 V 125 C (o21ai_1-R4) | ff, 1.95 V 125 C (o21ai_1-R5) |
|---|---|---|---|---|
| ours | A1=0 A2=0 B1=0 | 0.01 | 15.80 | 27.33 |
| ours | A1=0 A2=0 B1=1 | 0.02 | 42.96 | 78.20 |
| ours | A1=0 A2=1 B1=0 | 0.01 | 16.15 | 37.06 |
| ours | A1=0 A2=1 B1=1 | 0.05 | 55.72 | 65.46 |
| ours | A1=1 A2=0 B1=0 | 0.01 | 16.15 | 37.06 |
| ours | A1=1 A2=0 B1=1 | 0.09 | 47.04 | 56.52 |
| ours | A1=1 A2=1 B1=0 | 0.01 | 16.15 | 37.06 |
| ours | A1=1 A2=1 B1=1 | 0.09 | 46.95 | 55.51 |
| kit | A1=0 A2=0 B1=0 | 0.04 | 36.12 | 66.25 |
| kit | A1=0 A2=0 B1=1 | 0.37 | 111.50 | 356.34 |
| kit | A1=0 A2=1 B1=0 | 0.24 | 60.49 | 217.64 |
| kit | A1=0 A2=1 B1=1 | 5.32 | 136.75 | 2992.63 |
| kit | A1=1 A2=0 B1=0 | 0.24 | 60.49 | 217.64 |
| kit | A1=1 A2=0 B1=1 | 2.75 | 127.74 | 2347.62 |
| kit | A1=1 A2=1 B1=0 | 0.25 | 60.49 | 217.64 |
| kit | A1=1 A2=1 B1=1 | 5.31 | 90.01 | 1317.49 |

### Worse than the kit: llsc__o21ai_1

Summary: area: 1 figure, 1.60 times; delay: 24 figures, 1.20 to 1.75 times; transition: 24 figures, 1.16 to 1.93 times.

| figure | point | ours | kit | ours / kit | unit | run |
|---|---|---|---|---|---|---|
| area | - | 7.992 | 5.005 | 1.60 | um2 | o21ai_1-A |
| delay | tt, 0.0100 pF, A1 rise (A2=0 B1=1) -> Y fall | 225.677 | 159.490 | 1.41 | ps | o21ai_1-R1 |
| transition | tt, 0.0100 pF, A1 rise (A2=0 B1=1) -> Y fall | 190.154 | 120.263 | 1.58 | ps | o21ai_1-R1 |
| delay | tt, 0.0400 pF, A1 rise (A2=0 B1=1) -> Y fall | 554.809 | 349.580 | 1.59 | ps | o21ai_1-R1 |
| transition | tt, 0.0400 pF, A1 rise (A2=0 B1=1) -> Y fall | 631.097 | 371.916 | 1.70 | ps | o21ai_1-R1 |
| delay | tt, 0.0100 pF, A1 fall (A2=0 B1=1) -> Y rise | 499.820 | 328.529 | 1.52 | ps | o21ai_1-R1 |
| transition | tt, 0.0100 pF, A1 fall (A2=0 B1=1) -> Y rise | 493.004 | 292.673 | 1.68 | ps | o21ai_1-R1 |
| delay | tt, 0.0400 pF, A1 fall (A2=0 B1=1) -> Y rise | 1314.743 | 799.871 | 1.64 | ps | o21ai_1-R1 |
| transition | tt, 0.0400 pF, A1 fall (A2=0 B1=1) -> Y rise | 1558.549 | 941.005 | 1.66 | ps | o21ai_1-R1 |
| delay | tt, 0.0100 pF, A2 rise (A1=0 B1=1) -> Y fall | 239.753 | 147.661 | 1.62 | ps | o21ai_1-R1 |
| transition | tt, 0.0100 pF, A2 rise (A1=0 B1=1) -> Y fall | 194.723 | 106.087 | 1.84 | ps | o21ai_1-R1 |
| delay | tt, 0.0400 pF, A2 rise (A1=0 B1=1) -> Y fall | 553.235 | 323.797 | 1.71 | ps | o21ai_1-R1 |
| transition | tt, 0.0400 pF, A2 rise (A1=0 B1=1) -> Y fall | 612.540 | 333.475 | 1.84 | ps | o21ai_1-R1 |
| delay | tt, 0.0100 pF, A2 fall (A1=0 B1=1) -> Y rise | 534.197 | 318.063 | 1.68 | ps | o21ai_1-R1 |
| transition | tt, 0.0100 pF, A2 fall (A1=0 B1=1) -> Y rise | 493.039 | 292.664 | 1.68 | ps | o21ai_1-R1 |
| delay | tt, 0.0400 pF, A2 fall (A1=0 B1=1) -> Y rise | 1348.350 | 790.420 | 1.71 | ps | o21ai_1-R1 |
| transition | tt, 0.0400 pF, A2 fall (A1=0 B1=1) -> Y rise | 1558.727 | 941.026 | 1.66 | ps | o21ai_1-R1 |
| delay | tt, 0.0100 pF, B1 rise (A1=0 A2=1) -> Y fall | 240.433 | 144.819 | 1.66 | ps | o21ai_1-R1 |
| transition | tt, 0.0100 pF, B1 rise (A1=0 A2=1) -> Y fall | 194.396 | 115.225 | 1.69 | ps | o21ai_1-R1 |
| delay | tt, 0.0400 pF, B1 rise (A1=0 A2=1) -> Y fall | 554.857 | 319.803 | 1.73 | ps | o21ai_1-R1 |
| transition | tt, 0.0400 pF, B1 rise (A1=0 A2=1) -> Y fall | 612.535 | 333.403 | 1.84 | ps | o21ai_1-R1 |
| delay | tt, 0.0100 pF, B1 fall (A1=0 A2=1) -> Y rise | 287.892 | 234.859 | 1.23 | ps | o21ai_1-R1 |
| transition | tt, 0.0100 pF, B1 fall (A1=0 A2=1) -> Y rise | 255.129 | 192.781 | 1.32 | ps | o21ai_1-R1 |
| delay | tt, 0.0400 pF, B1 fall (A1=0 A2=1) -> Y rise | 690.704 | 569.711 | 1.21 | ps | o21ai_1-R1 |
| transition | tt, 0.0400 pF, B1 fall (A1=0 A2=1) -> Y rise | 799.642 | 667.909 | 1.20 | ps | o21ai_1-R1 |
| delay | ss, 0.0100 pF, A1 rise (A2=0 B1=1) -> Y fall | 296.800 | 205.424 | 1.44 | ps | o21ai_1-R2 |
| transition | ss, 0.0100 pF, A1 rise (A2=0 B1=1) -> Y fall | 237.826 | 136.969 | 1.74 | ps | o21ai_1-R2 |
| delay | ss, 0.0400 pF, A1 rise (A2=0 B1=1) -> Y fall | 725.679 | 447.343 | 1.62 | ps | o21ai_1-R2 |
| transition | ss, 0.0400 pF, A1 rise (A2=0 B1=1) -> Y fall | 795.716 | 452.222 | 1.76 | ps | o21ai_1-R2 |
| delay | ss, 0.0100 pF, A1 fall (A2=0 B1=1) -> Y rise | 959.770 | 617.164 | 1.56 | ps | o21ai_1-R2 |
| transition | ss, 0.0100 pF, A1 fall (A2=0 B1=1) -> Y rise | 951.665 | 550.225 | 1.73 | ps | o21ai_1-R2 |
| delay | ss, 0.0400 pF, A1 fall (A2=0 B1=1) -> Y rise | 2657.179 | 1587.739 | 1.67 | ps | o21ai_1-R2 |
| transition | ss, 0.0400 pF, A1 fall (A2=0 B1=1) -> Y rise | 3067.417 | 1802.329 | 1.70 | ps | o21ai_1-R2 |
| delay | ss, 0.0100 pF, A2 rise (A1=0 B1=1) -> Y fall | 306.816 | 193.521 | 1.59 | ps | o21ai_1-R2 |
| transition | ss, 0.0100 pF, A2 rise (A1=0 B1=1) -> Y fall | 236.475 | 122.734 | 1.93 | ps | o21ai_1-R2 |
| delay | ss, 0.0400 pF, A2 rise (A1=0 B1=1) -> Y fall | 716.956 | 416.973 | 1.72 | ps | o21ai_1-R2 |
| transition | ss, 0.0400 pF, A2 rise (A1=0 B1=1) -> Y fall | 766.529 | 412.314 | 1.86 | ps | o21ai_1-R2 |
| delay | ss, 0.0100 pF, A2 fall (A1=0 B1=1) -> Y rise | 1015.388 | 593.669 | 1.71 | ps | o21ai_1-R2 |
| transition | ss, 0.0100 pF, A2 fall (A1=0 B1=1) -> Y rise | 951.672 | 550.283 | 1.73 | ps | o21ai_1-R2 |
| delay | ss, 0.0400 pF, A2 fall (A1=0 B1=1) -> Y rise | 2712.136 | 1566.207 | 1.73 | ps | o21ai_1-R2 |
| transition | ss, 0.0400 pF, A2 fall (A1=0 B1=1) -> Y rise | 3067.561 | 1802.018 | 1.70 | ps | o21ai_1-R2 |
| delay | ss, 0.0100 pF, B1 rise (A1=0 A2=1) -> Y fall | 299.483 | 184.187 | 1.63 | ps | o21ai_1-R2 |
| transition | ss, 0.0100 pF, B1 rise (A1=0 A2=1) -> Y fall | 236.358 | 126.264 | 1.87 | ps | o21ai_1-R2 |
| delay | ss, 0.0400 pF, B1 rise (A1=0 A2=1) -> Y fall | 710.226 | 406.952 | 1.75 | ps | o21ai_1-R2 |
| transition | ss, 0.0400 pF, B1 rise (A1=0 A2=1) -> Y fall | 766.625 | 412.365 | 1.86 | ps | o21ai_1-R2 |
| delay | ss, 0.0100 pF, B1 fall (A1=0 A2=1) -> Y rise | 488.866 | 404.970 | 1.21 | ps | o21ai_1-R2 |
| transition | ss, 0.0100 pF, B1 fall (A1=0 A2=1) -> Y rise | 441.236 | 363.876 | 1.21 | ps | o21ai_1-R2 |
| delay | ss, 0.0400 pF, B1 fall (A1=0 A2=1) -> Y rise | 1288.592 | 1074.919 | 1.20 | ps | o21ai_1-R2 |
| transition | ss, 0.0400 pF, B1 fall (A1=0 A2=1) -> Y rise | 1469.652 | 1268.163 | 1.16 | ps | o21ai_1-R2 |

## llsc__inv_1 beside sky130_fd_sc_hd__inv_1

Function `Y = !A` (the spec's). Ours from its Magic extraction with parasitics (build/pex/llsc__inv_1.spice), the kit cell extracted the same way from a GDS copy of its layout in the kit library.

### Area: llsc__inv_1

| design | cells | width x height (um) | area (um2) | source | run |
|---|---|---|---|---|---|
| ours | llsc__inv_1 | 1.44 x 3.33 | 4.795 | areaid.sc box of build/gds/llsc__inv_1.gds | inv_1-A |
| kit | sky130_fd_sc_hd__inv_1 | 1.38 x 2.72 | 3.754 | kit LEF SIZE | inv_1-A |

Ours is 1.28 times the kit cell's area.

### Delays: llsc__inv_1

Every arc: each input toggled with the other inputs at the first assignment (binary order of the spec's inputs) under which it toggles the output (char/cells.py sensitise), input rising and falling. Input slew 0.2 ns (20%-80%, linear ramp), loads on the output: 0.0100 pF, 0.0400 pF (the middle and the last of the spec's loads_pf). Delays from 50% of the input to 50% of the output, transitions 20%-80% of the output. Values in ps.

| corner | load (pF) | arc | output edge | ours delay | kit delay | ours / kit | ours transition | kit transition | run |
|---|---|---|---|---|---|---|---|---|---|
| tt (tt, 1.8 V, 27 C) | 0.0100 | A rise -> Y | fall | 157.2 | 112.2 | 1.40 | 108.5 | 83.8 | inv_1-R1 |
| tt (tt, 1.8 V, 27 C) | 0.0400 | A rise -> Y | fall | 342.2 | 225.0 | 1.52 | 338.3 | 195.7 | inv_1-R1 |
| tt (tt, 1.8 V, 27 C) | 0.0100 | A fall -> Y | rise | 261.7 | 191.3 | 1.37 | 196.7 | 138.5 | inv_1-R1 |
| tt (tt, 1.8 V, 27 C) | 0.0400 | A fall -> Y | rise | 640.1 | 426.9 | 1.50 | 706.8 | 467.4 | inv_1-R1 |
| ss (ss, 1.6 V, -40 C) | 0.0100 | A rise -> Y | fall | 195.5 | 147.7 | 1.32 | 122.2 | 83.3 | inv_1-R2 |
| ss (ss, 1.6 V, -40 C) | 0.0400 | A rise -> Y | fall | 430.5 | 278.5 | 1.55 | 424.0 | 235.7 | inv_1-R2 |
| ss (ss, 1.6 V, -40 C) | 0.0100 | A fall -> Y | rise | 440.3 | 305.8 | 1.44 | 374.8 | 235.8 | inv_1-R2 |
| ss (ss, 1.6 V, -40 C) | 0.0400 | A fall -> Y | rise | 1201.7 | 751.1 | 1.60 | 1350.6 | 837.8 | inv_1-R2 |

### Leakage: llsc__inv_1

Whole cell: VPWR + VPB current times VDD, after a hold of 32 s with the state written, time steps chosen by ngspice (the current at the end of the hold agrees within 1% or 10 fA with the current at half of it; a run where it does not fails). 2 states per design: every input state, the output at the function's level (checked) into 0.0100 pF. Values in pW.

| process, VDD | T (C) | ours mean | ours min | ours max | kit mean | kit min | kit max | kit mean / ours mean | run |
|---|---|---|---|---|---|---|---|---|---|
| tt, 1.8 V | 27 | 0.03 | 0.01 | 0.04 | 1.48 | 0.24 | 2.71 | 55.58 | inv_1-R3 |
| tt, 1.8 V | 125 | 19.53 | 15.83 | 23.22 | 72.50 | 60.49 | 84.52 | 3.71 | inv_1-R4 |
| ff, 1.95 V | 125 | 32.33 | 27.94 | 36.71 | 1005.80 | 217.64 | 1793.96 | 31.11 | inv_1-R5 |

### Leakage per state: llsc__inv_1

| design | inputs | tt, 1.8 V 27 C (inv_1-R3) | tt, 1.8 V 125 C (inv_1-R4) | ff, 1.95 V 125 C (inv_1-R5) |
|---|---|---|---|---|
| ours | A=0 | 0.01 | 15.83 | 36.71 |
| ours | A=1 | 0.04 | 23.22 | 27.94 |
| kit | A=0 | 0.24 | 60.49 | 217.64 |
| kit | A=1 | 2.71 | 84.52 | 1793.96 |

### Worse than the kit: llsc__inv_1

Summary: area: 1 figure, 1.28 times; delay: 8 figures, 1.32 to 1.60 times; transition: 8 figures, 1.30 to 1.80 times.

| figure | point | ours | kit | ours / kit | unit | run |
|---|---|---|---|---|---|---|
| area | - | 4.795 | 3.754 | 1.28 | um2 | inv_1-A |
| delay | tt, 0.0100 pF, A rise -> Y fall | 157.162 | 112.229 | 1.40 | ps | inv_1-R1 |
| transition | tt, 0.0100 pF, A rise -> Y fall | 108.512 | 83.787 | 1.30 | ps | inv_1-R1 |
| delay | tt, 0.0400 pF, A rise -> Y fall | 342.164 | 224.969 | 1.52 | ps | inv_1-R1 |
| transition | tt, 0.0400 pF, A rise -> Y fall | 338.272 | 195.693 | 1.73 | ps | inv_1-R1 |
| delay | tt, 0.0100 pF, A fall -> Y rise | 261.701 | 191.315 | 1.37 | ps | inv_1-R1 |
| transition | tt, 0.0100 pF, A fall -> Y rise | 196.661 | 138.482 | 1.42 | ps | inv_1-R1 |
| delay | tt, 0.0400 pF, A fall -> Y rise | 640.112 | 426.865 | 1.50 | ps | inv_1-R1 |
| transition | tt, 0.0400 pF, A fall -> Y rise | 706.802 | 467.431 | 1.51 | ps | inv_1-R1 |
| delay | ss, 0.0100 pF, A rise -> Y fall | 195.454 | 147.740 | 1.32 | ps | inv_1-R2 |
| transition | ss, 0.0100 pF, A rise -> Y fall | 122.182 | 83.271 | 1.47 | ps | inv_1-R2 |
| delay | ss, 0.0400 pF, A rise -> Y fall | 430.460 | 278.545 | 1.55 | ps | inv_1-R2 |
| transition | ss, 0.0400 pF, A rise -> Y fall | 423.997 | 235.656 | 1.80 | ps | inv_1-R2 |
| delay | ss, 0.0100 pF, A fall -> Y rise | 440.285 | 305.822 | 1.44 | ps | inv_1-R2 |
| transition | ss, 0.0100 pF, A fall -> Y rise | 374.800 | 235.848 | 1.59 | ps | inv_1-R2 |
| delay | ss, 0.0400 pF, A fall -> Y rise | 1201.685 | 751.069 | 1.60 | ps | inv_1-R2 |
| transition | ss, 0.0400 pF, A fall -> Y rise | 1350.600 | 837.766 | 1.61 | ps | inv_1-R2 |

## Not measured

- Ours has no pin on its stored node, so its write delay is given as GATE->Z (and D->Z with GATE=1) at the 3-state output, not to an internal Q; the kit pair is measured at the same pin Z for the same reason.
- Switching energy and input capacitance are not in this datasheet (the Liberty files carry them; this report does not compare them).
- Leakage at the slow corner, at -40 C and at ff 1.95 V 27 C is not reported here (the request asks for tt 27 C, tt 125 C and ff 1.95 V 125 C).
- The bit-line current into Z with TE=0 is not counted in the cell's leakage (it is drawn from the line's driver); the 3-state output's off leakage as seen by a shared bit-line is a macro figure, not made here.
- The read bit-line of 128 strong latches is a lumped capacitance (its wire resistance and the other drivers' off currents are not in the delay runs).
- Only the nominal RC extraction exists (no min/max RC corners).
- Combinational cells: one assignment of the other inputs per arc (the first in binary order under which the input toggles the output, as the Liberty arcs take it); other assignments (e.g. AOI22's A1 with B1=1, B2=0) are not measured.

## Runs

| run | what | command | date | folder | seconds |
|---|---|---|---|---|---|
| A1 | cell sizes read (our GDS, the kit LEF); no simulation | `python -m char.datasheet --step-check --jobs 6` | 2026-12-18 19:32 UTC | - | 0.1 |
| X-dlxtp_1 | Magic pex extraction of sky130_fd_sc_hd__dlxtp_1 | `python -m char.datasheet --step-check --jobs 6 (calls signoff.extract, mode pex)` | 2026-12-18 19:32 UTC | build/indep/datasheet/kit/extract/pex | 0.4 |
| X-einvp_1 | Magic pex extraction of sky130_fd_sc_hd__einvp_1 | `python -m char.datasheet --step-check --jobs 6 (calls signoff.extract, mode pex)` | 2026-12-18 19:32 UTC | build/indep/datasheet/kit/extract/pex | 0.3 |
| X-einvp_2 | Magic pex extraction of sky130_fd_sc_hd__einvp_2 | `python -m char.datasheet --step-check --jobs 6 (calls signoff.extract, mode pex)` | 2026-12-18 19:32 UTC | build/indep/datasheet/kit/extract/pex | 0.4 |
| X-einvp_4 | Magic pex extraction of sky130_fd_sc_hd__einvp_4 | `python -m char.datasheet --step-check --jobs 6 (calls signoff.extract, mode pex)` | 2026-12-18 19:32 UTC | build/indep/datasheet/kit/extract/pex | 0.3 |
| X-einvp_8 | Magic pex extraction of sky130_fd_sc_hd__einvp_8 | `python -m char.datasheet --step-check --jobs 6 (calls signoff.extract, mode pex)` | 2026-12-18 19:32 UTC | build/indep/datasheet/kit/extract/pex | 0.4 |
| R1 | drive currents and Z capacitance of the disabled strong latch at tt (tt, 1.8 V, 27 C) | `python -m char.datasheet --step-check --jobs 6` | 2026-12-18 19:32 UTC | build/indep/datasheet/pre_tt | 3.6 |
| R2 | Z capacitance of the disabled strong latch at ss (ss, 1.6 V, -40 C) | `python -m char.datasheet --step-check --jobs 6` | 2026-12-18 19:32 UTC | build/indep/datasheet/pre_ss | 0.4 |
| R3 | delays of llsc__dlxz_1 and its kit pair into 0.0200 pF at tt (tt, 1.8 V, 27 C) | `python -m char.datasheet --step-check --jobs 6` | 2026-12-18 19:32 UTC | build/indep/datasheet/delay_x1_tt_l0 | 8.4 |
| R4 | delays of llsc__dlxz_4 and its kit pair into 0.0200 pF at tt (tt, 1.8 V, 27 C) | `python -m char.datasheet --step-check --jobs 6` | 2026-12-18 19:32 UTC | build/indep/datasheet/delay_x4_tt_l0 | 15.5 |
| R5 | delays of llsc__dlxz_4 and its kit pair into 0.4340 pF at tt (tt, 1.8 V, 27 C) | `python -m char.datasheet --step-check --jobs 6` | 2026-12-18 19:32 UTC | build/indep/datasheet/delay_x4_tt_l1 | 16.3 |
| R6 | delays of llsc__dlxz_1 and its kit pair into 0.0200 pF at ss (ss, 1.6 V, -40 C) | `python -m char.datasheet --step-check --jobs 6` | 2026-12-18 19:32 UTC | build/indep/datasheet/delay_x1_ss_l0 | 9.3 |
| R7 | delays of llsc__dlxz_4 and its kit pair into 0.0200 pF at ss (ss, 1.6 V, -40 C) | `python -m char.datasheet --step-check --jobs 6` | 2026-12-18 19:32 UTC | build/indep/datasheet/delay_x4_ss_l0 | 12.6 |
| R8 | delays of llsc__dlxz_4 and its kit pair into 0.4340 pF at ss (ss, 1.6 V, -40 C) | `python -m char.datasheet --step-check --jobs 6` | 2026-12-18 19:32 UTC | build/indep/datasheet/delay_x4_ss_l1 | 15.0 |
| R9 | leakage of llsc__dlxz_1 and its kit pair at tt, 1.8 V, 27 C | `python -m char.datasheet --step-check --jobs 6` | 2026-12-18 19:32 UTC | build/indep/datasheet/leak_x1_tt_27C | 5.5 |
| R10 | leakage of llsc__dlxz_4 and its kit pair at tt, 1.8 V, 27 C | `python -m char.datasheet --step-check --jobs 6` | 2026-12-18 19:32 UTC | build/indep/datasheet/leak_x4_tt_27C | 11.5 |
| R11 | leakage of llsc__dlxz_1 and its kit pair at tt, 1.8 V, 125 C | `python -m char.datasheet --step-check --jobs 6` | 2026-12-18 19:32 UTC | build/indep/datasheet/leak_x1_tt_125C | 4.9 |
| R12 | leakage of llsc__dlxz_4 and its kit pair at tt, 1.8 V, 125 C | `python -m char.datasheet --step-check --jobs 6` | 2026-12-18 19:32 UTC | build/indep/datasheet/leak_x4_tt_125C | 7.9 |
| R13 | leakage of llsc__dlxz_1 and its kit pair at ff, 1.95 V, 125 C | `python -m char.datasheet --step-check --jobs 6` | 2026-12-18 19:32 UTC | build/indep/datasheet/leak_x1_ffhot_125C | 4.3 |
| R14 | leakage of llsc__dlxz_4 and its kit pair at ff, 1.95 V, 125 C | `python -m char.datasheet --step-check --jobs 6` | 2026-12-18 19:32 UTC | build/indep/datasheet/leak_x4_ffhot_125C | 8.0 |
| buf_2-A | cell sizes of llsc__buf_2 and sky130_fd_sc_hd__buf_2 read (our GDS, the kit LEF); no simulation | `python -m char.datasheet --step-check --jobs 6` | 2026-12-18 19:32 UTC | - | 0.0 |
| buf_2-X | Magic pex extraction of sky130_fd_sc_hd__buf_2 | `python -m char.datasheet --step-check --jobs 6 (calls signoff.extract, mode pex)` | 2026-12-18 19:32 UTC | build/indep/datasheet/buf_2/kit/extract/pex | 0.3 |
| buf_2-R1 | delays of llsc__buf_2 and sky130_fd_sc_hd__buf_2 at tt (tt, 1.8 V, 27 C) | `python -m char.datasheet --step-check --jobs 6` | 2026-12-18 19:32 UTC | build/indep/datasheet/buf_2/delay_tt | 0.3 |
| buf_2-R2 | delays of llsc__buf_2 and sky130_fd_sc_hd__buf_2 at ss (ss, 1.6 V, -40 C) | `python -m char.datasheet --step-check --jobs 6` | 2026-12-18 19:32 UTC | build/indep/datasheet/buf_2/delay_ss | 0.3 |
| buf_2-R3 | leakage of llsc__buf_2 and sky130_fd_sc_hd__buf_2 at tt, 1.8 V, 27 C | `python -m char.datasheet --step-check --jobs 6` | 2026-12-18 19:32 UTC | build/indep/datasheet/buf_2/leak_tt_27C | 0.1 |
| buf_2-R4 | leakage of llsc__buf_2 and sky130_fd_sc_hd__buf_2 at tt, 1.8 V, 125 C | `python -m char.datasheet --step-check --jobs 6` | 2026-12-18 19:32 UTC | build/indep/datasheet/buf_2/leak_tt_125C | 0.1 |
| buf_2-R5 | leakage of llsc__buf_2 and sky130_fd_sc_hd__buf_2 at ff, 1.95 V, 125 C | `python -m char.datasheet --step-check --jobs 6` | 2026-12-18 19:32 UTC | build/indep/datasheet/buf_2/leak_ffhot_125C | 0.1 |
| nand2_1-A | cell sizes of llsc__nand2_1 and sky130_fd_sc_hd__nand2_1 read (our GDS, the kit LEF); no simulation | `python -m char.datasheet --step-check --jobs 6` | 2026-12-18 19:32 UTC | - | 0.0 |
| nand2_1-X | Magic pex extraction of sky130_fd_sc_hd__nand2_1 | `python -m char.datasheet --step-check --jobs 6 (calls signoff.extract, mode pex)` | 2026-12-18 19:32 UTC | build/indep/datasheet/nand2_1/kit/extract/pex | 0.3 |
| nand2_1-R1 | delays of llsc__nand2_1 and sky130_fd_sc_hd__nand2_1 at tt (tt, 1.8 V, 27 C) | `python -m char.datasheet --step-check --jobs 6` | 2026-12-18 19:32 UTC | build/indep/datasheet/nand2_1/delay_tt | 0.3 |
| nand2_1-R2 | delays of llsc__nand2_1 and sky130_fd_sc_hd__nand2_1 at ss (ss, 1.6 V, -40 C) | `python -m char.datasheet --step-check --jobs 6` | 2026-12-18 19:32 UTC | build/indep/datasheet/nand2_1/delay_ss | 0.3 |
| nand2_1-R3 | leakage of llsc__nand2_1 and sky130_fd_sc_hd__nand2_1 at tt, 1.8 V, 27 C | `python -m char.datasheet --step-check --jobs 6` | 2026-12-18 19:32 UTC | build/indep/datasheet/nand2_1/leak_tt_27C | 0.1 |
| nand2_1-R4 | leakage of llsc__nand2_1 and sky130_fd_sc_hd__nand2_1 at tt, 1.8 V, 125 C | `python -m char.datasheet --step-check --jobs 6` | 2026-12-18 19:32 UTC | build/indep/datasheet/nand2_1/leak_tt_125C | 0.1 |
| nand2_1-R5 | leakage of llsc__nand2_1 and sky130_fd_sc_hd__nand2_1 at ff, 1.95 V, 125 C | `python -m char.datasheet --step-check --jobs 6` | 2026-12-18 19:32 UTC | build/indep/datasheet/nand2_1/leak_ffhot_125C | 0.1 |
| a22oi_1-A | cell sizes of llsc__a22oi_1 and sky130_fd_sc_hd__a22oi_1 read (our GDS, the kit LEF); no simulation | `python -m char.datasheet --step-check --jobs 6` | 2026-12-18 19:32 UTC | - | 0.0 |
| a22oi_1-X | Magic pex extraction of sky130_fd_sc_hd__a22oi_1 | `python -m char.datasheet --step-check --jobs 6 (calls signoff.extract, mode pex)` | 2026-12-18 19:32 UTC | build/indep/datasheet/a22oi_1/kit/extract/pex | 0.3 |
| a22oi_1-R1 | delays of llsc__a22oi_1 and sky130_fd_sc_hd__a22oi_1 at tt (tt, 1.8 V, 27 C) | `python -m char.datasheet --step-check --jobs 6` | 2026-12-18 19:32 UTC | build/indep/datasheet/a22oi_1/delay_tt | 1.7 |
| a22oi_1-R2 | delays of llsc__a22oi_1 and sky130_fd_sc_hd__a22oi_1 at ss (ss, 1.6 V, -40 C) | `python -m char.datasheet --step-check --jobs 6` | 2026-12-18 19:32 UTC | build/indep/datasheet/a22oi_1/delay_ss | 1.5 |
| a22oi_1-R3 | leakage of llsc__a22oi_1 and sky130_fd_sc_hd__a22oi_1 at tt, 1.8 V, 27 C | `python -m char.datasheet --step-check --jobs 6` | 2026-12-18 19:32 UTC | build/indep/datasheet/a22oi_1/leak_tt_27C | 0.6 |
| a22oi_1-R4 | leakage of llsc__a22oi_1 and sky130_fd_sc_hd__a22oi_1 at tt, 1.8 V, 125 C | `python -m char.datasheet --step-check --jobs 6` | 2026-12-18 19:32 UTC | build/indep/datasheet/a22oi_1/leak_tt_125C | 0.7 |
| a22oi_1-R5 | leakage of llsc__a22oi_1 and sky130_fd_sc_hd__a22oi_1 at ff, 1.95 V, 125 C | `python -m char.datasheet --step-check --jobs 6` | 2026-12-18 19:32 UTC | build/indep/datasheet/a22oi_1/leak_ffhot_125C | 0.6 |
| o21ai_1-A | cell sizes of llsc__o21ai_1 and sky130_fd_sc_hd__o21ai_1 read (our GDS, the kit LEF); no simulation | `python -m char.datasheet --step-check --jobs 6` | 2026-12-18 19:32 UTC | - | 0.0 |
| o21ai_1-X | Magic pex extraction of sky130_fd_sc_hd__o21ai_1 | `python -m char.datasheet --step-check --jobs 6 (calls signoff.extract, mode pex)` | 2026-12-18 19:32 UTC | build/indep/datasheet/o21ai_1/kit/extract/pex | 0.3 |
| o21ai_1-R1 | delays of llsc__o21ai_1 and sky130_fd_sc_hd__o21ai_1 at tt (tt, 1.8 V, 27 C) | `python -m char.datasheet --step-check --jobs 6` | 2026-12-18 19:32 UTC | build/indep/datasheet/o21ai_1/delay_tt | 0.8 |
| o21ai_1-R2 | delays of llsc__o21ai_1 and sky130_fd_sc_hd__o21ai_1 at ss (ss, 1.6 V, -40 C) | `python -m char.datasheet --step-check --jobs 6` | 2026-12-18 19:32 UTC | build/indep/datasheet/o21ai_1/delay_ss | 0.9 |
| o21ai_1-R3 | leakage of llsc__o21ai_1 and sky130_fd_sc_hd__o21ai_1 at tt, 1.8 V, 27 C | `python -m char.datasheet --step-check --jobs 6` | 2026-12-18 19:32 UTC | build/indep/datasheet/o21ai_1/leak_tt_27C | 0.3 |
| o21ai_1-R4 | leakage of llsc__o21ai_1 and sky130_fd_sc_hd__o21ai_1 at tt, 1.8 V, 125 C | `python -m char.datasheet --step-check --jobs 6` | 2026-12-18 19:32 UTC | build/indep/datasheet/o21ai_1/leak_tt_125C | 0.3 |
| o21ai_1-R5 | leakage of llsc__o21ai_1 and sky130_fd_sc_hd__o21ai_1 at ff, 1.95 V, 125 C | `python -m char.datasheet --step-check --jobs 6` | 2026-12-18 19:32 UTC | build/indep/datasheet/o21ai_1/leak_ffhot_125C | 0.2 |
| inv_1-A | cell sizes of llsc__inv_1 and sky130_fd_sc_hd__inv_1 read (our GDS, the kit LEF); no simulation | `python -m char.datasheet --step-check --jobs 6` | 2026-12-18 19:32 UTC | - | 0.0 |
| inv_1-X | Magic pex extraction of sky130_fd_sc_hd__inv_1 | `python -m char.datasheet --step-check --jobs 6 (calls signoff.extract, mode pex)` | 2026-12-18 19:32 UTC | build/indep/datasheet/inv_1/kit/extract/pex | 0.3 |
| inv_1-R1 | delays of llsc__inv_1 and sky130_fd_sc_hd__inv_1 at tt (tt, 1.8 V, 27 C) | `python -m char.datasheet --step-check --jobs 6` | 2026-12-18 19:32 UTC | build/indep/datasheet/inv_1/delay_tt | 0.1 |
| inv_1-R2 | delays of llsc__inv_1 and sky130_fd_sc_hd__inv_1 at ss (ss, 1.6 V, -40 C) | `python -m char.datasheet --step-check --jobs 6` | 2026-12-18 19:32 UTC | build/indep/datasheet/inv_1/delay_ss | 0.1 |
| inv_1-R3 | leakage of llsc__inv_1 and sky130_fd_sc_hd__inv_1 at tt, 1.8 V, 27 C | `python -m char.datasheet --step-check --jobs 6` | 2026-12-18 19:32 UTC | build/indep/datasheet/inv_1/leak_tt_27C | 0.1 |
| inv_1-R4 | leakage of llsc__inv_1 and sky130_fd_sc_hd__inv_1 at tt, 1.8 V, 125 C | `python -m char.datasheet --step-check --jobs 6` | 2026-12-18 19:32 UTC | build/indep/datasheet/inv_1/leak_tt_125C | 0.1 |
| inv_1-R5 | leakage of llsc__inv_1 and sky130_fd_sc_hd__inv_1 at ff, 1.95 V, 125 C | `python -m char.datasheet --step-check --jobs 6` | 2026-12-18 19:32 UTC | build/indep/datasheet/inv_1/leak_ffhot_125C | 0.1 |

## Inputs

The inputs this report was made from, each with its sha256 when the report was made (netlists in their canonical form, spec values as JSON). `python -m signoff.reports_current` fails when one of them is no longer what the tree holds or builds.

| kind | input | sha256 | rows made from it |
|---|---|---|---|
| file | $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl | c5ad822d02fcd67ce5c387346cd3f89f05e21624725825773d51a5ac338d7091 | latches, llsc__buf_2, llsc__nand2_1, llsc__a22oi_1, llsc__o21ai_1, llsc__inv_1 |
| file | $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds | 4cecc30f5c586ec904d7dc9c56d5b48f90a9af72ddcc5ccc6d5fc2691c420e8b | latches, llsc__buf_2, llsc__nand2_1, llsc__a22oi_1, llsc__o21ai_1, llsc__inv_1 |
| file | $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef | 3a3ea4e9d0973402702764d897659e52fe3d413eb48c306cd811de40a75264fa | latches, llsc__buf_2, llsc__nand2_1, llsc__a22oi_1, llsc__o21ai_1, llsc__inv_1 |
| file | build/gds/llsc__a22oi_1.gds | 7d44a4827b01f39babc16e088b91abce4499e2652b5df3798e67cdd6b1d936a0 | latches, llsc__buf_2, llsc__nand2_1, llsc__a22oi_1, llsc__o21ai_1, llsc__inv_1 |
| file | build/gds/llsc__buf_2.gds | b79c910572357c21a444881b153a4fb87bf78ab0d8656358f301f751404e581b | latches, llsc__buf_2, llsc__nand2_1, llsc__a22oi_1, llsc__o21ai_1, llsc__inv_1 |
| file | build/gds/llsc__dlxz_1.gds | d7e7562145daa0c5a1e5f3cdcb8f96f69192d55a190af44515c092f37bbc44b5 | latches, llsc__buf_2, llsc__nand2_1, llsc__a22oi_1, llsc__o21ai_1, llsc__inv_1 |
| file | build/gds/llsc__dlxz_4.gds | f4185a458d280ecacc5f375385cc4bbb5b2e7970888a380d089328b2811591b6 | latches, llsc__buf_2, llsc__nand2_1, llsc__a22oi_1, llsc__o21ai_1, llsc__inv_1 |
| file | build/gds/llsc__inv_1.gds | eba8e199a3be7bc806bfae5e353bee19fc9f1cb487cc0e452545fffb9b8e977d | latches, llsc__buf_2, llsc__nand2_1, llsc__a22oi_1, llsc__o21ai_1, llsc__inv_1 |
| file | build/gds/llsc__nand2_1.gds | e6f352b7dbac2a9c68790a0ac4ffbf9ed902a04a1282389f0eb4b7436b37cfdf | latches, llsc__buf_2, llsc__nand2_1, llsc__a22oi_1, llsc__o21ai_1, llsc__inv_1 |
| file | build/gds/llsc__o21ai_1.gds | 633917a3bc2e3c7575a714ca231a936ea746b669c6109a661698bfdcd4bc2d49 | latches, llsc__buf_2, llsc__nand2_1, llsc__a22oi_1, llsc__o21ai_1, llsc__inv_1 |
| netlist | build/pex/llsc__a22oi_1.spice | 046acdca8c06b05b92034d259c621ba2825177ecb212ce064c9efea738b48b44 | latches, llsc__buf_2, llsc__nand2_1, llsc__a22oi_1, llsc__o21ai_1, llsc__inv_1 |
| netlist | build/pex/llsc__buf_2.spice | 3c0f8243ad0e6e2ab1f559c6e393712907e537f0f00a2a538f843043a1ee3e44 | latches, llsc__buf_2, llsc__nand2_1, llsc__a22oi_1, llsc__o21ai_1, llsc__inv_1 |
| netlist | build/pex/llsc__dlxz_1.spice | 8dddf6669798eea2881489a1dcdf6b080db7683134647d1751acb50ec712ad9a | latches, llsc__buf_2, llsc__nand2_1, llsc__a22oi_1, llsc__o21ai_1, llsc__inv_1 |
| netlist | build/pex/llsc__dlxz_4.spice | 7b519cec3a164e5a3df54ed7decb11990cd65b9945fe69b2d9e929b03299c9cc | latches, llsc__buf_2, llsc__nand2_1, llsc__a22oi_1, llsc__o21ai_1, llsc__inv_1 |
| netlist | build/pex/llsc__inv_1.spice | 1742aa43d85b026c605819fa484e91ca5393e188c546dcdb591a8126bd176366 | latches, llsc__buf_2, llsc__nand2_1, llsc__a22oi_1, llsc__o21ai_1, llsc__inv_1 |
| netlist | build/pex/llsc__nand2_1.spice | 9856270389e64255302d10c26d0af6e419c1496d7ab9c94795dc268792c208d4 | latches, llsc__buf_2, llsc__nand2_1, llsc__a22oi_1, llsc__o21ai_1, llsc__inv_1 |
| netlist | build/pex/llsc__o21ai_1.spice | 65a7f4ef1b1c6f6379ebcdcd0bc56edcec01ad39f85d72644b76d315143d7866 | latches, llsc__buf_2, llsc__nand2_1, llsc__a22oi_1, llsc__o21ai_1, llsc__inv_1 |
| spec | spec/library.yaml cells | 70eafa6b9ee59cdcdf078d68d2b4c7e2182c5d090071f4b079413675b09c22f7 | latches, llsc__buf_2, llsc__nand2_1, llsc__a22oi_1, llsc__o21ai_1, llsc__inv_1 |
| spec | spec/library.yaml characterisation.bitline_load_pf | a7e46abf169710b34fe8898b950d57ec0863c3a4190e4b38c56b1f9f257d50e7 | latches, llsc__buf_2, llsc__nand2_1, llsc__a22oi_1, llsc__o21ai_1, llsc__inv_1 |
| spec | spec/library.yaml characterisation.bitline_wire.af_per_um | 3d72639a74b8ac02827aac0e520b2cb7af34cfd76c974cbb4bf7f099831e007a | latches, llsc__buf_2, llsc__nand2_1, llsc__a22oi_1, llsc__o21ai_1, llsc__inv_1 |
| spec | spec/library.yaml characterisation.bitline_wire.um_per_driver | 7403c697d5824516cd0787018deaa3f8a5379c1a05e412aa1d8eae707e99934a | latches, llsc__buf_2, llsc__nand2_1, llsc__a22oi_1, llsc__o21ai_1, llsc__inv_1 |
| spec | spec/library.yaml characterisation.delay_threshold | d2cbad71ff333de67d07ec676e352ab7f38248eb69c942950157220607c55e84 | latches, llsc__buf_2, llsc__nand2_1, llsc__a22oi_1, llsc__o21ai_1, llsc__inv_1 |
| spec | spec/library.yaml characterisation.gmin_leakage | 6b2293f6b9d8c5535417368e823c485c92616c2b152d20a407633ab919feb67d | latches, llsc__buf_2, llsc__nand2_1, llsc__a22oi_1, llsc__o21ai_1, llsc__inv_1 |
| spec | spec/library.yaml characterisation.input_slews_ns | 663b68c496dea9e3c35318f025ca774e3cbdc5754ef689763315c792d094c6c3 | latches, llsc__buf_2, llsc__nand2_1, llsc__a22oi_1, llsc__o21ai_1, llsc__inv_1 |
| spec | spec/library.yaml characterisation.loads_pf | 9430e1f43fc90b222ebf4f6957f00cc0b9890e89344b4afd4681e054e5812e19 | latches, llsc__buf_2, llsc__nand2_1, llsc__a22oi_1, llsc__o21ai_1, llsc__inv_1 |
| spec | spec/library.yaml characterisation.slew_thresholds | 3a865fbc8533680a422367dcd4fbd6acfabb3b8e449f419c40f146c1d8e1d9e4 | latches, llsc__buf_2, llsc__nand2_1, llsc__a22oi_1, llsc__o21ai_1, llsc__inv_1 |
| spec | spec/library.yaml corners | b880c20f9531c96f8bb760f419ab4cd7dc6ebc9796414e011912b8a4c67017bd | latches, llsc__buf_2, llsc__nand2_1, llsc__a22oi_1, llsc__o21ai_1, llsc__inv_1 |
| spec | spec/library.yaml devices.nfet | 8480978f2894c20611fe6d2161d078e933243067dd0e41f583d705747c4a8963 | latches, llsc__buf_2, llsc__nand2_1, llsc__a22oi_1, llsc__o21ai_1, llsc__inv_1 |
| spec | spec/library.yaml devices.pfet | 5a3dc5771ddac22bf21a7e5ab8a0c3ec09f14d6b4dfa36167bd5aa07f31a9cca | latches, llsc__buf_2, llsc__nand2_1, llsc__a22oi_1, llsc__o21ai_1, llsc__inv_1 |
| spec | spec/library.yaml library.process | 3640b013c2d35493cd62f22edc5e5722e5e9ec71b9787cbdc4cf3fab6fba2dc5 | latches, llsc__buf_2, llsc__nand2_1, llsc__a22oi_1, llsc__o21ai_1, llsc__inv_1 |
| spec | spec/library.yaml template.height | 7403c697d5824516cd0787018deaa3f8a5379c1a05e412aa1d8eae707e99934a | latches, llsc__buf_2, llsc__nand2_1, llsc__a22oi_1, llsc__o21ai_1, llsc__inv_1 |
