# The strong latch's output driver: fingers and output length

Run: `python -m char.strong_sizing --report reports/strong_latch_sizing.md --jobs 2` on 2026-12-18; 3 ngspice runs (2 at a time, one thread each) in 77 s wall time. Bench: char/strong_sizing.py.
Netlist: the core of llsc__dlxz_4's CDL (the weak latch's core) and an output 3-state inverter of 1 to 4 fingers of the stacked pair, W 0.42 um each, nfet and hvt pfet at the output L of the point. Junction areas of the output devices estimated from the weak latch's Magic extraction (Z contact 0.1365 / 0.1113 um2 nfet / pfet, shared between neighbouring fingers; stack-internal and rail contacts likewise); the core devices carry none (CDL).
Bit-line: the driver under test, n - 1 drivers of the same kind disabled (TE low, half storing 0, half 1), and wire 0.1 fF/um x 3.33 um per driver (an estimate, not an extraction); n = 16, 128. The disabled drivers storing the same value are one replica driver whose Z follows the bit-line (a VCVS of gain 1), the bit-line giving up their count times its Z current (a CCCS).
Delays 50%-50%, transitions 20%-80%, input slew 0.1 ns. D-to-Z and m-to-Z (from the latch node m) with GATE and TE high; TE-to-Z with Z left at the other level by the disabled driver. Leakage of the output stage alone at ffhot: operating point, enabled (m 0/1, Z open) and disabled (m 0/1 x Z held at 0/VDD); power out of every source at VDD, pW.

## Delays and transitions at tt (1.80 V 27 C)

| fingers | L out (um) | bit-line drivers | D-to-Z rise / fall (ns) | m-to-Z rise / fall (ns) | TE-to-Z rise / fall (ns) | transition D-to-Z rise / fall (ns) | transition TE-to-Z rise / fall (ns) |
|---|---|---|---|---|---|---|---|
| 1 | 0.15 | 16 | 0.728 / 0.685 | 0.641 / 0.263 | 0.629 / 0.168 | 0.764 / 0.213 | 0.763 / 0.175 |
| 2 | 0.15 | 16 | 0.54 / 0.706 | 0.445 / 0.217 | 0.433 / 0.12 | 0.49 / 0.166 | 0.489 / 0.111 |
| 3 | 0.15 | 16 | 0.559 / 0.786 | 0.454 / 0.232 | 0.443 / 0.12 | 0.494 / 0.178 | 0.492 / 0.111 |
| 4 | 0.15 | 16 | 0.523 / 0.844 | 0.409 / 0.224 | 0.398 / 0.108 | 0.425 / 0.175 | 0.423 / 0.0952 |
| 1 | 0.18 | 16 | 0.788 / 0.72 | 0.7 / 0.288 | 0.679 / 0.187 | 0.817 / 0.236 | 0.816 / 0.198 |
| 2 | 0.18 | 16 | 0.587 / 0.747 | 0.489 / 0.24 | 0.468 / 0.133 | 0.526 / 0.182 | 0.525 / 0.124 |
| 3 | 0.18 | 16 | 0.609 / 0.839 | 0.5 / 0.257 | 0.479 / 0.133 | 0.53 / 0.196 | 0.528 / 0.124 |
| 4 | 0.18 | 16 | 0.572 / 0.906 | 0.452 / 0.249 | 0.43 / 0.119 | 0.457 / 0.192 | 0.455 / 0.106 |
| 1 | 0.15 | 128 | 4.51 / 1.59 | 4.42 / 1.17 | 4.41 / 1.05 | 5.85 / 1.36 | 5.85 / 1.36 |
| 2 | 0.15 | 128 | 2.9 / 1.3 | 2.81 / 0.812 | 2.8 / 0.669 | 3.66 / 0.859 | 3.66 / 0.847 |
| 3 | 0.15 | 128 | 2.94 / 1.4 | 2.83 / 0.842 | 2.83 / 0.673 | 3.68 / 0.868 | 3.68 / 0.852 |
| 4 | 0.15 | 128 | 2.55 / 1.39 | 2.43 / 0.769 | 2.42 / 0.576 | 3.12 / 0.75 | 3.12 / 0.723 |
| 1 | 0.18 | 128 | 4.86 / 1.74 | 4.77 / 1.31 | 4.76 / 1.19 | 6.23 / 1.53 | 6.23 / 1.53 |
| 2 | 0.18 | 128 | 3.13 / 1.41 | 3.04 / 0.906 | 3.02 / 0.754 | 3.89 / 0.967 | 3.89 / 0.956 |
| 3 | 0.18 | 128 | 3.18 / 1.52 | 3.07 / 0.94 | 3.05 / 0.758 | 3.92 / 0.978 | 3.92 / 0.961 |
| 4 | 0.18 | 128 | 2.75 / 1.51 | 2.63 / 0.857 | 2.61 / 0.648 | 3.33 / 0.845 | 3.33 / 0.816 |

