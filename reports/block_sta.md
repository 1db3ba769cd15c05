# Block STA: read delay through a shared bit-line

Made by `python -m block.sta --report reports/block_sta.md` on 2026-12-17 20:33 UTC (0.8 s; OpenSTA 3.1.0, OpenROAD 26Q2). Inputs: the routed block of `python -m block.run` (build/block/results/.../6_final.odb and 6_final.v), the merged Liberty of each corner (build/lib/<library>__<corner>.lib, `python -m views.merge` from the committed cells/*/*.lib) and block/constraint.sdc. Parasitics are estimated from global routing with the platform's layer RC (not an extraction of the detailed routes).

Read delay of a path: its arrival at q[b] minus the SDC input delay on te[w], for the path te[w] rising -> latch TE -> Z -> bit-line -> buffer A -> X -> q[b]. The corner's read delay is the largest over every word, bit and read value (Z rising and falling); the row gives that worst path. Every path was checked against the latch's and the buffer's Liberty tables (block/sta.py, checks a to d) before it was counted. The STA columns are OpenSTA's arc delays on that path, with the late derate 1.05 (spec block.derates.late); the table columns are the Liberty tables at the slew and capacitance STA reports there.

| corner | process, VDD, T | rc | read delay (ps) | worst path | TE->Z, STA (ps) | TE->Z table (ps) | buffer A->X, STA (ps) | buffer table (ps) | bit-line cap (fF) | read paths | setup WNS (ns) | hold WNS (ns) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | tt, 1.8 V, 27 C | nom | 1148.8 | te[3]->lat_w3_b1/Z->bl1->rbuf_b1->q[1] (1 read) | 862.0 | 821.0 | 285.8 | 272.3 | 8.74 | 16 | 14.851 | 4.175 |
| ss | ss, 1.6 V, -40 C | nom | 2350.8 | te[3]->lat_w3_b1/Z->bl1->rbuf_b1->q[1] (1 read) | 1557.2 | 1483.1 | 792.7 | 755.1 | 8.61 | 16 | 13.649 | 4.228 |
| ffhot | ff, 1.95 V, 125 C | nom | 756.6 | te[0]->lat_w0_b1/Z->bl1->rbuf_b1->q[1] (1 read) | 589.4 | 561.3 | 166.4 | 158.6 | 8.86 | 16 | 15.243 | 4.167 |

Not timed (check_setup): 8 unclocked register/latch pins, 8 unconstrained endpoints; the latch write checks are not timed (the GATE lines are plain input ports in this SDC).
