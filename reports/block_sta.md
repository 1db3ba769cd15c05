# Block STA: read delay from the read address through the decoder and a shared bit-line, max transition and max capacitance

Made by `python -m block.sta --report reports/block_sta.md` on 2026-12-18 11:01 UTC (1.0 s; OpenSTA 3.1.0, OpenROAD 26Q2). Inputs: the routed block of `python -m block.run` (build/block/results/.../6_final.odb and 6_final.v), the merged Liberty of each corner (build/lib/<library>__<corner>.lib, `python -m views.merge` from the committed cells/*/*.lib) and block/constraint.sdc. Parasitics are estimated from global routing with the platform's layer RC (not an extraction of the detailed routes). Each bit's latches, repeaters and read buffer are placed as one column (block/place_columns.tcl), so each bit-line and segment is a short line. Each bit-line is split into 2 segments of 2 latches; a repeater (llsc__dlxz_4, held transparent, enabled by the segment's decoded select) joins each segment to the bit-line. The word selects (te), segment selects (ts) and write enables are decoded inside the block from raddr / re and waddr / we by llsc__inv_1, llsc__nand2_1, llsc__a22oi_1 and llsc__o21ai_1 (block/gen.py).

Read delay of a path: its arrival at q[b] minus the SDC input delay on raddr and re, for the paths raddr[i] or re -> decoder gates -> latch TE rising -> Z -> (segment -> repeater D -> Z ->) bit-line -> buffer A -> X -> q[b] of every word, and on split bit-lines raddr[i] or re -> decoder gates -> repeater TE rising -> Z -> bit-line -> buffer -> q[b] of every segment (a read needs both enables). The enabled driver's load is the capacitance on its Z (the segment, or the bit-line). The corner's read delay is the largest over every word, segment, bit and read value (Z rising and falling); the row gives that worst path. Every path was checked against the Liberty table of each of its arcs (decoder gates, enable, repeater, buffer; block/sta.py, checks a to e) before it was counted. The STA columns are OpenSTA's arc delays on that path, with the late derate 1.05 (spec block.derates.late); the table columns are the Liberty tables at the slew and capacitance STA reports there.

| corner | process, VDD, T | rc | read delay (ps) | worst path | decoder, STA (ps) | decoder tables (ps) | TE->Z, STA (ps) | TE->Z table (ps) | repeater D->Z, STA (ps) | repeater table (ps) | buffer A->X, STA (ps) | buffer table (ps) | enabled driver load (fF) | bit-line cap (fF) | read paths | setup WNS (ns) | hold WNS (ns) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | tt, 1.8 V, 27 C | nom | 2343.0 | re->inv_re->dec_and_ra0_re_to_nand_ra1_ra0_re->dec_nand_ra1_ra0_re->dec_te_w3->lat_w3_b1/TE->Z->rep_s1_b1->rbuf_b1->q[1] (0 read) | 887.5 | 845.8 | 149.8 | 142.7 | 1079.0 | 1027.6 | 224.8 | 214.3 | 4.02 | 7.19 | 24 | 13.520 | 4.517 |
| ss | ss, 1.6 V, -40 C | nom | 4169.8 | raddr[0]->inv_ra0->dec_and_ra0_re_to_nand_ra1_ra0_re->dec_nand_ra1_ra0_re->dec_te_w3->lat_w3_b1/TE->Z->rep_s1_b1->rbuf_b1->q[1] (0 read) | 1479.8 | 1409.7 | 275.2 | 262.2 | 2014.5 | 1918.7 | 398.6 | 379.8 | 3.86 | 7.07 | 24 | 11.626 | 4.748 |
| ffhot | ff, 1.95 V, 125 C | nom | 1691.5 | re->inv_re->dec_and_ra0_re_to_nand_ra1_ra0_re->dec_nand_ra1_ra0_re->dec_te_w3->lat_w3_b1/TE->Z->rep_s1_b1->rbuf_b1->q[1] (0 read) | 696.9 | 664.3 | 111.9 | 106.6 | 719.4 | 685.2 | 161.3 | 153.8 | 4.16 | 7.31 | 24 | 14.205 | 4.444 |

Max transition and max capacitance: every pin OpenSTA checks (report_check_types), each against the least of its Liberty limit (pin max_transition / max_capacitance, else the library's default_max_transition) and the spec's block limits (1.5 ns, 0.2 pF, set on the design by the SDC); the gate fails a corner with a pin over its limit. The Liberty gives the Z pin of llsc__dlxz_1, llsc__dlxz_4 no capacitance, so the off-state capacitance of the other drivers on a shared net is not in the loads below (the list of what is not met). Worst slack of each check, the pin and its value and limit:

| corner | max transition worst slack (ns) | pin | transition (ns) | limit (ns) | pins | max capacitance worst slack (fF) | pin | capacitance (fF) | limit (fF) | pins | over a limit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.982943 | lat_w2_b0/Z | 0.517057 | 1.500000 | 188 | 11.869 | lat_w2_b0/Z | 4.199 | 16.068 | 56 | none |
| ss | 0.610645 | lat_w3_b0/Z | 0.889355 | 1.500000 | 188 | 4.018 | lat_w2_b0/Z | 4.047 | 8.065 | 56 | none |
| ffhot | 1.113940 | lat_w2_b0/Z | 0.386060 | 1.500000 | 188 | 19.003 | lat_w2_b0/Z | 4.332 | 23.334 | 56 | none |

Not timed (check_setup): 12 unclocked register/latch pins, 12 unconstrained endpoints; the latch write checks are not timed (the decoded GATE lines are not clocks in this SDC).