## Delays and transitions at ss (1.60 V -40 C)

| fingers | L out (um) | bit-line drivers | D-to-Z rise / fall (ns) | m-to-Z rise / fall (ns) | TE-to-Z rise / fall (ns) | transition D-to-Z rise / fall (ns) | transition TE-to-Z rise / fall (ns) |
|---|---|---|---|---|---|---|---|
| 1 | 0.15 | 16 | 1.47 / 1.19 | 1.36 / 0.498 | 1.32 / 0.242 | 1.53 / 0.309 | 1.53 / 0.251 |
| 2 | 0.15 | 16 | 1.05 / 1.25 | 0.925 / 0.457 | 0.881 / 0.17 | 0.972 / 0.24 | 0.97 / 0.157 |
| 3 | 0.15 | 16 | 1.08 / 1.4 | 0.949 / 0.508 | 0.902 / 0.171 | 0.988 / 0.257 | 0.985 / 0.159 |
| 4 | 0.15 | 16 | 0.988 / 1.52 | 0.845 / 0.523 | 0.795 / 0.153 | 0.844 / 0.249 | 0.842 / 0.135 |
| 1 | 0.18 | 16 | 1.46 / 1.2 | 1.35 / 0.499 | 1.3 / 0.25 | 1.5 / 0.32 | 1.5 / 0.26 |
| 2 | 0.18 | 16 | 1.05 / 1.28 | 0.93 / 0.457 | 0.877 / 0.175 | 0.954 / 0.248 | 0.952 / 0.163 |
| 3 | 0.18 | 16 | 1.09 / 1.45 | 0.954 / 0.51 | 0.899 / 0.177 | 0.969 / 0.268 | 0.966 / 0.165 |
| 4 | 0.18 | 16 | 1 / 1.59 | 0.854 / 0.525 | 0.794 / 0.157 | 0.829 / 0.261 | 0.827 / 0.14 |
| 1 | 0.15 | 128 | 9.71 / 2.53 | 9.6 / 1.84 | 9.57 / 1.55 | 11.9 / 1.98 | 11.9 / 1.98 |
| 2 | 0.15 | 128 | 6.19 / 2.14 | 6.07 / 1.35 | 6.03 / 0.992 | 7.42 / 1.25 | 7.42 / 1.23 |
| 3 | 0.15 | 128 | 6.32 / 2.32 | 6.19 / 1.43 | 6.14 / 1.01 | 7.54 / 1.27 | 7.54 / 1.25 |
| 4 | 0.15 | 128 | 5.43 / 2.34 | 5.29 / 1.34 | 5.24 / 0.858 | 6.39 / 1.1 | 6.39 / 1.06 |
| 1 | 0.18 | 128 | 9.56 / 2.6 | 9.45 / 1.9 | 9.41 / 1.61 | 11.6 / 2.05 | 11.6 / 2.04 |
| 2 | 0.18 | 128 | 6.11 / 2.21 | 5.99 / 1.38 | 5.94 / 1.03 | 7.23 / 1.29 | 7.23 / 1.27 |
| 3 | 0.18 | 128 | 6.24 / 2.41 | 6.1 / 1.47 | 6.05 / 1.04 | 7.34 / 1.32 | 7.34 / 1.29 |
| 4 | 0.18 | 128 | 5.37 / 2.44 | 5.22 / 1.38 | 5.16 / 0.888 | 6.22 / 1.14 | 6.22 / 1.1 |

