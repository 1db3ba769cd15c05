# Datasheet: the library's cells beside their nearest kit cells

Every figure names its run (an id in its row's last column, listed at the end with its command, date and run folder). The rows of each cell (the two latches together) are made by one invocation of `python -m char.datasheet`; a run with `--cells` makes only the rows it names and keeps the others as they were, with their own runs. The table "Rows and their runs" says which invocation made which rows. All simulations: ngspice (ngspice-45), one thread per run, the independent bench of char/indep (its own decks, stimuli and measurements). Models: the kit's models of the two device types of the library (sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8_hvt), read from the subset library that char/models.py writes from the kit's combined library (each corner's parameters and the two devices' model blocks, copied line for line; its gate `python -m char.models --check` holds every value it gives identical to the combined library's); any other kit device a kit cell uses (the latch dlxtp_1's sky130_fd_pr__special_nfet_01v8) from the files the kit's corner file of that process includes for it.

Compared: each latch of the library (one cell: latch and stacked 3-state output) against `sky130_fd_sc_hd__dlxtp_1` followed by one of the kit's 3-state inverters (latch Q into the inverter's A); ours drives Z with the stored bit, the kit pair with its inverse, so the latches' figures are given per Z edge. Each combinational cell is set against the kit cell the spec names as its nearest_kit. All are simulated from Magic extractions with parasitics made the same way (signoff.extract, pex mode): ours from their own GDS, the kit cells from GDS copies of their layouts in the kit library.

## Rows and their runs

| rows | command | date | ngspice jobs at once | wall time of the command (s) |
|---|---|---|---|---|
| latches (llsc__dlxz_1, llsc__dlxz_4) | `python -m char.datasheet --step-check` | 2026-12-18 00:29 UTC | 2 | not recorded |
| llsc__buf_2 | `python -m char.datasheet --cells llsc__buf_2 --jobs 2` | 2026-12-18 03:42 UTC | 2 | 1 |
| llsc__nand2_1 | `python -m char.datasheet --cells llsc__nand2_1 llsc__a22oi_1 llsc__o21ai_1 --jobs 2 --step-check` | 2026-12-18 03:48 UTC | 2 | 40.6 |
| llsc__a22oi_1 | `python -m char.datasheet --cells llsc__nand2_1 llsc__a22oi_1 llsc__o21ai_1 --jobs 2 --step-check` | 2026-12-18 03:48 UTC | 2 | 40.6 |
| llsc__o21ai_1 | `python -m char.datasheet --cells llsc__nand2_1 llsc__a22oi_1 llsc__o21ai_1 --jobs 2 --step-check` | 2026-12-18 03:48 UTC | 2 | 40.6 |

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

Z's capacitance to ground of one disabled `llsc__dlxz_4` (TE=0, bit 0 or 1 held): Z driven by a source ramping 0 to VDD in 1 ns, the charge it delivers until 4 ns after the ramp's end over VDD, at each delay corner; the greatest is taken. The wire: 128 x 3.33 um (one row height per driver) of minimum-width met2 (0.14 um) over local interconnect at 97.8 aF/um, from the nominal figures of the ngspice extraction style of Magic's sky130A technology file (metal2 over locali: overlap 37.56 aF/um2, side overlap 46.28 aF/um per edge; 0.14 x 37.56 + 2 x 46.28 = 97.8) (figure from char/datasheet.py (BITLINE_AF_PER_UM)). The line's neighbours and any metal1 under it are not counted.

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
| ss (ss, 1.6 V, -40 C) | 0.0200 | transparent D->Z | rise | 3106.9 | 1301.8 | 2.39 | 3306.2 | 942.8 | R6 |
| ss (ss, 1.6 V, -40 C) | 0.0200 | transparent D->Z | fall | 1817.7 | 917.8 | 1.98 | 465.3 | 223.3 | R6 |
| ss (ss, 1.6 V, -40 C) | 0.0200 | read TE->Z | rise | 2852.4 | 912.8 | 3.12 | 3305.9 | 942.8 | R6 |
| ss (ss, 1.6 V, -40 C) | 0.0200 | read TE->Z | fall | 394.1 | 269.1 | 1.46 | 385.1 | 222.5 | R6 |

### Leakage: llsc__dlxz_1

