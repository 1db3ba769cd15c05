# Block STA: read delay through a shared bit-line, max transition and max capacitance

Made by `python -m block.sta --report reports/block_sta.md` on 2026-12-17 23:27 UTC (0.9 s; OpenSTA 3.1.0, OpenROAD 26Q2). Inputs: the routed block of `python -m block.run` (build/block/results/.../6_final.odb and 6_final.v), the merged Liberty of each corner (build/lib/<library>__<corner>.lib, `python -m views.merge` from the committed cells/*/*.lib) and block/constraint.sdc. Parasitics are estimated from global routing with the platform's layer RC (not an extraction of the detailed routes). Each bit's latches and read buffer are placed as one column (block/place_columns.tcl), so each bit-line is a short line.

Read delay of a path: its arrival at q[b] minus the SDC input delay on te[w], for the path te[w] rising -> latch TE -> Z -> bit-line -> buffer A -> X -> q[b]. The corner's read delay is the largest over every word, bit and read value (Z rising and falling); the row gives that worst path. Every path was checked against the latch's and the buffer's Liberty tables (block/sta.py, checks a to d) before it was counted. The STA columns are OpenSTA's arc delays on that path, with the late derate 1.05 (spec block.derates.late); the table columns are the Liberty tables at the slew and capacitance STA reports there.

| corner | process, VDD, T | rc | read delay (ps) | worst path | TE->Z, STA (ps) | TE->Z table (ps) | buffer A->X, STA (ps) | buffer table (ps) | bit-line cap (fF) | read paths | setup WNS (ns) | hold WNS (ns) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | tt, 1.8 V, 27 C | nom | 874.6 | te[0]->lat_w0_b0/Z->bl0->rbuf_b0->q[0] (1 read) | 625.4 | 595.6 | 248.5 | 236.8 | 5.33 | 16 | 15.125 | 4.174 |
| ss | ss, 1.6 V, -40 C | nom | 1734.6 | te[0]->lat_w0_b0/Z->bl0->rbuf_b0->q[0] (1 read) | 1108.8 | 1056.0 | 625.1 | 595.5 | 5.20 | 16 | 14.265 | 4.227 |
| ffhot | ff, 1.95 V, 125 C | nom | 588.1 | te[2]->lat_w2_b0/Z->bl0->rbuf_b0->q[0] (1 read) | 432.2 | 411.6 | 155.3 | 148.0 | 5.45 | 16 | 15.412 | 4.167 |

Max transition and max capacitance: every pin OpenSTA checks (report_check_types), each against the least of its Liberty limit (pin max_transition / max_capacitance, else the library's default_max_transition) and the spec's block limits (1.5 ns, 0.2 pF, set on the design by the SDC); the gate fails a corner with a pin over its limit. Worst slack of each check, the pin and its value and limit:

| corner | max transition worst slack (ns) | pin | transition (ns) | limit (ns) | pins | max capacitance worst slack (fF) | pin | capacitance (fF) | limit (fF) | pins | over a limit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.881076 | lat_w0_b0/Z | 0.618924 | 1.500000 | 68 | 10.640 | lat_w0_b0/Z | 5.327 | 15.967 | 20 | none |
| ss | 0.422135 | lat_w0_b0/Z | 1.077865 | 1.500000 | 68 | 2.778 | lat_w0_b0/Z | 5.197 | 7.974 | 20 | none |
| ffhot | 1.041444 | lat_w1_b0/Z | 0.458556 | 1.500000 | 68 | 17.775 | lat_w0_b0/Z | 5.446 | 23.221 | 20 | none |

Not timed (check_setup): 8 unclocked register/latch pins, 8 unconstrained endpoints; the latch write checks are not timed (the GATE lines are plain input ports in this SDC).
