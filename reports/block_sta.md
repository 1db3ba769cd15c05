# Block STA: read delay from the read address through the decoder and a shared bit-line, max transition and max capacitance

Made by `python -m block.sta --report reports/block_sta.md` on 2026-12-18 04:41 UTC (0.9 s; OpenSTA 3.1.0, OpenROAD 26Q2). Inputs: the routed block of `python -m block.run` (build/block/results/.../6_final.odb and 6_final.v), the merged Liberty of each corner (build/lib/<library>__<corner>.lib, `python -m views.merge` from the committed cells/*/*.lib) and block/constraint.sdc. Parasitics are estimated from global routing with the platform's layer RC (not an extraction of the detailed routes). Each bit's latches, repeaters and read buffer are placed as one column (block/place_columns.tcl), so each bit-line and segment is a short line. Each bit-line is split into 2 segments of 2 latches; a repeater (llsc__dlxz_4, held transparent, enabled by the segment's decoded select) joins each segment to the bit-line. The word selects (te), segment selects (ts) and write enables are decoded inside the block from raddr / re and waddr / we by llsc__nand2_1, llsc__a22oi_1 and llsc__o21ai_1 (block/gen.py).

Read delay of a path: its arrival at q[b] minus the SDC input delay on raddr and re, for the paths raddr[i] or re -> decoder gates -> latch TE rising -> Z -> (segment -> repeater D -> Z ->) bit-line -> buffer A -> X -> q[b] of every word, and on split bit-lines raddr[i] or re -> decoder gates -> repeater TE rising -> Z -> bit-line -> buffer -> q[b] of every segment (a read needs both enables). The enabled driver's load is the capacitance on its Z (the segment, or the bit-line). The corner's read delay is the largest over every word, segment, bit and read value (Z rising and falling); the row gives that worst path. Every path was checked against the Liberty table of each of its arcs (decoder gates, enable, repeater, buffer; block/sta.py, checks a to e) before it was counted. The STA columns are OpenSTA's arc delays on that path, with the late derate 1.05 (spec block.derates.late); the table columns are the Liberty tables at the slew and capacitance STA reports there.

| corner | process, VDD, T | rc | read delay (ps) | worst path | decoder, STA (ps) | decoder tables (ps) | TE->Z, STA (ps) | TE->Z table (ps) | repeater D->Z, STA (ps) | repeater table (ps) | buffer A->X, STA (ps) | buffer table (ps) | enabled driver load (fF) | bit-line cap (fF) | read paths | setup WNS (ns) | hold WNS (ns) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | tt, 1.8 V, 27 C | nom | 2617.7 | re->inv_re->dec_and_ra0_re_to_nand_ra1_n_ra0_re->dec_nand_ra1_n_ra0_re->dec_te_w1->lat_w1_b1/TE->Z->rep_s0_b1->rbuf_b1->q[1] (0 read) | 1152.3 | 1098.2 | 155.2 | 147.9 | 1078.1 | 1026.9 | 229.8 | 219.0 | 3.89 | 7.19 | 24 | 13.257 | 4.684 |
| ss | ss, 1.6 V, -40 C | nom | 4570.1 | re->inv_re->dec_and_ra0_re_to_nand_ra1_n_ra0_re->dec_nand_ra1_n_ra0_re->dec_te_w1->lat_w1_b1/TE->Z->rep_s0_b1->rbuf_b1->q[1] (0 read) | 1861.9 | 1774.0 | 291.1 | 277.3 | 2016.7 | 1920.8 | 398.2 | 379.4 | 3.74 | 7.07 | 24 | 11.201 | 5.006 |
| ffhot | ff, 1.95 V, 125 C | nom | 1916.4 | re->inv_re->dec_and_ra0_re_to_nand_ra1_n_ra0_re->dec_nand_ra1_n_ra0_re->dec_te_w1->lat_w1_b1/TE->Z->rep_s0_b1->rbuf_b1->q[1] (0 read) | 913.3 | 870.6 | 113.0 | 107.7 | 718.9 | 684.8 | 168.8 | 160.9 | 4.03 | 7.31 | 24 | 13.994 | 4.560 |

Max transition and max capacitance: every pin OpenSTA checks (report_check_types), each against the least of its Liberty limit (pin max_transition / max_capacitance, else the library's default_max_transition) and the spec's block limits (1.5 ns, 0.2 pF, set on the design by the SDC); the gate fails a corner with a pin over its limit. The Liberty gives the Z pin of llsc__dlxz_1, llsc__dlxz_4 no capacitance, so the off-state capacitance of the other drivers on a shared net is not in the loads below (the list of what is not met). Worst slack of each check, the pin and its value and limit:

| corner | max transition worst slack (ns) | pin | transition (ns) | limit (ns) | pins | max capacitance worst slack (fF) | pin | capacitance (fF) | limit (fF) | pins | over a limit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.982954 | lat_w2_b0/Z | 0.517045 | 1.500000 | 204 | 11.869 | lat_w2_b0/Z | 4.199 | 16.068 | 56 | none |
| ss | 0.610636 | lat_w3_b0/Z | 0.889364 | 1.500000 | 204 | 4.018 | lat_w2_b0/Z | 4.047 | 8.065 | 56 | none |
| ffhot | 1.113877 | lat_w2_b0/Z | 0.386123 | 1.500000 | 204 | 19.003 | lat_w2_b0/Z | 4.332 | 23.334 | 56 | none |

Not timed (check_setup): 12 unclocked register/latch pins, 12 unconstrained endpoints; the latch write checks are not timed (the decoded GATE lines are not clocks in this SDC).