Whole cell (kit: both cells of the pair): VPWR + VPB current times VDD, after a hold of 2000 us with the state written, time steps at most 10 us (the current at the end of the hold agrees within 1% or 10 fA with the current at half of it; a run where it does not fails). gmin 1e-15 S. 12 states per design: stored bit 0/1, D 0/1, GATE=0, and TE=1 (Z drives the spec's bit-line load) or TE=0 with the bit-line held at 0 or at VDD. Values in pW.

| process, VDD | T (C) | ours mean | ours min | ours max | kit mean | kit min | kit max | kit mean / ours mean | run |
|---|---|---|---|---|---|---|---|---|---|
| tt, 1.8 V | 27 | 4.33 | 2.60 | 5.19 | 11.47 | 5.91 | 16.71 | 2.65 | R9 |
| tt, 1.8 V | 125 | 85.16 | 65.77 | 98.73 | 421.95 | 349.20 | 481.29 | 4.95 | R11 |
| ff, 1.95 V | 125 | 132.04 | 96.35 | 159.89 | 5271.82 | 3924.89 | 6958.55 | 39.93 | R13 |

### Leakage per state: llsc__dlxz_1

| design | stored | D | TE / line | tt, 1.8 V 27 C (R9) | tt, 1.8 V 125 C (R11) | ff, 1.95 V 125 C (R13) |
|---|---|---|---|---|---|---|
| kit | 0 | 0 | TE=0, line at 0 | 10.10 | 429.45 | 5078.74 |
| kit | 0 | 0 | TE=0, line at VDD | 9.96 | 349.20 | 3924.89 |
| kit | 0 | 0 | TE=1 | 14.19 | 413.03 | 4359.83 |
| kit | 0 | 1 | TE=0, line at 0 | 12.62 | 478.13 | 6216.77 |
| kit | 0 | 1 | TE=0, line at VDD | 12.48 | 397.88 | 5062.93 |
| kit | 0 | 1 | TE=1 | 16.71 | 461.70 | 5497.86 |
| kit | 1 | 0 | TE=0, line at 0 | 8.61 | 406.11 | 4793.05 |
| kit | 1 | 0 | TE=0, line at VDD | 5.91 | 365.67 | 4670.00 |
| kit | 1 | 0 | TE=1 | 12.61 | 453.42 | 6680.99 |
| kit | 1 | 1 | TE=0, line at 0 | 11.05 | 433.99 | 5070.61 |
| kit | 1 | 1 | TE=0, line at VDD | 8.34 | 393.54 | 4947.56 |
| kit | 1 | 1 | TE=1 | 15.05 | 481.29 | 6958.55 |
| ours | 0 | 0 | TE=0, line at 0 | 5.16 | 93.40 | 145.21 |
| ours | 0 | 0 | TE=0, line at VDD | 2.60 | 76.50 | 122.27 |
| ours | 0 | 0 | TE=1 | 5.19 | 98.04 | 145.79 |
| ours | 0 | 1 | TE=0, line at 0 | 5.16 | 94.10 | 159.30 |
| ours | 0 | 1 | TE=0, line at VDD | 2.61 | 77.19 | 136.37 |
| ours | 0 | 1 | TE=1 | 5.19 | 98.73 | 159.89 |
| ours | 1 | 0 | TE=0, line at 0 | 5.18 | 82.78 | 120.42 |
| ours | 1 | 0 | TE=0, line at VDD | 2.63 | 65.83 | 96.92 |
| ours | 1 | 0 | TE=1 | 5.19 | 93.44 | 141.33 |
| ours | 1 | 1 | TE=0, line at 0 | 5.18 | 82.73 | 119.85 |
| ours | 1 | 1 | TE=0, line at VDD | 2.63 | 65.77 | 96.35 |
| ours | 1 | 1 | TE=1 | 5.19 | 93.39 | 140.76 |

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

Whole cell (kit: both cells of the pair): VPWR + VPB current times VDD, after a hold of 2000 us with the state written, time steps at most 10 us (the current at the end of the hold agrees within 1% or 10 fA with the current at half of it; a run where it does not fails). gmin 1e-15 S. 12 states per design: stored bit 0/1, D 0/1, GATE=0, and TE=1 (Z drives the spec's bit-line load) or TE=0 with the bit-line held at 0 or at VDD. Values in pW.

| process, VDD | T (C) | ours mean | ours min | ours max | kit mean | kit min | kit max | kit mean / ours mean | run |
|---|---|---|---|---|---|---|---|---|---|
| tt, 1.8 V | 27 | 7.90 | 2.64 | 15.63 | 11.95 | 5.91 | 16.29 | 1.51 | R10 |
| tt, 1.8 V | 125 | 106.64 | 65.83 | 139.95 | 465.22 | 349.20 | 569.35 | 4.36 | R12 |
| ff, 1.95 V | 125 | 248.38 | 96.37 | 399.83 | 6075.96 | 3924.91 | 9382.90 | 24.46 | R14 |

### Leakage per state: llsc__dlxz_4

| design | stored | D | TE / line | tt, 1.8 V 27 C (R10) | tt, 1.8 V 125 C (R12) | ff, 1.95 V 125 C (R14) |
|---|---|---|---|---|---|---|
| kit | 0 | 0 | TE=0, line at 0 | 10.24 | 504.53 | 6495.36 |
| kit | 0 | 0 | TE=0, line at VDD | 9.96 | 349.20 | 3924.91 |
| kit | 0 | 0 | TE=1 | 12.96 | 492.59 | 5224.89 |
| kit | 0 | 1 | TE=0, line at 0 | 12.76 | 553.21 | 7633.40 |
| kit | 0 | 1 | TE=0, line at VDD | 12.48 | 397.88 | 5062.94 |
| kit | 0 | 1 | TE=1 | 15.48 | 541.26 | 6362.92 |
| kit | 1 | 0 | TE=0, line at 0 | 11.32 | 423.00 | 4911.89 |
| kit | 1 | 0 | TE=0, line at VDD | 5.91 | 365.67 | 4670.01 |
| kit | 1 | 0 | TE=1 | 13.85 | 541.47 | 9105.35 |
| kit | 1 | 1 | TE=0, line at 0 | 13.75 | 450.88 | 5189.44 |
| kit | 1 | 1 | TE=0, line at VDD | 8.35 | 393.54 | 4947.57 |
| kit | 1 | 1 | TE=1 | 16.29 | 569.35 | 9382.90 |
| ours | 0 | 0 | TE=0, line at 0 | 15.60 | 118.61 | 252.02 |
| ours | 0 | 0 | TE=0, line at VDD | 2.64 | 76.56 | 122.30 |
| ours | 0 | 0 | TE=1 | 5.60 | 139.25 | 385.73 |
| ours | 0 | 1 | TE=0, line at 0 | 15.61 | 119.31 | 266.12 |
| ours | 0 | 1 | TE=0, line at VDD | 2.64 | 77.26 | 136.40 |
| ours | 0 | 1 | TE=1 | 5.60 | 139.95 | 399.83 |
| ours | 1 | 0 | TE=0, line at 0 | 15.63 | 116.39 | 392.13 |
| ours | 1 | 0 | TE=0, line at VDD | 2.66 | 65.89 | 96.94 |
| ours | 1 | 0 | TE=1 | 5.26 | 122.19 | 220.89 |
| ours | 1 | 1 | TE=0, line at 0 | 15.63 | 116.33 | 391.56 |
| ours | 1 | 1 | TE=0, line at VDD | 2.66 | 65.83 | 96.37 |
| ours | 1 | 1 | TE=1 | 5.26 | 122.14 | 220.32 |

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

Whole cell: VPWR + VPB current times VDD, after a hold of 2000 us in the state, time steps at most 10 us (the current at the end of the hold agrees within 1% or 10 fA with the current at half of it; a run where it does not fails). 2 states per design: every input state, the output at the function's level (checked) into 0.0100 pF. Values in pW.

| process, VDD | T (C) | ours mean | ours min | ours max | kit mean | kit min | kit max | kit mean / ours mean | run |
|---|---|---|---|---|---|---|---|---|---|
| tt, 1.8 V | 27 | 4.29 | 3.08 | 5.50 | 4.28 | 3.07 | 5.49 | 1.00 | buf_2-R3 |
| tt, 1.8 V | 125 | 167.75 | 162.34 | 173.17 | 167.24 | 161.87 | 172.60 | 1.00 | buf_2-R4 |
| ff, 1.95 V | 125 | 2578.26 | 1454.05 | 3702.48 | 2577.71 | 1453.43 | 3701.99 | 1.00 | buf_2-R5 |

### Leakage per state: llsc__buf_2

| design | inputs | tt, 1.8 V 27 C (buf_2-R3) | tt, 1.8 V 125 C (buf_2-R4) | ff, 1.95 V 125 C (buf_2-R5) |
|---|---|---|---|---|
| ours | A=0 | 5.50 | 162.34 | 3702.48 |
| ours | A=1 | 3.08 | 173.17 | 1454.05 |
| kit | A=0 | 5.49 | 161.87 | 3701.99 |
| kit | A=1 | 3.07 | 172.60 | 1453.43 |

### Worse than the kit: llsc__buf_2

Summary: area: 1 figure, 1.60 times; delay: 7 figures, 1.00 to 1.01 times; leakage mean: 3 figures, 1.00 to 1.00 times; leakage min: 3 figures, 1.00 to 1.00 times; leakage max: 3 figures, 1.00 to 1.00 times.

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
| leakage mean | tt, 1.8 V, 27 C | 4.289 | 4.279 | 1.00 | pW | buf_2-R3 |
| leakage min | tt, 1.8 V, 27 C | 3.078 | 3.065 | 1.00 | pW | buf_2-R3 |
| leakage max | tt, 1.8 V, 27 C | 5.500 | 5.492 | 1.00 | pW | buf_2-R3 |
| leakage mean | tt, 1.8 V, 125 C | 167.753 | 167.236 | 1.00 | pW | buf_2-R4 |
| leakage min | tt, 1.8 V, 125 C | 162.337 | 161.871 | 1.00 | pW | buf_2-R4 |
| leakage max | tt, 1.8 V, 125 C | 173.169 | 172.601 | 1.00 | pW | buf_2-R4 |
| leakage mean | ff, 1.95 V, 125 C | 2578.261 | 2577.710 | 1.00 | pW | buf_2-R5 |
| leakage min | ff, 1.95 V, 125 C | 1454.046 | 1453.435 | 1.00 | pW | buf_2-R5 |
| leakage max | ff, 1.95 V, 125 C | 3702.476 | 3701.986 | 1.00 | pW | buf_2-R5 |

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
| tt (tt, 1.8 V, 27 C) | 0.0100 | A rise (B=1) -> Y | fall | 153.5 | 146.0 | 1.05 | 118.1 | 113.6 | nand2_1-R1 |
| tt (tt, 1.8 V, 27 C) | 0.0400 | A rise (B=1) -> Y | fall | 343.0 | 317.8 | 1.08 | 357.7 | 324.8 | nand2_1-R1 |
| tt (tt, 1.8 V, 27 C) | 0.0100 | A fall (B=1) -> Y | rise | 399.2 | 196.4 | 2.03 | 359.5 | 143.6 | nand2_1-R1 |
| tt (tt, 1.8 V, 27 C) | 0.0400 | A fall (B=1) -> Y | rise | 1087.8 | 432.4 | 2.52 | 1270.2 | 473.6 | nand2_1-R1 |
| tt (tt, 1.8 V, 27 C) | 0.0100 | B rise (A=1) -> Y | fall | 146.3 | 140.7 | 1.04 | 112.0 | 106.0 | nand2_1-R1 |
| tt (tt, 1.8 V, 27 C) | 0.0400 | B rise (A=1) -> Y | fall | 336.6 | 313.5 | 1.07 | 357.8 | 325.0 | nand2_1-R1 |
| tt (tt, 1.8 V, 27 C) | 0.0100 | B fall (A=1) -> Y | rise | 435.1 | 206.5 | 2.11 | 389.4 | 150.8 | nand2_1-R1 |
| tt (tt, 1.8 V, 27 C) | 0.0400 | B fall (A=1) -> Y | rise | 1120.2 | 441.7 | 2.54 | 1301.8 | 482.4 | nand2_1-R1 |
| ss (ss, 1.6 V, -40 C) | 0.0100 | A rise (B=1) -> Y | fall | 188.5 | 185.8 | 1.01 | 128.8 | 125.0 | nand2_1-R2 |
| ss (ss, 1.6 V, -40 C) | 0.0400 | A rise (B=1) -> Y | fall | 422.2 | 404.4 | 1.04 | 428.6 | 403.9 | nand2_1-R2 |
| ss (ss, 1.6 V, -40 C) | 0.0100 | A fall (B=1) -> Y | rise | 776.4 | 315.6 | 2.46 | 761.9 | 247.0 | nand2_1-R2 |
| ss (ss, 1.6 V, -40 C) | 0.0400 | A fall (B=1) -> Y | rise | 2300.7 | 761.2 | 3.02 | 2692.6 | 848.3 | nand2_1-R2 |
| ss (ss, 1.6 V, -40 C) | 0.0100 | B rise (A=1) -> Y | fall | 188.0 | 185.8 | 1.01 | 126.6 | 122.4 | nand2_1-R2 |
| ss (ss, 1.6 V, -40 C) | 0.0400 | B rise (A=1) -> Y | fall | 421.9 | 404.9 | 1.04 | 428.6 | 403.9 | nand2_1-R2 |
| ss (ss, 1.6 V, -40 C) | 0.0100 | B fall (A=1) -> Y | rise | 853.8 | 333.7 | 2.56 | 816.6 | 259.8 | nand2_1-R2 |
| ss (ss, 1.6 V, -40 C) | 0.0400 | B fall (A=1) -> Y | rise | 2372.9 | 778.2 | 3.05 | 2750.5 | 861.5 | nand2_1-R2 |

### Leakage: llsc__nand2_1

Whole cell: VPWR + VPB current times VDD, after a hold of 2000 us in the state, time steps at most 10 us (the current at the end of the hold agrees within 1% or 10 fA with the current at half of it; a run where it does not fails). 4 states per design: every input state, the output at the function's level (checked) into 0.0100 pF. Values in pW.

| process, VDD | T (C) | ours mean | ours min | ours max | kit mean | kit min | kit max | kit mean / ours mean | run |
|---|---|---|---|---|---|---|---|---|---|
| tt, 1.8 V | 27 | 0.69 | 0.03 | 2.36 | 1.47 | 0.03 | 5.43 | 2.14 | nand2_1-R3 |
| tt, 1.8 V | 125 | 39.32 | 11.40 | 61.58 | 70.76 | 27.92 | 132.64 | 1.80 | nand2_1-R4 |
| ff, 1.95 V | 125 | 62.22 | 16.29 | 97.49 | 999.28 | 43.54 | 3548.47 | 16.06 | nand2_1-R5 |

### Leakage per state: llsc__nand2_1

| design | inputs | tt, 1.8 V 27 C (nand2_1-R3) | tt, 1.8 V 125 C (nand2_1-R4) | ff, 1.95 V 125 C (nand2_1-R5) |
|---|---|---|---|---|
| ours | A=0 B=0 | 0.03 | 29.79 | 37.98 |
| ours | A=0 B=1 | 0.21 | 54.51 | 97.49 |
| ours | A=1 B=0 | 0.16 | 61.58 | 97.11 |
| ours | A=1 B=1 | 2.36 | 11.40 | 16.29 |
| kit | A=0 B=0 | 0.03 | 27.92 | 43.54 |
| kit | A=0 B=1 | 0.24 | 60.49 | 217.64 |
| kit | A=1 B=0 | 0.19 | 62.00 | 187.45 |
| kit | A=1 B=1 | 5.43 | 132.64 | 3548.47 |

### Worse than the kit: llsc__nand2_1

Summary: area: 1 figure, 1.70 times; delay: 16 figures, 1.01 to 3.05 times; transition: 16 figures, 1.03 to 3.19 times; leakage min: 1 figure, 1.08 times.

| figure | point | ours | kit | ours / kit | unit | run |
|---|---|---|---|---|---|---|
| area | - | 6.394 | 3.754 | 1.70 | um2 | nand2_1-A |
| delay | tt, 0.0100 pF, A rise (B=1) -> Y fall | 153.488 | 146.008 | 1.05 | ps | nand2_1-R1 |
| transition | tt, 0.0100 pF, A rise (B=1) -> Y fall | 118.111 | 113.610 | 1.04 | ps | nand2_1-R1 |
| delay | tt, 0.0400 pF, A rise (B=1) -> Y fall | 343.045 | 317.773 | 1.08 | ps | nand2_1-R1 |
| transition | tt, 0.0400 pF, A rise (B=1) -> Y fall | 357.743 | 324.849 | 1.10 | ps | nand2_1-R1 |
| delay | tt, 0.0100 pF, A fall (B=1) -> Y rise | 399.152 | 196.402 | 2.03 | ps | nand2_1-R1 |
| transition | tt, 0.0100 pF, A fall (B=1) -> Y rise | 359.484 | 143.609 | 2.50 | ps | nand2_1-R1 |
| delay | tt, 0.0400 pF, A fall (B=1) -> Y rise | 1087.807 | 432.416 | 2.52 | ps | nand2_1-R1 |
| transition | tt, 0.0400 pF, A fall (B=1) -> Y rise | 1270.210 | 473.567 | 2.68 | ps | nand2_1-R1 |
| delay | tt, 0.0100 pF, B rise (A=1) -> Y fall | 146.296 | 140.687 | 1.04 | ps | nand2_1-R1 |
| transition | tt, 0.0100 pF, B rise (A=1) -> Y fall | 111.971 | 106.015 | 1.06 | ps | nand2_1-R1 |
| delay | tt, 0.0400 pF, B rise (A=1) -> Y fall | 336.629 | 313.451 | 1.07 | ps | nand2_1-R1 |
| transition | tt, 0.0400 pF, B rise (A=1) -> Y fall | 357.758 | 324.999 | 1.10 | ps | nand2_1-R1 |
| delay | tt, 0.0100 pF, B fall (A=1) -> Y rise | 435.130 | 206.469 | 2.11 | ps | nand2_1-R1 |
| transition | tt, 0.0100 pF, B fall (A=1) -> Y rise | 389.377 | 150.784 | 2.58 | ps | nand2_1-R1 |
| delay | tt, 0.0400 pF, B fall (A=1) -> Y rise | 1120.187 | 441.716 | 2.54 | ps | nand2_1-R1 |
| transition | tt, 0.0400 pF, B fall (A=1) -> Y rise | 1301.817 | 482.430 | 2.70 | ps | nand2_1-R1 |
| delay | ss, 0.0100 pF, A rise (B=1) -> Y fall | 188.525 | 185.779 | 1.01 | ps | nand2_1-R2 |
| transition | ss, 0.0100 pF, A rise (B=1) -> Y fall | 128.750 | 125.016 | 1.03 | ps | nand2_1-R2 |
| delay | ss, 0.0400 pF, A rise (B=1) -> Y fall | 422.180 | 404.450 | 1.04 | ps | nand2_1-R2 |
| transition | ss, 0.0400 pF, A rise (B=1) -> Y fall | 428.574 | 403.912 | 1.06 | ps | nand2_1-R2 |
| delay | ss, 0.0100 pF, A fall (B=1) -> Y rise | 776.429 | 315.633 | 2.46 | ps | nand2_1-R2 |
| transition | ss, 0.0100 pF, A fall (B=1) -> Y rise | 761.928 | 246.965 | 3.09 | ps | nand2_1-R2 |
| delay | ss, 0.0400 pF, A fall (B=1) -> Y rise | 2300.667 | 761.227 | 3.02 | ps | nand2_1-R2 |
| transition | ss, 0.0400 pF, A fall (B=1) -> Y rise | 2692.565 | 848.292 | 3.17 | ps | nand2_1-R2 |
| delay | ss, 0.0100 pF, B rise (A=1) -> Y fall | 187.956 | 185.848 | 1.01 | ps | nand2_1-R2 |
| transition | ss, 0.0100 pF, B rise (A=1) -> Y fall | 126.642 | 122.399 | 1.03 | ps | nand2_1-R2 |
| delay | ss, 0.0400 pF, B rise (A=1) -> Y fall | 421.880 | 404.937 | 1.04 | ps | nand2_1-R2 |
| transition | ss, 0.0400 pF, B rise (A=1) -> Y fall | 428.573 | 403.908 | 1.06 | ps | nand2_1-R2 |
| delay | ss, 0.0100 pF, B fall (A=1) -> Y rise | 853.820 | 333.652 | 2.56 | ps | nand2_1-R2 |
| transition | ss, 0.0100 pF, B fall (A=1) -> Y rise | 816.564 | 259.819 | 3.14 | ps | nand2_1-R2 |
| delay | ss, 0.0400 pF, B fall (A=1) -> Y rise | 2372.950 | 778.209 | 3.05 | ps | nand2_1-R2 |
| transition | ss, 0.0400 pF, B fall (A=1) -> Y rise | 2750.473 | 861.468 | 3.19 | ps | nand2_1-R2 |
| leakage min | tt, 1.8 V, 27 C | 0.027 | 0.025 | 1.08 | pW | nand2_1-R3 |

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
| tt (tt, 1.8 V, 27 C) | 0.0100 | A1 rise (A2=1 B1=0 B2=0) -> Y | fall | 182.7 | 181.0 | 1.01 | 132.7 | 138.2 | a22oi_1-R1 |
| tt (tt, 1.8 V, 27 C) | 0.0400 | A1 rise (A2=1 B1=0 B2=0) -> Y | fall | 375.2 | 357.2 | 1.05 | 379.9 | 369.2 | a22oi_1-R1 |
| tt (tt, 1.8 V, 27 C) | 0.0100 | A1 fall (A2=1 B1=0 B2=0) -> Y | rise | 568.4 | 337.0 | 1.69 | 494.7 | 301.6 | a22oi_1-R1 |
| tt (tt, 1.8 V, 27 C) | 0.0400 | A1 fall (A2=1 B1=0 B2=0) -> Y | rise | 1454.6 | 781.6 | 1.86 | 1624.6 | 902.2 | a22oi_1-R1 |
| tt (tt, 1.8 V, 27 C) | 0.0100 | A2 rise (A1=1 B1=0 B2=0) -> Y | fall | 176.1 | 177.0 | 1.00 | 130.8 | 135.1 | a22oi_1-R1 |
| tt (tt, 1.8 V, 27 C) | 0.0400 | A2 rise (A1=1 B1=0 B2=0) -> Y | fall | 369.1 | 353.9 | 1.04 | 379.9 | 369.2 | a22oi_1-R1 |
| tt (tt, 1.8 V, 27 C) | 0.0100 | A2 fall (A1=1 B1=0 B2=0) -> Y | rise | 626.1 | 340.0 | 1.84 | 545.5 | 298.1 | a22oi_1-R1 |
| tt (tt, 1.8 V, 27 C) | 0.0400 | A2 fall (A1=1 B1=0 B2=0) -> Y | rise | 1528.2 | 756.4 | 2.02 | 1702.8 | 863.2 | a22oi_1-R1 |
| tt (tt, 1.8 V, 27 C) | 0.0100 | B1 rise (A1=0 A2=0 B2=1) -> Y | fall | 157.9 | 160.2 | 0.99 | 119.5 | 127.4 | a22oi_1-R1 |
| tt (tt, 1.8 V, 27 C) | 0.0400 | B1 rise (A1=0 A2=0 B2=1) -> Y | fall | 347.3 | 334.7 | 1.04 | 360.5 | 352.4 | a22oi_1-R1 |
| tt (tt, 1.8 V, 27 C) | 0.0100 | B1 fall (A1=0 A2=0 B2=1) -> Y | rise | 474.1 | 289.0 | 1.64 | 457.3 | 274.5 | a22oi_1-R1 |
| tt (tt, 1.8 V, 27 C) | 0.0400 | B1 fall (A1=0 A2=0 B2=1) -> Y | rise | 1325.3 | 698.1 | 1.90 | 1559.2 | 851.0 | a22oi_1-R1 |
| tt (tt, 1.8 V, 27 C) | 0.0100 | B2 rise (A1=0 A2=0 B1=1) -> Y | fall | 151.5 | 154.9 | 0.98 | 114.1 | 121.6 | a22oi_1-R1 |
| tt (tt, 1.8 V, 27 C) | 0.0400 | B2 rise (A1=0 A2=0 B1=1) -> Y | fall | 341.7 | 330.7 | 1.03 | 360.5 | 352.5 | a22oi_1-R1 |
| tt (tt, 1.8 V, 27 C) | 0.0100 | B2 fall (A1=0 A2=0 B1=1) -> Y | rise | 531.4 | 304.5 | 1.74 | 508.7 | 283.6 | a22oi_1-R1 |
| tt (tt, 1.8 V, 27 C) | 0.0400 | B2 fall (A1=0 A2=0 B1=1) -> Y | rise | 1403.2 | 709.1 | 1.98 | 1643.2 | 847.1 | a22oi_1-R1 |
| ss (ss, 1.6 V, -40 C) | 0.0100 | A1 rise (A2=1 B1=0 B2=0) -> Y | fall | 212.9 | 221.2 | 0.96 | 141.0 | 152.6 | a22oi_1-R2 |
| ss (ss, 1.6 V, -40 C) | 0.0400 | A1 rise (A2=1 B1=0 B2=0) -> Y | fall | 450.1 | 446.6 | 1.01 | 444.2 | 446.3 | a22oi_1-R2 |
| ss (ss, 1.6 V, -40 C) | 0.0100 | A1 fall (A2=1 B1=0 B2=0) -> Y | rise | 1126.7 | 612.3 | 1.84 | 1005.4 | 540.7 | a22oi_1-R2 |
| ss (ss, 1.6 V, -40 C) | 0.0400 | A1 fall (A2=1 B1=0 B2=0) -> Y | rise | 3104.9 | 1499.1 | 2.07 | 3418.6 | 1660.9 | a22oi_1-R2 |
| ss (ss, 1.6 V, -40 C) | 0.0100 | A2 rise (A1=1 B1=0 B2=0) -> Y | fall | 212.7 | 222.9 | 0.95 | 141.4 | 152.5 | a22oi_1-R2 |
| ss (ss, 1.6 V, -40 C) | 0.0400 | A2 rise (A1=1 B1=0 B2=0) -> Y | fall | 450.4 | 448.6 | 1.00 | 444.2 | 446.3 | a22oi_1-R2 |
| ss (ss, 1.6 V, -40 C) | 0.0100 | A2 fall (A1=1 B1=0 B2=0) -> Y | rise | 1246.9 | 622.8 | 2.00 | 1093.2 | 537.6 | a22oi_1-R2 |
| ss (ss, 1.6 V, -40 C) | 0.0400 | A2 fall (A1=1 B1=0 B2=0) -> Y | rise | 3250.1 | 1463.2 | 2.22 | 3546.6 | 1603.2 | a22oi_1-R2 |
| ss (ss, 1.6 V, -40 C) | 0.0100 | B1 rise (A1=0 A2=0 B2=1) -> Y | fall | 193.1 | 202.2 | 0.95 | 131.9 | 144.3 | a22oi_1-R2 |
| ss (ss, 1.6 V, -40 C) | 0.0400 | B1 rise (A1=0 A2=0 B2=1) -> Y | fall | 426.8 | 425.5 | 1.00 | 432.5 | 434.7 | a22oi_1-R2 |
| ss (ss, 1.6 V, -40 C) | 0.0100 | B1 fall (A1=0 A2=0 B2=1) -> Y | rise | 947.2 | 511.2 | 1.85 | 950.0 | 494.7 | a22oi_1-R2 |
| ss (ss, 1.6 V, -40 C) | 0.0400 | B1 fall (A1=0 A2=0 B2=1) -> Y | rise | 2817.0 | 1307.8 | 2.15 | 3260.6 | 1537.0 | a22oi_1-R2 |
| ss (ss, 1.6 V, -40 C) | 0.0100 | B2 rise (A1=0 A2=0 B1=1) -> Y | fall | 193.7 | 202.6 | 0.96 | 130.4 | 142.8 | a22oi_1-R2 |
| ss (ss, 1.6 V, -40 C) | 0.0400 | B2 rise (A1=0 A2=0 B1=1) -> Y | fall | 427.6 | 426.3 | 1.00 | 432.6 | 434.7 | a22oi_1-R2 |
| ss (ss, 1.6 V, -40 C) | 0.0100 | B2 fall (A1=0 A2=0 B1=1) -> Y | rise | 1063.5 | 542.1 | 1.96 | 1038.2 | 514.1 | a22oi_1-R2 |
| ss (ss, 1.6 V, -40 C) | 0.0400 | B2 fall (A1=0 A2=0 B1=1) -> Y | rise | 2966.5 | 1334.8 | 2.22 | 3399.9 | 1549.8 | a22oi_1-R2 |

### Leakage: llsc__a22oi_1

Whole cell: VPWR + VPB current times VDD, after a hold of 2000 us in the state, time steps at most 10 us (the current at the end of the hold agrees within 1% or 10 fA with the current at half of it; a run where it does not fails). 16 states per design: every input state, the output at the function's level (checked) into 0.0100 pF. Values in pW.

| process, VDD | T (C) | ours mean | ours min | ours max | kit mean | kit min | kit max | kit mean / ours mean | run |
|---|---|---|---|---|---|---|---|---|---|
| tt, 1.8 V | 27 | 0.37 | 0.02 | 0.72 | 1.92 | 0.05 | 5.43 | 5.18 | a22oi_1-R3 |
| tt, 1.8 V | 125 | 58.99 | 9.51 | 107.50 | 120.90 | 53.76 | 169.04 | 2.05 | a22oi_1-R4 |
| ff, 1.95 V | 125 | 92.55 | 12.05 | 178.00 | 1278.45 | 83.91 | 3587.36 | 13.81 | a22oi_1-R5 |

### Leakage per state: llsc__a22oi_1

| design | inputs | tt, 1.8 V 27 C (a22oi_1-R3) | tt, 1.8 V 125 C (a22oi_1-R4) | ff, 1.95 V 125 C (a22oi_1-R5) |
|---|---|---|---|---|
| ours | A1=0 A2=0 B1=0 B2=0 | 0.05 | 43.91 | 58.98 |
| ours | A1=0 A2=0 B1=0 B2=1 | 0.23 | 68.63 | 118.49 |
| ours | A1=0 A2=0 B1=1 B2=0 | 0.18 | 75.70 | 118.11 |
| ours | A1=0 A2=0 B1=1 B2=1 | 0.72 | 9.52 | 12.12 |
| ours | A1=0 A2=1 B1=0 B2=0 | 0.23 | 68.63 | 118.49 |
| ours | A1=0 A2=1 B1=0 B2=1 | 0.40 | 93.35 | 178.00 |
| ours | A1=0 A2=1 B1=1 B2=0 | 0.36 | 100.42 | 177.62 |
| ours | A1=0 A2=1 B1=1 B2=1 | 0.72 | 9.52 | 12.12 |
| ours | A1=1 A2=0 B1=0 B2=0 | 0.18 | 75.70 | 118.11 |
| ours | A1=1 A2=0 B1=0 B2=1 | 0.36 | 100.42 | 177.62 |
| ours | A1=1 A2=0 B1=1 B2=0 | 0.31 | 107.50 | 177.24 |
| ours | A1=1 A2=0 B1=1 B2=1 | 0.72 | 9.52 | 12.12 |
| ours | A1=1 A2=1 B1=0 B2=0 | 0.02 | 56.95 | 62.80 |
| ours | A1=1 A2=1 B1=0 B2=1 | 0.38 | 57.30 | 63.48 |
| ours | A1=1 A2=1 B1=1 B2=0 | 0.38 | 57.30 | 63.48 |
| ours | A1=1 A2=1 B1=1 B2=1 | 0.72 | 9.51 | 12.05 |
| kit | A1=0 A2=0 B1=0 B2=0 | 0.05 | 53.76 | 83.91 |
| kit | A1=0 A2=0 B1=0 B2=1 | 0.26 | 87.15 | 259.27 |
| kit | A1=0 A2=0 B1=1 B2=0 | 0.21 | 87.07 | 227.37 |
| kit | A1=0 A2=0 B1=1 B2=1 | 5.43 | 169.04 | 3587.36 |
| kit | A1=0 A2=1 B1=0 B2=0 | 0.26 | 87.58 | 259.91 |
| kit | A1=0 A2=1 B1=0 B2=1 | 0.48 | 120.97 | 435.27 |
| kit | A1=0 A2=1 B1=1 B2=0 | 0.43 | 120.90 | 403.37 |
| kit | A1=0 A2=1 B1=1 B2=1 | 5.43 | 169.04 | 3586.97 |
| kit | A1=1 A2=0 B1=0 B2=0 | 0.21 | 86.71 | 227.16 |
| kit | A1=1 A2=0 B1=0 B2=1 | 0.43 | 120.10 | 402.52 |
| kit | A1=1 A2=0 B1=1 B2=0 | 0.38 | 120.03 | 370.62 |
| kit | A1=1 A2=0 B1=1 B2=1 | 5.43 | 169.04 | 3587.06 |
| kit | A1=1 A2=1 B1=0 B2=0 | 0.28 | 154.45 | 2301.22 |
| kit | A1=1 A2=1 B1=0 B2=1 | 3.03 | 155.53 | 2241.34 |
| kit | A1=1 A2=1 B1=1 B2=0 | 3.03 | 155.53 | 2241.34 |
| kit | A1=1 A2=1 B1=1 B2=1 | 5.41 | 77.46 | 240.48 |

### Worse than the kit: llsc__a22oi_1

Summary: area: 1 figure, 1.28 times; delay: 25 figures, 1.00 to 2.22 times; transition: 20 figures, 1.02 to 2.21 times.

| figure | point | ours | kit | ours / kit | unit | run |
|---|---|---|---|---|---|---|
| area | - | 9.590 | 7.507 | 1.28 | um2 | a22oi_1-A |
| delay | tt, 0.0100 pF, A1 rise (A2=1 B1=0 B2=0) -> Y fall | 182.736 | 180.998 | 1.01 | ps | a22oi_1-R1 |
| delay | tt, 0.0400 pF, A1 rise (A2=1 B1=0 B2=0) -> Y fall | 375.150 | 357.165 | 1.05 | ps | a22oi_1-R1 |
| transition | tt, 0.0400 pF, A1 rise (A2=1 B1=0 B2=0) -> Y fall | 379.903 | 369.214 | 1.03 | ps | a22oi_1-R1 |
| delay | tt, 0.0100 pF, A1 fall (A2=1 B1=0 B2=0) -> Y rise | 568.388 | 336.961 | 1.69 | ps | a22oi_1-R1 |
| transition | tt, 0.0100 pF, A1 fall (A2=1 B1=0 B2=0) -> Y rise | 494.699 | 301.640 | 1.64 | ps | a22oi_1-R1 |
| delay | tt, 0.0400 pF, A1 fall (A2=1 B1=0 B2=0) -> Y rise | 1454.606 | 781.560 | 1.86 | ps | a22oi_1-R1 |
| transition | tt, 0.0400 pF, A1 fall (A2=1 B1=0 B2=0) -> Y rise | 1624.596 | 902.234 | 1.80 | ps | a22oi_1-R1 |
| delay | tt, 0.0400 pF, A2 rise (A1=1 B1=0 B2=0) -> Y fall | 369.084 | 353.900 | 1.04 | ps | a22oi_1-R1 |
| transition | tt, 0.0400 pF, A2 rise (A1=1 B1=0 B2=0) -> Y fall | 379.948 | 369.161 | 1.03 | ps | a22oi_1-R1 |
| delay | tt, 0.0100 pF, A2 fall (A1=1 B1=0 B2=0) -> Y rise | 626.145 | 340.008 | 1.84 | ps | a22oi_1-R1 |
| transition | tt, 0.0100 pF, A2 fall (A1=1 B1=0 B2=0) -> Y rise | 545.460 | 298.080 | 1.83 | ps | a22oi_1-R1 |
| delay | tt, 0.0400 pF, A2 fall (A1=1 B1=0 B2=0) -> Y rise | 1528.166 | 756.437 | 2.02 | ps | a22oi_1-R1 |
| transition | tt, 0.0400 pF, A2 fall (A1=1 B1=0 B2=0) -> Y rise | 1702.755 | 863.247 | 1.97 | ps | a22oi_1-R1 |
| delay | tt, 0.0400 pF, B1 rise (A1=0 A2=0 B2=1) -> Y fall | 347.252 | 334.690 | 1.04 | ps | a22oi_1-R1 |
| transition | tt, 0.0400 pF, B1 rise (A1=0 A2=0 B2=1) -> Y fall | 360.515 | 352.425 | 1.02 | ps | a22oi_1-R1 |
| delay | tt, 0.0100 pF, B1 fall (A1=0 A2=0 B2=1) -> Y rise | 474.093 | 288.984 | 1.64 | ps | a22oi_1-R1 |
| transition | tt, 0.0100 pF, B1 fall (A1=0 A2=0 B2=1) -> Y rise | 457.315 | 274.504 | 1.67 | ps | a22oi_1-R1 |
| delay | tt, 0.0400 pF, B1 fall (A1=0 A2=0 B2=1) -> Y rise | 1325.331 | 698.094 | 1.90 | ps | a22oi_1-R1 |
| transition | tt, 0.0400 pF, B1 fall (A1=0 A2=0 B2=1) -> Y rise | 1559.208 | 851.007 | 1.83 | ps | a22oi_1-R1 |
| delay | tt, 0.0400 pF, B2 rise (A1=0 A2=0 B1=1) -> Y fall | 341.698 | 330.736 | 1.03 | ps | a22oi_1-R1 |
| transition | tt, 0.0400 pF, B2 rise (A1=0 A2=0 B1=1) -> Y fall | 360.533 | 352.477 | 1.02 | ps | a22oi_1-R1 |
| delay | tt, 0.0100 pF, B2 fall (A1=0 A2=0 B1=1) -> Y rise | 531.353 | 304.533 | 1.74 | ps | a22oi_1-R1 |
| transition | tt, 0.0100 pF, B2 fall (A1=0 A2=0 B1=1) -> Y rise | 508.738 | 283.640 | 1.79 | ps | a22oi_1-R1 |
| delay | tt, 0.0400 pF, B2 fall (A1=0 A2=0 B1=1) -> Y rise | 1403.169 | 709.127 | 1.98 | ps | a22oi_1-R1 |
| transition | tt, 0.0400 pF, B2 fall (A1=0 A2=0 B1=1) -> Y rise | 1643.157 | 847.104 | 1.94 | ps | a22oi_1-R1 |
| delay | ss, 0.0400 pF, A1 rise (A2=1 B1=0 B2=0) -> Y fall | 450.138 | 446.650 | 1.01 | ps | a22oi_1-R2 |
| delay | ss, 0.0100 pF, A1 fall (A2=1 B1=0 B2=0) -> Y rise | 1126.667 | 612.277 | 1.84 | ps | a22oi_1-R2 |
| transition | ss, 0.0100 pF, A1 fall (A2=1 B1=0 B2=0) -> Y rise | 1005.400 | 540.688 | 1.86 | ps | a22oi_1-R2 |
| delay | ss, 0.0400 pF, A1 fall (A2=1 B1=0 B2=0) -> Y rise | 3104.928 | 1499.097 | 2.07 | ps | a22oi_1-R2 |
| transition | ss, 0.0400 pF, A1 fall (A2=1 B1=0 B2=0) -> Y rise | 3418.550 | 1660.862 | 2.06 | ps | a22oi_1-R2 |
| delay | ss, 0.0400 pF, A2 rise (A1=1 B1=0 B2=0) -> Y fall | 450.363 | 448.571 | 1.00 | ps | a22oi_1-R2 |
| delay | ss, 0.0100 pF, A2 fall (A1=1 B1=0 B2=0) -> Y rise | 1246.860 | 622.776 | 2.00 | ps | a22oi_1-R2 |
| transition | ss, 0.0100 pF, A2 fall (A1=1 B1=0 B2=0) -> Y rise | 1093.240 | 537.554 | 2.03 | ps | a22oi_1-R2 |
| delay | ss, 0.0400 pF, A2 fall (A1=1 B1=0 B2=0) -> Y rise | 3250.131 | 1463.174 | 2.22 | ps | a22oi_1-R2 |
| transition | ss, 0.0400 pF, A2 fall (A1=1 B1=0 B2=0) -> Y rise | 3546.562 | 1603.206 | 2.21 | ps | a22oi_1-R2 |
| delay | ss, 0.0400 pF, B1 rise (A1=0 A2=0 B2=1) -> Y fall | 426.826 | 425.482 | 1.00 | ps | a22oi_1-R2 |
| delay | ss, 0.0100 pF, B1 fall (A1=0 A2=0 B2=1) -> Y rise | 947.194 | 511.191 | 1.85 | ps | a22oi_1-R2 |
| transition | ss, 0.0100 pF, B1 fall (A1=0 A2=0 B2=1) -> Y rise | 949.982 | 494.652 | 1.92 | ps | a22oi_1-R2 |
| delay | ss, 0.0400 pF, B1 fall (A1=0 A2=0 B2=1) -> Y rise | 2816.962 | 1307.808 | 2.15 | ps | a22oi_1-R2 |
| transition | ss, 0.0400 pF, B1 fall (A1=0 A2=0 B2=1) -> Y rise | 3260.650 | 1537.017 | 2.12 | ps | a22oi_1-R2 |
| delay | ss, 0.0400 pF, B2 rise (A1=0 A2=0 B1=1) -> Y fall | 427.611 | 426.275 | 1.00 | ps | a22oi_1-R2 |
| delay | ss, 0.0100 pF, B2 fall (A1=0 A2=0 B1=1) -> Y rise | 1063.541 | 542.108 | 1.96 | ps | a22oi_1-R2 |
| transition | ss, 0.0100 pF, B2 fall (A1=0 A2=0 B1=1) -> Y rise | 1038.222 | 514.134 | 2.02 | ps | a22oi_1-R2 |
| delay | ss, 0.0400 pF, B2 fall (A1=0 A2=0 B1=1) -> Y rise | 2966.477 | 1334.807 | 2.22 | ps | a22oi_1-R2 |
| transition | ss, 0.0400 pF, B2 fall (A1=0 A2=0 B1=1) -> Y rise | 3399.947 | 1549.802 | 2.19 | ps | a22oi_1-R2 |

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
| tt (tt, 1.8 V, 27 C) | 0.0100 | A1 rise (A2=0 B1=1) -> Y | fall | 163.6 | 159.5 | 1.03 | 123.2 | 120.2 | o21ai_1-R1 |
| tt (tt, 1.8 V, 27 C) | 0.0400 | A1 rise (A2=0 B1=1) -> Y | fall | 366.0 | 349.6 | 1.05 | 390.1 | 371.9 | o21ai_1-R1 |
| tt (tt, 1.8 V, 27 C) | 0.0100 | A1 fall (A2=0 B1=1) -> Y | rise | 704.6 | 328.5 | 2.14 | 705.7 | 292.6 | o21ai_1-R1 |
| tt (tt, 1.8 V, 27 C) | 0.0400 | A1 fall (A2=0 B1=1) -> Y | rise | 1857.0 | 799.9 | 2.32 | 2189.5 | 941.0 | o21ai_1-R1 |
| tt (tt, 1.8 V, 27 C) | 0.0100 | A2 rise (A1=0 B1=1) -> Y | fall | 171.5 | 147.7 | 1.16 | 125.7 | 106.1 | o21ai_1-R1 |
| tt (tt, 1.8 V, 27 C) | 0.0400 | A2 rise (A1=0 B1=1) -> Y | fall | 365.7 | 323.8 | 1.13 | 379.5 | 333.6 | o21ai_1-R1 |
| tt (tt, 1.8 V, 27 C) | 0.0100 | A2 fall (A1=0 B1=1) -> Y | rise | 749.6 | 318.1 | 2.36 | 705.8 | 292.7 | o21ai_1-R1 |
| tt (tt, 1.8 V, 27 C) | 0.0400 | A2 fall (A1=0 B1=1) -> Y | rise | 1900.8 | 790.4 | 2.40 | 2188.7 | 941.1 | o21ai_1-R1 |
| tt (tt, 1.8 V, 27 C) | 0.0100 | B1 rise (A1=0 A2=1) -> Y | fall | 173.1 | 144.8 | 1.20 | 129.1 | 115.2 | o21ai_1-R1 |
| tt (tt, 1.8 V, 27 C) | 0.0400 | B1 rise (A1=0 A2=1) -> Y | fall | 367.2 | 319.8 | 1.15 | 379.5 | 333.5 | o21ai_1-R1 |
| tt (tt, 1.8 V, 27 C) | 0.0100 | B1 fall (A1=0 A2=1) -> Y | rise | 364.3 | 234.9 | 1.55 | 343.3 | 192.8 | o21ai_1-R1 |
| tt (tt, 1.8 V, 27 C) | 0.0400 | B1 fall (A1=0 A2=1) -> Y | rise | 929.5 | 569.7 | 1.63 | 1090.6 | 668.0 | o21ai_1-R1 |
| ss (ss, 1.6 V, -40 C) | 0.0100 | A1 rise (A2=0 B1=1) -> Y | fall | 207.9 | 205.4 | 1.01 | 142.0 | 137.0 | o21ai_1-R2 |
| ss (ss, 1.6 V, -40 C) | 0.0400 | A1 rise (A2=0 B1=1) -> Y | fall | 457.2 | 447.3 | 1.02 | 466.1 | 452.2 | o21ai_1-R2 |
| ss (ss, 1.6 V, -40 C) | 0.0100 | A1 fall (A2=0 B1=1) -> Y | rise | 1471.7 | 617.2 | 2.38 | 1463.5 | 550.3 | o21ai_1-R2 |
| ss (ss, 1.6 V, -40 C) | 0.0400 | A1 fall (A2=0 B1=1) -> Y | rise | 4032.2 | 1587.8 | 2.54 | 4617.5 | 1802.6 | o21ai_1-R2 |
| ss (ss, 1.6 V, -40 C) | 0.0100 | A2 rise (A1=0 B1=1) -> Y | fall | 212.7 | 193.5 | 1.10 | 140.8 | 122.7 | o21ai_1-R2 |
| ss (ss, 1.6 V, -40 C) | 0.0400 | A2 rise (A1=0 B1=1) -> Y | fall | 452.4 | 417.0 | 1.09 | 449.8 | 412.4 | o21ai_1-R2 |
| ss (ss, 1.6 V, -40 C) | 0.0100 | A2 fall (A1=0 B1=1) -> Y | rise | 1542.5 | 593.7 | 2.60 | 1463.6 | 550.3 | o21ai_1-R2 |
| ss (ss, 1.6 V, -40 C) | 0.0400 | A2 fall (A1=0 B1=1) -> Y | rise | 4102.0 | 1566.2 | 2.62 | 4618.0 | 1802.7 | o21ai_1-R2 |
| ss (ss, 1.6 V, -40 C) | 0.0100 | B1 rise (A1=0 A2=1) -> Y | fall | 206.9 | 184.2 | 1.12 | 141.1 | 126.3 | o21ai_1-R2 |
| ss (ss, 1.6 V, -40 C) | 0.0400 | B1 rise (A1=0 A2=1) -> Y | fall | 446.6 | 406.9 | 1.10 | 449.7 | 412.3 | o21ai_1-R2 |
| ss (ss, 1.6 V, -40 C) | 0.0100 | B1 fall (A1=0 A2=1) -> Y | rise | 675.5 | 405.0 | 1.67 | 647.0 | 363.9 | o21ai_1-R2 |
| ss (ss, 1.6 V, -40 C) | 0.0400 | B1 fall (A1=0 A2=1) -> Y | rise | 1880.4 | 1074.9 | 1.75 | 2163.6 | 1268.3 | o21ai_1-R2 |

### Leakage: llsc__o21ai_1

Whole cell: VPWR + VPB current times VDD, after a hold of 2000 us in the state, time steps at most 10 us (the current at the end of the hold agrees within 1% or 10 fA with the current at half of it; a run where it does not fails). 8 states per design: every input state, the output at the function's level (checked) into 0.0100 pF. Values in pW.

| process, VDD | T (C) | ours mean | ours min | ours max | kit mean | kit min | kit max | kit mean / ours mean | run |
|---|---|---|---|---|---|---|---|---|---|
| tt, 1.8 V | 27 | 0.34 | 0.04 | 0.72 | 1.82 | 0.04 | 5.32 | 5.27 | o21ai_1-R3 |
| tt, 1.8 V | 125 | 56.50 | 38.95 | 110.65 | 85.45 | 36.13 | 136.76 | 1.51 | o21ai_1-R4 |
| ff, 1.95 V | 125 | 85.08 | 46.41 | 179.55 | 966.66 | 66.25 | 2992.64 | 11.36 | o21ai_1-R5 |

### Leakage per state: llsc__o21ai_1

| design | inputs | tt, 1.8 V 27 C (o21ai_1-R3) | tt, 1.8 V 125 C (o21ai_1-R4) | ff, 1.95 V 125 C (o21ai_1-R5) |
|---|---|---|---|---|
| ours | A1=0 A2=0 B1=0 | 0.04 | 38.95 | 53.16 |
| ours | A1=0 A2=0 B1=1 | 0.30 | 110.65 | 179.55 |
| ours | A1=0 A2=1 B1=0 | 0.20 | 56.92 | 100.10 |
| ours | A1=0 A2=1 B1=1 | 0.37 | 49.10 | 54.67 |
| ours | A1=1 A2=0 B1=0 | 0.20 | 56.92 | 100.10 |
| ours | A1=1 A2=0 B1=1 | 0.72 | 41.25 | 46.51 |
| ours | A1=1 A2=1 B1=0 | 0.20 | 56.92 | 100.10 |
| ours | A1=1 A2=1 B1=1 | 0.72 | 41.24 | 46.41 |
| kit | A1=0 A2=0 B1=0 | 0.04 | 36.13 | 66.25 |
| kit | A1=0 A2=0 B1=1 | 0.37 | 111.50 | 356.35 |
| kit | A1=0 A2=1 B1=0 | 0.25 | 60.49 | 217.63 |
| kit | A1=0 A2=1 B1=1 | 5.32 | 136.76 | 2992.64 |
| kit | A1=1 A2=0 B1=0 | 0.25 | 60.49 | 217.64 |
| kit | A1=1 A2=0 B1=1 | 2.75 | 127.74 | 2347.62 |
| kit | A1=1 A2=1 B1=0 | 0.24 | 60.49 | 217.64 |
| kit | A1=1 A2=1 B1=1 | 5.32 | 90.01 | 1317.50 |

### Worse than the kit: llsc__o21ai_1

Summary: area: 1 figure, 1.60 times; delay: 24 figures, 1.01 to 2.62 times; transition: 24 figures, 1.03 to 2.66 times; leakage min: 1 figure, 1.08 times.

| figure | point | ours | kit | ours / kit | unit | run |
|---|---|---|---|---|---|---|
| area | - | 7.992 | 5.005 | 1.60 | um2 | o21ai_1-A |
| delay | tt, 0.0100 pF, A1 rise (A2=0 B1=1) -> Y fall | 163.647 | 159.490 | 1.03 | ps | o21ai_1-R1 |
| transition | tt, 0.0100 pF, A1 rise (A2=0 B1=1) -> Y fall | 123.250 | 120.242 | 1.03 | ps | o21ai_1-R1 |
| delay | tt, 0.0400 pF, A1 rise (A2=0 B1=1) -> Y fall | 366.037 | 349.580 | 1.05 | ps | o21ai_1-R1 |
| transition | tt, 0.0400 pF, A1 rise (A2=0 B1=1) -> Y fall | 390.098 | 371.907 | 1.05 | ps | o21ai_1-R1 |
| delay | tt, 0.0100 pF, A1 fall (A2=0 B1=1) -> Y rise | 704.590 | 328.534 | 2.14 | ps | o21ai_1-R1 |
| transition | tt, 0.0100 pF, A1 fall (A2=0 B1=1) -> Y rise | 705.690 | 292.639 | 2.41 | ps | o21ai_1-R1 |
| delay | tt, 0.0400 pF, A1 fall (A2=0 B1=1) -> Y rise | 1856.985 | 799.874 | 2.32 | ps | o21ai_1-R1 |
| transition | tt, 0.0400 pF, A1 fall (A2=0 B1=1) -> Y rise | 2189.500 | 940.984 | 2.33 | ps | o21ai_1-R1 |
| delay | tt, 0.0100 pF, A2 rise (A1=0 B1=1) -> Y fall | 171.548 | 147.661 | 1.16 | ps | o21ai_1-R1 |
| transition | tt, 0.0100 pF, A2 rise (A1=0 B1=1) -> Y fall | 125.733 | 106.064 | 1.19 | ps | o21ai_1-R1 |
| delay | tt, 0.0400 pF, A2 rise (A1=0 B1=1) -> Y fall | 365.682 | 323.796 | 1.13 | ps | o21ai_1-R1 |
| transition | tt, 0.0400 pF, A2 rise (A1=0 B1=1) -> Y fall | 379.490 | 333.588 | 1.14 | ps | o21ai_1-R1 |
| delay | tt, 0.0100 pF, A2 fall (A1=0 B1=1) -> Y rise | 749.610 | 318.066 | 2.36 | ps | o21ai_1-R1 |
| transition | tt, 0.0100 pF, A2 fall (A1=0 B1=1) -> Y rise | 705.782 | 292.663 | 2.41 | ps | o21ai_1-R1 |
| delay | tt, 0.0400 pF, A2 fall (A1=0 B1=1) -> Y rise | 1900.815 | 790.425 | 2.40 | ps | o21ai_1-R1 |
| transition | tt, 0.0400 pF, A2 fall (A1=0 B1=1) -> Y rise | 2188.747 | 941.120 | 2.33 | ps | o21ai_1-R1 |
| delay | tt, 0.0100 pF, B1 rise (A1=0 A2=1) -> Y fall | 173.085 | 144.810 | 1.20 | ps | o21ai_1-R1 |
| transition | tt, 0.0100 pF, B1 rise (A1=0 A2=1) -> Y fall | 129.137 | 115.199 | 1.12 | ps | o21ai_1-R1 |
| delay | tt, 0.0400 pF, B1 rise (A1=0 A2=1) -> Y fall | 367.167 | 319.800 | 1.15 | ps | o21ai_1-R1 |
| transition | tt, 0.0400 pF, B1 rise (A1=0 A2=1) -> Y fall | 379.475 | 333.453 | 1.14 | ps | o21ai_1-R1 |
| delay | tt, 0.0100 pF, B1 fall (A1=0 A2=1) -> Y rise | 364.316 | 234.862 | 1.55 | ps | o21ai_1-R1 |
| transition | tt, 0.0100 pF, B1 fall (A1=0 A2=1) -> Y rise | 343.298 | 192.808 | 1.78 | ps | o21ai_1-R1 |
| delay | tt, 0.0400 pF, B1 fall (A1=0 A2=1) -> Y rise | 929.473 | 569.705 | 1.63 | ps | o21ai_1-R1 |
| transition | tt, 0.0400 pF, B1 fall (A1=0 A2=1) -> Y rise | 1090.563 | 667.981 | 1.63 | ps | o21ai_1-R1 |
| delay | ss, 0.0100 pF, A1 rise (A2=0 B1=1) -> Y fall | 207.853 | 205.430 | 1.01 | ps | o21ai_1-R2 |
| transition | ss, 0.0100 pF, A1 rise (A2=0 B1=1) -> Y fall | 141.957 | 137.002 | 1.04 | ps | o21ai_1-R2 |
| delay | ss, 0.0400 pF, A1 rise (A2=0 B1=1) -> Y fall | 457.203 | 447.347 | 1.02 | ps | o21ai_1-R2 |
| transition | ss, 0.0400 pF, A1 rise (A2=0 B1=1) -> Y fall | 466.131 | 452.245 | 1.03 | ps | o21ai_1-R2 |
| delay | ss, 0.0100 pF, A1 fall (A2=0 B1=1) -> Y rise | 1471.728 | 617.166 | 2.38 | ps | o21ai_1-R2 |
| transition | ss, 0.0100 pF, A1 fall (A2=0 B1=1) -> Y rise | 1463.527 | 550.306 | 2.66 | ps | o21ai_1-R2 |
| delay | ss, 0.0400 pF, A1 fall (A2=0 B1=1) -> Y rise | 4032.214 | 1587.751 | 2.54 | ps | o21ai_1-R2 |
| transition | ss, 0.0400 pF, A1 fall (A2=0 B1=1) -> Y rise | 4617.495 | 1802.576 | 2.56 | ps | o21ai_1-R2 |
| delay | ss, 0.0100 pF, A2 rise (A1=0 B1=1) -> Y fall | 212.722 | 193.519 | 1.10 | ps | o21ai_1-R2 |
| transition | ss, 0.0100 pF, A2 rise (A1=0 B1=1) -> Y fall | 140.778 | 122.724 | 1.15 | ps | o21ai_1-R2 |
| delay | ss, 0.0400 pF, A2 rise (A1=0 B1=1) -> Y fall | 452.443 | 416.975 | 1.09 | ps | o21ai_1-R2 |
| transition | ss, 0.0400 pF, A2 rise (A1=0 B1=1) -> Y fall | 449.823 | 412.380 | 1.09 | ps | o21ai_1-R2 |
| delay | ss, 0.0100 pF, A2 fall (A1=0 B1=1) -> Y rise | 1542.479 | 593.666 | 2.60 | ps | o21ai_1-R2 |
| transition | ss, 0.0100 pF, A2 fall (A1=0 B1=1) -> Y rise | 1463.593 | 550.278 | 2.66 | ps | o21ai_1-R2 |
| delay | ss, 0.0400 pF, A2 fall (A1=0 B1=1) -> Y rise | 4102.047 | 1566.213 | 2.62 | ps | o21ai_1-R2 |
| transition | ss, 0.0400 pF, A2 fall (A1=0 B1=1) -> Y rise | 4618.036 | 1802.749 | 2.56 | ps | o21ai_1-R2 |
| delay | ss, 0.0100 pF, B1 rise (A1=0 A2=1) -> Y fall | 206.893 | 184.186 | 1.12 | ps | o21ai_1-R2 |
| transition | ss, 0.0100 pF, B1 rise (A1=0 A2=1) -> Y fall | 141.060 | 126.277 | 1.12 | ps | o21ai_1-R2 |
| delay | ss, 0.0400 pF, B1 rise (A1=0 A2=1) -> Y fall | 446.609 | 406.948 | 1.10 | ps | o21ai_1-R2 |
| transition | ss, 0.0400 pF, B1 rise (A1=0 A2=1) -> Y fall | 449.710 | 412.314 | 1.09 | ps | o21ai_1-R2 |
| delay | ss, 0.0100 pF, B1 fall (A1=0 A2=1) -> Y rise | 675.503 | 404.971 | 1.67 | ps | o21ai_1-R2 |
| transition | ss, 0.0100 pF, B1 fall (A1=0 A2=1) -> Y rise | 647.001 | 363.934 | 1.78 | ps | o21ai_1-R2 |
| delay | ss, 0.0400 pF, B1 fall (A1=0 A2=1) -> Y rise | 1880.387 | 1074.918 | 1.75 | ps | o21ai_1-R2 |
| transition | ss, 0.0400 pF, B1 fall (A1=0 A2=1) -> Y rise | 2163.630 | 1268.332 | 1.71 | ps | o21ai_1-R2 |
| leakage min | tt, 1.8 V, 125 C | 38.955 | 36.130 | 1.08 | pW | o21ai_1-R4 |

## Not measured

- Ours has no pin on its stored node, so its write delay is given as GATE->Z (and D->Z with GATE=1) at the 3-state output, not to an internal Q; the kit pair is measured at the same pin Z for the same reason.
- Switching energy and input capacitance are not in this datasheet (the Liberty files carry them; this report does not compare them).
- Leakage at the slow corner, at -40 C and at ff 1.95 V 27 C is not reported here (the request asks for tt 27 C, tt 125 C and ff 1.95 V 125 C).
- The bit-line current into Z with TE=0 is not counted in the cell's leakage (it is drawn from the line's driver); the 3-state output's off leakage as seen by a shared bit-line is a macro figure, not made here.
- The read bit-line of 128 strong latches is a lumped capacitance (its wire resistance and the other drivers' off currents are not in the delay runs).
- Only the nominal RC extraction exists (no min/max RC corners).
- Combinational cells: one assignment of the other inputs per arc (the first in binary order under which the input toggles the output, as the Liberty arcs take it); other assignments (e.g. AOI22's A1 with B1=1, B2=0) are not measured.
- Rows kept from the report's earlier runs (see the table "Rows and their runs") were not simulated again by the latest run; its wall time covers only the rows it made.

## Runs

| run | what | command | date | folder | seconds |
|---|---|---|---|---|---|
| A1 | cell sizes read (our GDS, the kit LEF); no simulation | `python -m char.datasheet --step-check` | 2026-12-18 00:29 UTC | - | 0.1 |
| X-dlxtp_1 | Magic pex extraction of sky130_fd_sc_hd__dlxtp_1 | `python -m char.datasheet --step-check (calls signoff.extract, mode pex)` | 2026-12-18 00:25 UTC | build/indep/datasheet/kit/extract/pex | 0.8 |
| X-einvp_1 | Magic pex extraction of sky130_fd_sc_hd__einvp_1 | `python -m char.datasheet --step-check (calls signoff.extract, mode pex)` | 2026-12-18 00:25 UTC | build/indep/datasheet/kit/extract/pex | 0.7 |
| X-einvp_2 | Magic pex extraction of sky130_fd_sc_hd__einvp_2 | `python -m char.datasheet --step-check (calls signoff.extract, mode pex)` | 2026-12-18 00:25 UTC | build/indep/datasheet/kit/extract/pex | 0.8 |
| X-einvp_4 | Magic pex extraction of sky130_fd_sc_hd__einvp_4 | `python -m char.datasheet --step-check (calls signoff.extract, mode pex)` | 2026-12-18 00:25 UTC | build/indep/datasheet/kit/extract/pex | 0.8 |
| X-einvp_8 | Magic pex extraction of sky130_fd_sc_hd__einvp_8 | `python -m char.datasheet --step-check (calls signoff.extract, mode pex)` | 2026-12-18 00:25 UTC | build/indep/datasheet/kit/extract/pex | 0.7 |
| R1 | drive currents and Z capacitance of the disabled strong latch at tt (tt, 1.8 V, 27 C) | `python -m char.datasheet --step-check` | 2026-12-18 00:25 UTC | build/indep/datasheet/pre_tt | 12.4 |
| R2 | Z capacitance of the disabled strong latch at ss (ss, 1.6 V, -40 C) | `python -m char.datasheet --step-check` | 2026-12-18 00:25 UTC | build/indep/datasheet/pre_ss | 0.8 |
| R3 | delays of llsc__dlxz_1 and its kit pair into 0.0200 pF at tt (tt, 1.8 V, 27 C) | `python -m char.datasheet --step-check` | 2026-12-18 00:27 UTC | build/indep/datasheet/delay_x1_tt_l0 | 25.4 |
| R4 | delays of llsc__dlxz_4 and its kit pair into 0.0200 pF at tt (tt, 1.8 V, 27 C) | `python -m char.datasheet --step-check` | 2026-12-18 00:27 UTC | build/indep/datasheet/delay_x4_tt_l0 | 45.6 |
| R5 | delays of llsc__dlxz_4 and its kit pair into 0.4340 pF at tt (tt, 1.8 V, 27 C) | `python -m char.datasheet --step-check` | 2026-12-18 00:25 UTC | build/indep/datasheet/delay_x4_tt_l1 | 42.8 |
| R6 | delays of llsc__dlxz_1 and its kit pair into 0.0200 pF at ss (ss, 1.6 V, -40 C) | `python -m char.datasheet --step-check` | 2026-12-18 00:27 UTC | build/indep/datasheet/delay_x1_ss_l0 | 24.6 |
| R7 | delays of llsc__dlxz_4 and its kit pair into 0.0200 pF at ss (ss, 1.6 V, -40 C) | `python -m char.datasheet --step-check` | 2026-12-18 00:28 UTC | build/indep/datasheet/delay_x4_ss_l0 | 52.4 |
| R8 | delays of llsc__dlxz_4 and its kit pair into 0.4340 pF at ss (ss, 1.6 V, -40 C) | `python -m char.datasheet --step-check` | 2026-12-18 00:25 UTC | build/indep/datasheet/delay_x4_ss_l1 | 43.5 |
| R9 | leakage of llsc__dlxz_1 and its kit pair at tt, 1.8 V, 27 C | `python -m char.datasheet --step-check` | 2026-12-18 00:26 UTC | build/indep/datasheet/leak_x1_tt_27C | 16.4 |
| R10 | leakage of llsc__dlxz_4 and its kit pair at tt, 1.8 V, 27 C | `python -m char.datasheet --step-check` | 2026-12-18 00:26 UTC | build/indep/datasheet/leak_x4_tt_27C | 30.9 |
| R11 | leakage of llsc__dlxz_1 and its kit pair at tt, 1.8 V, 125 C | `python -m char.datasheet --step-check` | 2026-12-18 00:26 UTC | build/indep/datasheet/leak_x1_tt_125C | 17.6 |
| R12 | leakage of llsc__dlxz_4 and its kit pair at tt, 1.8 V, 125 C | `python -m char.datasheet --step-check` | 2026-12-18 00:26 UTC | build/indep/datasheet/leak_x4_tt_125C | 27.3 |
| R13 | leakage of llsc__dlxz_1 and its kit pair at ff, 1.95 V, 125 C | `python -m char.datasheet --step-check` | 2026-12-18 00:26 UTC | build/indep/datasheet/leak_x1_ffhot_125C | 16.5 |
| R14 | leakage of llsc__dlxz_4 and its kit pair at ff, 1.95 V, 125 C | `python -m char.datasheet --step-check` | 2026-12-18 00:27 UTC | build/indep/datasheet/leak_x4_ffhot_125C | 28.3 |
| buf_2-A | cell sizes of llsc__buf_2 and sky130_fd_sc_hd__buf_2 read (our GDS, the kit LEF); no simulation | `python -m char.datasheet --cells llsc__buf_2 --jobs 2` | 2026-12-18 03:42 UTC | - | 0.0 |
| buf_2-X | Magic pex extraction of sky130_fd_sc_hd__buf_2 | `python -m char.datasheet --cells llsc__buf_2 --jobs 2 (calls signoff.extract, mode pex)` | 2026-12-18 03:42 UTC | build/indep/datasheet/buf_2/kit/extract/pex | 0.4 |
| buf_2-R1 | delays of llsc__buf_2 and sky130_fd_sc_hd__buf_2 at tt (tt, 1.8 V, 27 C) | `python -m char.datasheet --cells llsc__buf_2 --jobs 2` | 2026-12-18 03:42 UTC | build/indep/datasheet/buf_2/delay_tt | 0.3 |
| buf_2-R2 | delays of llsc__buf_2 and sky130_fd_sc_hd__buf_2 at ss (ss, 1.6 V, -40 C) | `python -m char.datasheet --cells llsc__buf_2 --jobs 2` | 2026-12-18 03:42 UTC | build/indep/datasheet/buf_2/delay_ss | 0.4 |
| buf_2-R3 | leakage of llsc__buf_2 and sky130_fd_sc_hd__buf_2 at tt, 1.8 V, 27 C | `python -m char.datasheet --cells llsc__buf_2 --jobs 2` | 2026-12-18 03:42 UTC | build/indep/datasheet/buf_2/leak_tt_27C | 0.2 |
| buf_2-R4 | leakage of llsc__buf_2 and sky130_fd_sc_hd__buf_2 at tt, 1.8 V, 125 C | `python -m char.datasheet --cells llsc__buf_2 --jobs 2` | 2026-12-18 03:42 UTC | build/indep/datasheet/buf_2/leak_tt_125C | 0.2 |
| buf_2-R5 | leakage of llsc__buf_2 and sky130_fd_sc_hd__buf_2 at ff, 1.95 V, 125 C | `python -m char.datasheet --cells llsc__buf_2 --jobs 2` | 2026-12-18 03:42 UTC | build/indep/datasheet/buf_2/leak_ffhot_125C | 0.2 |
| nand2_1-A | cell sizes of llsc__nand2_1 and sky130_fd_sc_hd__nand2_1 read (our GDS, the kit LEF); no simulation | `python -m char.datasheet --cells llsc__nand2_1 llsc__a22oi_1 llsc__o21ai_1 --jobs 2 --step-check` | 2026-12-18 03:48 UTC | - | 0.0 |
| nand2_1-X | Magic pex extraction of sky130_fd_sc_hd__nand2_1 | `python -m char.datasheet --cells llsc__nand2_1 llsc__a22oi_1 llsc__o21ai_1 --jobs 2 --step-check (calls signoff.extract, mode pex)` | 2026-12-18 03:48 UTC | build/indep/datasheet/nand2_1/kit/extract/pex | 0.4 |
| nand2_1-R1 | delays of llsc__nand2_1 and sky130_fd_sc_hd__nand2_1 at tt (tt, 1.8 V, 27 C) | `python -m char.datasheet --cells llsc__nand2_1 llsc__a22oi_1 llsc__o21ai_1 --jobs 2 --step-check` | 2026-12-18 03:48 UTC | build/indep/datasheet/nand2_1/delay_tt | 0.5 |
| nand2_1-R2 | delays of llsc__nand2_1 and sky130_fd_sc_hd__nand2_1 at ss (ss, 1.6 V, -40 C) | `python -m char.datasheet --cells llsc__nand2_1 llsc__a22oi_1 llsc__o21ai_1 --jobs 2 --step-check` | 2026-12-18 03:48 UTC | build/indep/datasheet/nand2_1/delay_ss | 0.5 |
| nand2_1-R3 | leakage of llsc__nand2_1 and sky130_fd_sc_hd__nand2_1 at tt, 1.8 V, 27 C | `python -m char.datasheet --cells llsc__nand2_1 llsc__a22oi_1 llsc__o21ai_1 --jobs 2 --step-check` | 2026-12-18 03:48 UTC | build/indep/datasheet/nand2_1/leak_tt_27C | 0.3 |
| nand2_1-R4 | leakage of llsc__nand2_1 and sky130_fd_sc_hd__nand2_1 at tt, 1.8 V, 125 C | `python -m char.datasheet --cells llsc__nand2_1 llsc__a22oi_1 llsc__o21ai_1 --jobs 2 --step-check` | 2026-12-18 03:48 UTC | build/indep/datasheet/nand2_1/leak_tt_125C | 0.3 |
| nand2_1-R5 | leakage of llsc__nand2_1 and sky130_fd_sc_hd__nand2_1 at ff, 1.95 V, 125 C | `python -m char.datasheet --cells llsc__nand2_1 llsc__a22oi_1 llsc__o21ai_1 --jobs 2 --step-check` | 2026-12-18 03:48 UTC | build/indep/datasheet/nand2_1/leak_ffhot_125C | 0.2 |
| a22oi_1-A | cell sizes of llsc__a22oi_1 and sky130_fd_sc_hd__a22oi_1 read (our GDS, the kit LEF); no simulation | `python -m char.datasheet --cells llsc__nand2_1 llsc__a22oi_1 llsc__o21ai_1 --jobs 2 --step-check` | 2026-12-18 03:48 UTC | - | 0.0 |
| a22oi_1-X | Magic pex extraction of sky130_fd_sc_hd__a22oi_1 | `python -m char.datasheet --cells llsc__nand2_1 llsc__a22oi_1 llsc__o21ai_1 --jobs 2 --step-check (calls signoff.extract, mode pex)` | 2026-12-18 03:48 UTC | build/indep/datasheet/a22oi_1/kit/extract/pex | 0.5 |
| a22oi_1-R1 | delays of llsc__a22oi_1 and sky130_fd_sc_hd__a22oi_1 at tt (tt, 1.8 V, 27 C) | `python -m char.datasheet --cells llsc__nand2_1 llsc__a22oi_1 llsc__o21ai_1 --jobs 2 --step-check` | 2026-12-18 03:48 UTC | build/indep/datasheet/a22oi_1/delay_tt | 2.3 |
| a22oi_1-R2 | delays of llsc__a22oi_1 and sky130_fd_sc_hd__a22oi_1 at ss (ss, 1.6 V, -40 C) | `python -m char.datasheet --cells llsc__nand2_1 llsc__a22oi_1 llsc__o21ai_1 --jobs 2 --step-check` | 2026-12-18 03:48 UTC | build/indep/datasheet/a22oi_1/delay_ss | 1.9 |
| a22oi_1-R3 | leakage of llsc__a22oi_1 and sky130_fd_sc_hd__a22oi_1 at tt, 1.8 V, 27 C | `python -m char.datasheet --cells llsc__nand2_1 llsc__a22oi_1 llsc__o21ai_1 --jobs 2 --step-check` | 2026-12-18 03:48 UTC | build/indep/datasheet/a22oi_1/leak_tt_27C | 1.3 |
| a22oi_1-R4 | leakage of llsc__a22oi_1 and sky130_fd_sc_hd__a22oi_1 at tt, 1.8 V, 125 C | `python -m char.datasheet --cells llsc__nand2_1 llsc__a22oi_1 llsc__o21ai_1 --jobs 2 --step-check` | 2026-12-18 03:48 UTC | build/indep/datasheet/a22oi_1/leak_tt_125C | 1.1 |
| a22oi_1-R5 | leakage of llsc__a22oi_1 and sky130_fd_sc_hd__a22oi_1 at ff, 1.95 V, 125 C | `python -m char.datasheet --cells llsc__nand2_1 llsc__a22oi_1 llsc__o21ai_1 --jobs 2 --step-check` | 2026-12-18 03:48 UTC | build/indep/datasheet/a22oi_1/leak_ffhot_125C | 1.3 |
| o21ai_1-A | cell sizes of llsc__o21ai_1 and sky130_fd_sc_hd__o21ai_1 read (our GDS, the kit LEF); no simulation | `python -m char.datasheet --cells llsc__nand2_1 llsc__a22oi_1 llsc__o21ai_1 --jobs 2 --step-check` | 2026-12-18 03:48 UTC | - | 0.0 |
| o21ai_1-X | Magic pex extraction of sky130_fd_sc_hd__o21ai_1 | `python -m char.datasheet --cells llsc__nand2_1 llsc__a22oi_1 llsc__o21ai_1 --jobs 2 --step-check (calls signoff.extract, mode pex)` | 2026-12-18 03:48 UTC | build/indep/datasheet/o21ai_1/kit/extract/pex | 0.4 |
| o21ai_1-R1 | delays of llsc__o21ai_1 and sky130_fd_sc_hd__o21ai_1 at tt (tt, 1.8 V, 27 C) | `python -m char.datasheet --cells llsc__nand2_1 llsc__a22oi_1 llsc__o21ai_1 --jobs 2 --step-check` | 2026-12-18 03:48 UTC | build/indep/datasheet/o21ai_1/delay_tt | 1.0 |
| o21ai_1-R2 | delays of llsc__o21ai_1 and sky130_fd_sc_hd__o21ai_1 at ss (ss, 1.6 V, -40 C) | `python -m char.datasheet --cells llsc__nand2_1 llsc__a22oi_1 llsc__o21ai_1 --jobs 2 --step-check` | 2026-12-18 03:48 UTC | build/indep/datasheet/o21ai_1/delay_ss | 1.0 |
| o21ai_1-R3 | leakage of llsc__o21ai_1 and sky130_fd_sc_hd__o21ai_1 at tt, 1.8 V, 27 C | `python -m char.datasheet --cells llsc__nand2_1 llsc__a22oi_1 llsc__o21ai_1 --jobs 2 --step-check` | 2026-12-18 03:48 UTC | build/indep/datasheet/o21ai_1/leak_tt_27C | 0.5 |
| o21ai_1-R4 | leakage of llsc__o21ai_1 and sky130_fd_sc_hd__o21ai_1 at tt, 1.8 V, 125 C | `python -m char.datasheet --cells llsc__nand2_1 llsc__a22oi_1 llsc__o21ai_1 --jobs 2 --step-check` | 2026-12-18 03:48 UTC | build/indep/datasheet/o21ai_1/leak_tt_125C | 0.4 |
| o21ai_1-R5 | leakage of llsc__o21ai_1 and sky130_fd_sc_hd__o21ai_1 at ff, 1.95 V, 125 C | `python -m char.datasheet --cells llsc__nand2_1 llsc__a22oi_1 llsc__o21ai_1 --jobs 2 --step-check` | 2026-12-18 03:48 UTC | build/indep/datasheet/o21ai_1/leak_ffhot_125C | 0.4 |
