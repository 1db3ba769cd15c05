# Block STA: read delay through a shared bit-line, max transition and max capacitance

Made by `python -m block.sta --report reports/block_sta.md` on 2026-12-18 01:02 UTC (1.0 s; OpenSTA 3.1.0, OpenROAD 26Q2). Inputs: the routed block of `python -m block.run` (build/block/results/.../6_final.odb and 6_final.v), the merged Liberty of each corner (build/lib/<library>__<corner>.lib, `python -m views.merge` from the committed cells/*/*.lib) and block/constraint.sdc. Parasitics are estimated from global routing with the platform's layer RC (not an extraction of the detailed routes). Each bit's latches, repeaters and read buffer are placed as one column (block/place_columns.tcl), so each bit-line and segment is a short line. Each bit-line is split into 2 segments of 2 latches; a repeater (llsc__dlxz_4, held transparent, enabled by the segment's ts port) joins each segment to the bit-line.

Read delay of a path: its arrival at q[b] minus the SDC input delay on te[w], for the path te[w] rising -> latch TE -> Z -> (segment -> repeater D -> Z ->) bit-line -> buffer A -> X -> q[b]. The latch load is the capacitance on the latch's Z (its segment, or the bit-line when it is not split). The corner's read delay is the largest over every word, bit and read value (Z rising and falling); the row gives that worst path. Every path was checked against the latch's, the repeater's and the buffer's Liberty tables (block/sta.py, checks a to d) before it was counted. The STA columns are OpenSTA's arc delays on that path, with the late derate 1.05 (spec block.derates.late); the table columns are the Liberty tables at the slew and capacitance STA reports there.

| corner | process, VDD, T | rc | read delay (ps) | worst path | TE->Z, STA (ps) | TE->Z table (ps) | repeater D->Z, STA (ps) | repeater table (ps) | buffer A->X, STA (ps) | buffer table (ps) | latch load (fF) | bit-line cap (fF) | read paths | setup WNS (ns) | hold WNS (ns) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | tt, 1.8 V, 27 C | nom | 1453.3 | te[2]->lat_w2_b1/Z->bl1_s1->rep_s1_b1->bl1->rbuf_b1->q[1] (0 read) | 157.1 | 149.7 | 1072.4 | 1021.3 | 222.8 | 212.4 | 5.21 | 5.57 | 16 | 14.399 | 4.164 |
| ss | ss, 1.6 V, -40 C | nom | 2603.0 | te[2]->lat_w2_b1/Z->bl1_s1->rep_s1_b1->bl1->rbuf_b1->q[1] (0 read) | 196.7 | 187.4 | 2008.8 | 1913.2 | 396.4 | 377.7 | 5.06 | 5.45 | 16 | 13.169 | 4.213 |
| ffhot | ff, 1.95 V, 125 C | nom | 1006.8 | te[2]->lat_w2_b1/Z->bl1_s1->rep_s1_b1->bl1->rbuf_b1->q[1] (0 read) | 130.6 | 124.5 | 712.9 | 679.0 | 162.3 | 154.7 | 5.36 | 5.69 | 16 | 14.883 | 4.153 |

Max transition and max capacitance: every pin OpenSTA checks (report_check_types), each against the least of its Liberty limit (pin max_transition / max_capacitance, else the library's default_max_transition) and the spec's block limits (1.5 ns, 0.2 pF, set on the design by the SDC); the gate fails a corner with a pin over its limit. The Liberty gives the Z pin of llsc__dlxz_1, llsc__dlxz_4 no capacitance, so the off-state capacitance of the other drivers on a shared net is not in the loads below (the list of what is not met). Worst slack of each check, the pin and its value and limit:

| corner | max transition worst slack (ns) | pin | transition (ns) | limit (ns) | pins | max capacitance worst slack (fF) | pin | capacitance (fF) | limit (fF) | pins | over a limit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.896991 | lat_w2_b1/Z | 0.603009 | 1.500000 | 94 | 10.838 | lat_w2_b1/Z | 5.230 | 16.068 | 26 | none |
| ss | 0.453496 | lat_w2_b1/Z | 1.046504 | 1.500000 | 94 | 2.986 | lat_w2_b1/Z | 5.078 | 8.065 | 26 | none |
| ffhot | 1.053444 | lat_w2_b1/Z | 0.446556 | 1.500000 | 94 | 17.971 | lat_w2_b1/Z | 5.364 | 23.334 | 26 | none |

Not timed (check_setup): 12 unclocked register/latch pins, 12 unconstrained endpoints; the latch write checks are not timed (the GATE lines are plain input ports in this SDC).