## Output-stage leakage at ffhot

| fingers | L out (um) | enabled mean (pW) | disabled mean (pW) | disabled least / greatest (pW) |
|---|---|---|---|---|
| 1 | 0.15 | 223 | 165 | 35.5 / 370 |
| 2 | 0.15 | 426 | 311 | 52.4 / 719 |
| 3 | 0.15 | 649 | 476 | 87.9 / 1.09e+03 |
| 4 | 0.15 | 852 | 621 | 105 / 1.44e+03 |
| 1 | 0.18 | 60.6 | 47.1 | 23.5 / 84.4 |
| 2 | 0.18 | 101 | 74 | 28.3 / 147 |
| 3 | 0.18 | 162 | 121 | 51.8 / 231 |
| 4 | 0.18 | 202 | 148 | 56.6 / 294 |

## Choice

Rule (char/strong_sizing.py, choose()): the strong pole is the fast driver of the pair (the paper "A 500 fW/bit 14 fJ/bit-access 4kb Standard-Cell Based Sub-VT Memory in 65nm CMOS", section III, Table I: the strong driver, W/Wmin 15 at L/Lmin 1, reads the bit-line in half the weak driver's time at nominal VDD). With T the worst 20%-80% transition at ss (D-to-Z and TE-to-Z, rise and fall) on the bit-line of 128 drivers: (1) the finger count whose least T over the output lengths is least; (2) at that count, of the lengths whose T is at most 1.10 times the least one, the one of least mean disabled output-stage leakage at ffhot. A second-best finger count or length within 1% of the best is undecided, a failure. The 1.5 ns limit (spec block.max_transition_ns) is reported below, not chosen on.

- 1 finger: T 11.9 ns at L 0.15, 11.6 ns at L 0.18; least 11.6 ns.
- 2 fingers: T 7.42 ns at L 0.15, 7.23 ns at L 0.18; least 7.23 ns.
- 3 fingers: T 7.54 ns at L 0.15, 7.34 ns at L 0.18; least 7.34 ns.
- 4 fingers: T 6.39 ns at L 0.15, 6.22 ns at L 0.18; least 6.22 ns.
- Fingers: 4, least T 6.22 ns; the next, 2 fingers, 7.23 ns (16.2% more).
- Output L at 4 fingers: within 1.10 x 6.22 = 6.84 ns: L 0.15 (T 6.39 ns, disabled leakage 621 pW), L 0.18 (T 6.22 ns, disabled leakage 148 pW); outside: none.
- Chosen: 4 fingers at L 0.18 um.
- The spec's devices.latch_strong: out_fingers 4, l_out_nfet 0.18, l_out_pfet 0.18 (equal to the choice).

## The 1.5 ns max transition (reported, not chosen on)

- The chosen point (4 fingers, L 0.18 um) on the bit-line of 128 drivers at ss: worst transition 6.22 ns, NOT within 1.5 ns.
- The chosen point (4 fingers, L 0.18 um) on the bit-line of 16 drivers at ss: worst transition 0.829 ns, within 1.5 ns.
- No point of the study (1 to 4 fingers, L 0.15, 0.18 um) is within 1.5 ns on the 128-driver bit-line. Every bit-line driver is of the same kind, so each finger added to the driver under test is added to each of the 127 disabled drivers too, whose Z-side junction and overlap capacitance load the line (self-loading): the drive and the load grow together. From 1 to 4 fingers at L 0.18 um T falls only from 11.6 to 6.22 ns.

| fingers | L out (um) | T ss 128 drivers (ns) | T ss 16 drivers (ns) | within 1.5 ns at 128 / 16 | disabled leakage ffhot (pW) |
|---|---|---|---|---|---|
| 1 | 0.15 | 11.9 | 1.53 | no / no | 165 |
| 1 | 0.18 | 11.6 | 1.5 | no / yes | 47.1 |
| 2 | 0.15 | 7.42 | 0.972 | no / yes | 311 |
| 2 | 0.18 | 7.23 | 0.954 | no / yes | 74 |
| 3 | 0.15 | 7.54 | 0.988 | no / yes | 476 |
| 3 | 0.18 | 7.34 | 0.969 | no / yes | 121 |
| 4 | 0.15 | 6.39 | 0.844 | no / yes | 621 |
| 4 (chosen) | 0.18 | 6.22 | 0.829 | no / yes | 148 |

## Inputs

The inputs this report was made from, each with its sha256 when the report was made (netlists in their canonical form, spec values as JSON). `python -m signoff.reports_current` fails when one of them is no longer what the tree holds or builds.

| kind | input | sha256 | rows made from it |
|---|---|---|---|
| netlist | cells/llsc__dlxz_4/llsc__dlxz_4.cdl | 8e246727e3d29cc54b89944c8e536f34610d6f5cbba336ace6935e140c7613e6 | all |
| spec | spec/library.yaml block.max_transition_ns | 9f29a130438b81170b92a42650f9a94291ecad60bd47af2a3886e75f7f728725 | all |
| spec | spec/library.yaml cells.llsc__dlxz_4.pins | 5f28484476dcbb81079362d925dcb3a071db9df76b24ec6a47180ef70abf5cf4 | all |
| spec | spec/library.yaml characterisation.delay_threshold | d2cbad71ff333de67d07ec676e352ab7f38248eb69c942950157220607c55e84 | all |
| spec | spec/library.yaml characterisation.gmin_leakage | 6b2293f6b9d8c5535417368e823c485c92616c2b152d20a407633ab919feb67d | all |
| spec | spec/library.yaml characterisation.slew_thresholds | 3a865fbc8533680a422367dcd4fbd6acfabb3b8e449f419c40f146c1d8e1d9e4 | all |
| spec | spec/library.yaml corners | b880c20f9531c96f8bb760f419ab4cd7dc6ebc9796414e011912b8a4c67017bd | all |
| spec | spec/library.yaml devices.latch_strong.l_out_nfet | e6743df815da2b68bf6347dc8821a62d7609faefe384eb3cb7b74782864870e3 | all |
| spec | spec/library.yaml devices.latch_strong.l_out_pfet | e6743df815da2b68bf6347dc8821a62d7609faefe384eb3cb7b74782864870e3 | all |
| spec | spec/library.yaml devices.latch_strong.out_fingers | 4b227777d4dd1fc61c6f884f48641d02b4d121d3fd328cb08b5531fcacdabf8a | all |
| spec | spec/library.yaml devices.latch_strong.w_out | 16ad1c0bd6e26646912d571c740893247f61468655d52878989e9d858710655b | all |
| spec | spec/library.yaml devices.nfet | 8480978f2894c20611fe6d2161d078e933243067dd0e41f583d705747c4a8963 | all |
| spec | spec/library.yaml devices.pfet | 5a3dc5771ddac22bf21a7e5ab8a0c3ec09f14d6b4dfa36167bd5aa07f31a9cca | all |
| spec | spec/library.yaml library.process | 3640b013c2d35493cd62f22edc5e5722e5e9ec71b9787cbdc4cf3fab6fba2dc5 | all |
| spec | spec/library.yaml template.height | 7403c697d5824516cd0787018deaa3f8a5379c1a05e412aa1d8eae707e99934a | all |
