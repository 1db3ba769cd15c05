# The strong latch's output driver: fingers and output length

Run: `python -m char.strong_sizing --report reports/strong_latch_sizing.md --jobs 2` on 2026-12-18; 3 ngspice runs (2 at a time, one thread each) in 257 s wall time. Bench: char/strong_sizing.py.
Netlist: the core of llsc__dlxz_4's CDL (the weak latch's core) and an output 3-state inverter of 1 to 4 fingers of the stacked pair, W 0.42 um each, nfet and hvt pfet at the output L of the point. Junction areas of the output devices estimated from the weak latch's Magic extraction (Z contact 0.1365 / 0.1113 um2 nfet / pfet, shared between neighbouring fingers; stack-internal and rail contacts likewise); the core devices carry none (CDL).
Bit-line: the driver under test, n - 1 drivers of the same kind disabled (TE low, half storing 0, half 1), and wire 0.1 fF/um x 3.33 um per driver (an estimate, not an extraction); n = 16, 128. The disabled drivers storing the same value are one replica driver whose Z follows the bit-line (a VCVS of gain 1), the bit-line giving up their count times its Z current (a CCCS).
Delays 50%-50%, transitions 20%-80%, input slew 0.1 ns. D-to-Z and m-to-Z (from the latch node m) with GATE and TE high; TE-to-Z with Z left at the other level by the disabled driver. Leakage of the output stage alone at ffhot: operating point, enabled (m 0/1, Z open) and disabled (m 0/1 x Z held at 0/VDD); power out of every source at VDD, pW.

## Delays and transitions at tt (1.80 V 27 C)

| fingers | L out (um) | bit-line drivers | D-to-Z rise / fall (ns) | m-to-Z rise / fall (ns) | TE-to-Z rise / fall (ns) | transition D-to-Z rise / fall (ns) | transition TE-to-Z rise / fall (ns) |
|---|---|---|---|---|---|---|---|
| 1 | 0.15 | 16 | 0.73 / 0.684 | 0.644 / 0.262 | 0.628 / 0.167 | 0.764 / 0.215 | 0.763 / 0.175 |
| 2 | 0.15 | 16 | 0.542 / 0.704 | 0.446 / 0.217 | 0.431 / 0.119 | 0.49 / 0.168 | 0.489 / 0.112 |
| 3 | 0.15 | 16 | 0.56 / 0.784 | 0.455 / 0.232 | 0.441 / 0.119 | 0.494 / 0.18 | 0.492 / 0.112 |
| 4 | 0.15 | 16 | 0.524 / 0.841 | 0.41 / 0.223 | 0.396 / 0.107 | 0.425 / 0.178 | 0.423 / 0.0974 |
| 1 | 0.18 | 16 | 0.79 / 0.719 | 0.703 / 0.288 | 0.678 / 0.186 | 0.817 / 0.237 | 0.816 / 0.198 |
| 2 | 0.18 | 16 | 0.588 / 0.745 | 0.49 / 0.239 | 0.465 / 0.132 | 0.526 / 0.184 | 0.525 / 0.126 |
| 3 | 0.18 | 16 | 0.61 / 0.837 | 0.501 / 0.257 | 0.477 / 0.132 | 0.53 / 0.197 | 0.528 / 0.126 |
| 4 | 0.18 | 16 | 0.572 / 0.903 | 0.453 / 0.248 | 0.428 / 0.118 | 0.457 / 0.194 | 0.455 / 0.108 |
| 1 | 0.15 | 128 | 4.51 / 1.59 | 4.42 / 1.17 | 4.41 / 1.05 | 5.85 / 1.36 | 5.85 / 1.36 |
| 2 | 0.15 | 128 | 2.9 / 1.3 | 2.81 / 0.812 | 2.8 / 0.668 | 3.66 / 0.859 | 3.66 / 0.847 |
| 3 | 0.15 | 128 | 2.94 / 1.39 | 2.84 / 0.842 | 2.82 / 0.671 | 3.68 / 0.868 | 3.68 / 0.852 |
| 4 | 0.15 | 128 | 2.55 / 1.39 | 2.43 / 0.769 | 2.42 / 0.574 | 3.12 / 0.75 | 3.12 / 0.723 |
| 1 | 0.18 | 128 | 4.86 / 1.74 | 4.78 / 1.31 | 4.76 / 1.18 | 6.23 / 1.53 | 6.23 / 1.53 |
| 2 | 0.18 | 128 | 3.14 / 1.41 | 3.04 / 0.906 | 3.02 / 0.753 | 3.89 / 0.967 | 3.89 / 0.956 |
| 3 | 0.18 | 128 | 3.18 / 1.52 | 3.07 / 0.94 | 3.05 / 0.756 | 3.92 / 0.978 | 3.92 / 0.961 |
| 4 | 0.18 | 128 | 2.75 / 1.51 | 2.63 / 0.857 | 2.61 / 0.647 | 3.33 / 0.845 | 3.33 / 0.816 |

