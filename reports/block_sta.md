# Block STA: read delay from the read address through the decoder and a shared bit-line, max transition and max capacitance

Made by `python -m block.sta --report reports/block_sta.md` on 2026-12-19 01:57 UTC (1.1 s; OpenSTA 3.1.0, OpenROAD 26Q2). Inputs: the routed block of `python -m block.run` (build/block/results/.../6_final.odb and 6_final.v), the merged Liberty of each corner (build/lib/<library>__<corner>.lib, `python -m views.merge` from the committed cells/*/*.lib) and block/constraint.sdc. Parasitics are estimated from global routing with the platform's layer RC (not an extraction of the detailed routes). Each bit's latches, repeaters and read buffer are placed as one column (block/place_columns.tcl), so each bit-line and segment is a short line. Each bit-line is split into 2 segments of 2 latches; a repeater (llsc__dlxz_4, held transparent, enabled by the segment's decoded select) joins each segment to the bit-line. The word selects (te), segment selects (ts) and write enables are decoded inside the block from raddr / re and waddr / we by llsc__inv_1, llsc__nand2_1, llsc__a22oi_1 and llsc__o21ai_1 (block/gen.py).

Read delay of a path: its arrival at q[b] minus the SDC input delay on raddr and re, for the paths raddr[i] or re -> decoder gates -> latch TE rising -> Z -> (segment -> repeater D -> Z ->) bit-line -> buffer A -> X -> q[b] of every word, and on split bit-lines raddr[i] or re -> decoder gates -> repeater TE rising -> Z -> bit-line -> buffer -> q[b] of every segment (a read needs both enables). The enabled driver's load is the capacitance on its Z (the segment, or the bit-line). The corner's read delay is the largest over every word, segment, bit and read value (Z rising and falling); the row gives that worst path. Every path was checked against the Liberty table of each of its arcs (decoder gates, enable, repeater, buffer; block/sta.py, checks a to e) before it was counted. The STA columns are OpenSTA's arc delays on that path, with the late derate 1.05 (spec block.derates.late); the table columns are the Liberty tables at the slew and capacitance STA reports there.

| corner | process, VDD, T | rc | read delay (ps) | worst path | decoder, STA (ps) | decoder tables (ps) | TE->Z, STA (ps) | TE->Z table (ps) | repeater D->Z, STA (ps) | repeater table (ps) | buffer A->X, STA (ps) | buffer table (ps) | enabled driver load (fF) | bit-line cap (fF) | read paths | setup WNS (ns) | hold WNS (ns) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | tt, 1.8 V, 27 C | nom | 2343.0 | re->inv_re->dec_and_ra0_re_to_nand_ra1_ra0_re->dec_nand_ra1_ra0_re->dec_te_w3->lat_w3_b1/TE->Z->rep_s1_b1->rbuf_b1->q[1] (0 read) | 887.5 | 845.8 | 149.8 | 142.7 | 1079.0 | 1027.6 | 224.9 | 214.3 | 4.02 | 7.19 | 24 | 13.520 | 4.517 |
| ss | ss, 1.6 V, -40 C | nom | 4169.8 | raddr[0]->inv_ra0->dec_and_ra0_re_to_nand_ra1_ra0_re->dec_nand_ra1_ra0_re->dec_te_w3->lat_w3_b1/TE->Z->rep_s1_b1->rbuf_b1->q[1] (0 read) | 1479.8 | 1409.7 | 275.2 | 262.2 | 2014.5 | 1918.7 | 398.7 | 379.9 | 3.86 | 7.07 | 24 | 11.626 | 4.748 |
| ffhot | ff, 1.95 V, 125 C | nom | 1691.5 | re->inv_re->dec_and_ra0_re_to_nand_ra1_ra0_re->dec_nand_ra1_ra0_re->dec_te_w3->lat_w3_b1/TE->Z->rep_s1_b1->rbuf_b1->q[1] (0 read) | 696.9 | 664.3 | 111.9 | 106.6 | 719.4 | 685.2 | 161.4 | 153.8 | 4.16 | 7.31 | 24 | 14.205 | 4.444 |

Max transition and max capacitance: every pin OpenSTA checks (report_check_types), each against the least of its Liberty limit (pin max_transition / max_capacitance, else the library's default_max_transition) and the spec's block limits (1.5 ns, 0.2 pF, set on the design by the SDC); the gate fails a corner with a pin over its limit. The Liberty gives the Z pin of llsc__dlxz_1, llsc__dlxz_4 no capacitance, so the off-state capacitance of the other drivers on a shared net is not in the loads below (the list of what is not met). Worst slack of each check, the pin and its value and limit:

| corner | max transition worst slack (ns) | pin | transition (ns) | limit (ns) | pins | max capacitance worst slack (fF) | pin | capacitance (fF) | limit (fF) | pins | over a limit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.982943 | lat_w2_b0/Z | 0.517057 | 1.500000 | 188 | 11.869 | lat_w2_b0/Z | 4.199 | 16.068 | 56 | none |
| ss | 0.610645 | lat_w3_b0/Z | 0.889355 | 1.500000 | 188 | 4.018 | lat_w2_b0/Z | 4.047 | 8.065 | 56 | none |
| ffhot | 1.113940 | lat_w2_b0/Z | 0.386060 | 1.500000 | 188 | 19.003 | lat_w2_b0/Z | 4.332 | 23.334 | 56 | none |

Not timed (check_setup): 12 unclocked register/latch pins, 12 unconstrained endpoints; the latch write checks are not timed (the decoded GATE lines are not clocks in this SDC).

## Inputs

The inputs this report was made from, each with its sha256 when the report was made (netlists in their canonical form, spec values as JSON). `python -m signoff.reports_current` fails when one of them is no longer what the tree holds or builds.

| kind | input | sha256 | rows made from it |
|---|---|---|---|
| file | block/constraint.sdc | 262d9ce237542c251e6f101fc7f37f259e72b07a89744f0d8ec64329ca9f9549 | all |
| file | block/src/llsc_blk.v | 2d2e1e12433da34a742aada265a1e751753b89e3e975a22feda441772d6c0386 | all |
| file | build/block/results/llsc/llsc_blk/base/6_final.odb | cf823c6a49d1206e465874fa5b02c7591ad53207358e60556f9d0bd85d430d2c | all |
| file | build/block/results/llsc/llsc_blk/base/6_final.v | a058d7adeab2117d219dcbf82d13838fd083d00e13c4c121ee5dc466b9e74cf4 | all |
| file | build/lib/llsc__ffhot.lib | 17e0fe642841373b38ba5164d6c928440effe6c40b55068379d9c4ba94ed9eaf | all |
| file | build/lib/llsc__ss.lib | 2a7795ba23de78c7b21e89a21c5479b665a55112c964553e29b71c1e1f485dd0 | all |
| file | build/lib/llsc__tt.lib | d8ecd579e1385c2deeef613f2c55bccb000e59e4aeb82989962bbe89a6b19f93 | all |
| spec | spec/library.yaml block.bits | d4735e3a265e16eee03f59718b9b5d03019c07d8b6c51f90da3a666eec13ab35 | all |
| spec | spec/library.yaml block.clock.port | 3b98db9990e666539137df78e2fbbb2861d3fa107c045d34a912f91d7c0e214c | all |
| spec | spec/library.yaml block.derates.late | 00fef940a6aaf1e03dc157bcb46b818823ad5b5928a9011d7006809f08931eb4 | all |
| spec | spec/library.yaml block.input_delay_ns | d84bdb34d4eeef4034d77e5403f850e35bc4a51b1143e3a83510e1aaad839748 | all |
| spec | spec/library.yaml block.max_capacitance_pf | 44896b09365746b5f7167ee4d64988a38f7f4628803cbf86224e74eeb7c69e9d | all |
| spec | spec/library.yaml block.max_transition_ns | 9f29a130438b81170b92a42650f9a94291ecad60bd47af2a3886e75f7f728725 | all |
| spec | spec/library.yaml block.name | 4e9eec93542099f2d07549fb4dbb0fb1ccdf3d1d9997a0f5e5b2f4b61d38157a | all |
| spec | spec/library.yaml block.segment_words | d4735e3a265e16eee03f59718b9b5d03019c07d8b6c51f90da3a666eec13ab35 | all |
| spec | spec/library.yaml block.strong_words | 4f53cda18c2baa0c0354bb5f9a3ecbe5ed12ab4d8e11ba873c2f11161202b945 | all |
| spec | spec/library.yaml block.words | 4b227777d4dd1fc61c6f884f48641d02b4d121d3fd328cb08b5531fcacdabf8a | all |
| spec | spec/library.yaml cells.llsc__a22oi_1.inputs | 8057943fb061e3115a8ce65ee5c2024f6b61691fe0b71c7e65af3f37f2e82ae8 | all |
| spec | spec/library.yaml cells.llsc__a22oi_1.outputs | cc1b51c3e4ecc3acc0e6166d074d9d66a452bc476b88b657b3d6b5ffa306bf45 | all |
| spec | spec/library.yaml cells.llsc__buf_2.inputs | d2a4b37cac0a57e42b1fe002a68c2449a7e41646eec1a92a0f0acd39fae589ce | all |
| spec | spec/library.yaml cells.llsc__buf_2.outputs | babf3657d2835c4d2d7702b7e20cae7ec5dce8460acb0c68265d05fade92bc89 | all |
| spec | spec/library.yaml cells.llsc__dlxz_1.inputs | 80ddc882baac458fc510c570ca0bc7c4b5228bb4a120a8484af554cc8b85fd6e | all |
| spec | spec/library.yaml cells.llsc__dlxz_1.outputs | 90ee6bf53a4cfba9408b849c980a9c4cdb1b65a67ca23706fa88dd6f7fd77bfb | all |
| spec | spec/library.yaml cells.llsc__dlxz_4.inputs | 80ddc882baac458fc510c570ca0bc7c4b5228bb4a120a8484af554cc8b85fd6e | all |
| spec | spec/library.yaml cells.llsc__dlxz_4.outputs | 90ee6bf53a4cfba9408b849c980a9c4cdb1b65a67ca23706fa88dd6f7fd77bfb | all |
| spec | spec/library.yaml cells.llsc__inv_1.inputs | d2a4b37cac0a57e42b1fe002a68c2449a7e41646eec1a92a0f0acd39fae589ce | all |
| spec | spec/library.yaml cells.llsc__inv_1.outputs | cc1b51c3e4ecc3acc0e6166d074d9d66a452bc476b88b657b3d6b5ffa306bf45 | all |
| spec | spec/library.yaml cells.llsc__nand2_1.inputs | b64e3448a83a5b86466465080361c1a7e1157a27ddccd4b68069cb18caffb74a | all |
| spec | spec/library.yaml cells.llsc__nand2_1.outputs | cc1b51c3e4ecc3acc0e6166d074d9d66a452bc476b88b657b3d6b5ffa306bf45 | all |
| spec | spec/library.yaml corners.ffhot.process | b9e118781cea1f9fa01462e0afccb757e94cd3fac0d50d0caac4a128862575a6 | all |
| spec | spec/library.yaml corners.ffhot.rc | ef0301d0c10dd03575a56896b1673a7165d574d4bbd248403666f689299e6526 | all |
| spec | spec/library.yaml corners.ffhot.role | 5f8ae54380255033c924aaac541a3812dfba7a780207725d228df0daad6413c6 | all |
| spec | spec/library.yaml corners.ffhot.temp | 0f8ef3377b30fc47f96b48247f463a726a802f62f3faa03d56403751d2f66c67 | all |
| spec | spec/library.yaml corners.ffhot.vdd | 312115dbd13c05f6d2f2bca8d9492f4fbd589ac17ae156bb701a2710afac7e45 | all |
| spec | spec/library.yaml corners.liberty_corners | 7a6adcfea77fcd3ee8cc13558aee2e57c16b86ad84747a10ee9d078c0b099ba6 | all |
| spec | spec/library.yaml corners.ss.process | 8e1a16f28914752ae7ebb63a5e2de79f2f16bfbd426d61226e1b47c51be06b91 | all |
| spec | spec/library.yaml corners.ss.rc | ef0301d0c10dd03575a56896b1673a7165d574d4bbd248403666f689299e6526 | all |
| spec | spec/library.yaml corners.ss.role | fb18aad9822de9025af5d71f7191c4aca17aa36aa6e24d86489969c0e085a02b | all |
| spec | spec/library.yaml corners.ss.temp | 246f6cb901d8d0892abe5753736edd8e27a6dfdf865eb79cfa4b891d7a24ca7d | all |
| spec | spec/library.yaml corners.ss.vdd | ec6c168f4411ec8fa9ab8d47dd25954ce53728404fed0e7a9bc7f29dab38c30d | all |
| spec | spec/library.yaml corners.tt.process | 0122baa3ac55f1b433944eb1834281a869f010d5ea3903ac8d737457da28d286 | all |
| spec | spec/library.yaml corners.tt.rc | ef0301d0c10dd03575a56896b1673a7165d574d4bbd248403666f689299e6526 | all |
| spec | spec/library.yaml corners.tt.role | 3d53f2faeb6a26694bcabc478cae514e9355495181f82ef1c8c0b029ba5d395c | all |
| spec | spec/library.yaml corners.tt.temp | 670671cd97404156226e507973f2ab8330d3022ca96e0c93bdbdb320c41adcaf | all |
| spec | spec/library.yaml corners.tt.vdd | a97b042d7bd59d92a46e8ab17f7dff7326067c74b938e6f6daabf1768932330d | all |
| spec | spec/library.yaml library.name | beb8be1fdd29b7bdc61e4bcf0094945d86b60258f02934c8eb4573430f828548 | all |
| spec | spec/library.yaml tolerances.liberty_regen.abs_ns | 2a64947797caba97584332e75c85a6e7caa2f8637dbff5bca50eb3a83d475059 | all |
| spec | spec/library.yaml tolerances.liberty_regen.rel | 312b95ee5a344d2f7a16ad817ff70788980da6e30b9bb04b651d53847abd476f | all |