## Delays and transitions at ss (1.60 V -40 C)

| fingers | L out (um) | bit-line drivers | D-to-Z rise / fall (ns) | m-to-Z rise / fall (ns) | TE-to-Z rise / fall (ns) | transition D-to-Z rise / fall (ns) | transition TE-to-Z rise / fall (ns) |
|---|---|---|---|---|---|---|---|
| 1 | 0.15 | 16 | 1.47 / 1.18 | 1.36 / 0.498 | 1.32 / 0.24 | 1.53 / 0.31 | 1.53 / 0.252 |
| 2 | 0.15 | 16 | 1.05 / 1.25 | 0.926 / 0.456 | 0.879 / 0.168 | 0.972 / 0.241 | 0.97 / 0.158 |
| 3 | 0.15 | 16 | 1.08 / 1.4 | 0.95 / 0.507 | 0.901 / 0.17 | 0.988 / 0.258 | 0.985 / 0.16 |
| 4 | 0.15 | 16 | 0.988 / 1.52 | 0.846 / 0.522 | 0.794 / 0.151 | 0.844 / 0.25 | 0.842 / 0.136 |
| 1 | 0.18 | 16 | 1.46 / 1.2 | 1.35 / 0.499 | 1.3 / 0.248 | 1.5 / 0.321 | 1.5 / 0.261 |
| 2 | 0.18 | 16 | 1.05 / 1.28 | 0.93 / 0.456 | 0.875 / 0.174 | 0.954 / 0.25 | 0.952 / 0.164 |
| 3 | 0.18 | 16 | 1.09 / 1.45 | 0.956 / 0.509 | 0.897 / 0.175 | 0.969 / 0.269 | 0.966 / 0.166 |
| 4 | 0.18 | 16 | 1 / 1.58 | 0.855 / 0.524 | 0.793 / 0.155 | 0.829 / 0.263 | 0.827 / 0.141 |
| 1 | 0.15 | 128 | 9.71 / 2.53 | 9.61 / 1.84 | 9.56 / 1.55 | 11.9 / 1.98 | 11.9 / 1.98 |
| 2 | 0.15 | 128 | 6.19 / 2.14 | 6.08 / 1.35 | 6.03 / 0.991 | 7.42 / 1.25 | 7.42 / 1.23 |
| 3 | 0.15 | 128 | 6.32 / 2.32 | 6.19 / 1.43 | 6.14 / 1 | 7.54 / 1.27 | 7.54 / 1.25 |
| 4 | 0.15 | 128 | 5.43 / 2.34 | 5.29 / 1.34 | 5.24 / 0.856 | 6.39 / 1.1 | 6.39 / 1.06 |
| 1 | 0.18 | 128 | 9.56 / 2.6 | 9.45 / 1.9 | 9.4 / 1.61 | 11.6 / 2.05 | 11.6 / 2.04 |
| 2 | 0.18 | 128 | 6.11 / 2.2 | 5.99 / 1.38 | 5.94 / 1.03 | 7.23 / 1.29 | 7.23 / 1.27 |
| 3 | 0.18 | 128 | 6.24 / 2.41 | 6.1 / 1.47 | 6.05 / 1.04 | 7.34 / 1.32 | 7.34 / 1.29 |
| 4 | 0.18 | 128 | 5.37 / 2.44 | 5.22 / 1.38 | 5.16 / 0.887 | 6.22 / 1.14 | 6.22 / 1.1 |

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

Rule (char/strong_sizing.py, choose()): for each output L, the fewest fingers whose worst 20%-80% transition at ss (D-to-Z and TE-to-Z, rise and fall) on a bit-line of 128 drivers is at most 1.5 ns (spec block.max_transition_ns); of those, the one of least mean disabled output-stage leakage at ffhot. A second-best within 1% of the best is undecided, a failure.

- L 0.15 um: worst transition at ss, 128 drivers, for 1..4 fingers: 11.9, 7.42, 7.54, 6.39 ns; fewest fingers within the limit: none.
- L 0.18 um: worst transition at ss, 128 drivers, for 1..4 fingers: 11.6, 7.23, 7.34, 6.22 ns; fewest fingers within the limit: none.
- No choice: no finger count up to 4 keeps the transition within 1.5 ns at any L. The study FAILS, and so does its --check.
- The spec's devices.latch_strong: out_fingers 4, l_out_nfet 0.18, l_out_pfet 0.18: not supported by this study.
