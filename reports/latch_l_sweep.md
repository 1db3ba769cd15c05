# The weak latch's leakage and delays against its channel lengths

Run: `python -m char.latch_l_sweep --report reports/latch_l_sweep.md --jobs 2` on 2026-12-18; 19 ngspice runs (one per corner and nfet L, and the transient; 2 at a time, one thread each) in 296 s wall time. Bench: char/latch_l_sweep.py.
Netlist: the weak latch's CDL (llsc__dlxz_1) with every sky130_fd_pr__nfet_01v8 at the nfet L and every sky130_fd_pr__pfet_01v8_hvt at the pfet L of the point, W as in the CDL. It is the CDL: no layout parasitics and no junction areas (the CDL carries none), so the figures compare lengths, not the drawn cell.
Leakage: operating point, gmin 1e-15 S (abstol 1e-16, reltol 1e-4, vntol 1e-9); power = |I(VPWR and VPB)| x VDD, in pW, with the current of the source that holds m added while it holds m high. States: the Liberty's twelve, GATE high with D 0/1 x TE 0/1, and GATE low holding 0 or 1 with D 0/1 x TE 0/1. The latch node m is held at the state's level by a source of its own, not the supply (the held latch is bistable); every instance's holding source carried at most 1e-09 A and its q lay at the state's level. Corners: ffhot (ff 1.95 V 125 C), tt 1.80 V 125 C, tt (1.80 V 27 C). Mean / least / greatest over the states.
Delays: tt (1.80 V 27 C), input slew 0.1 ns (20%-80%), Z into 20 fF to ground (spec characterisation.bitline_load_pf), 50% to 50%. D-to-Z with GATE and TE high; TE-to-Z: TE rises with Z left at the other level on the load by the disabled output.

## nfet L 0.15 um

| pfet L (um) | ffhot mean / least / greatest (pW) | tt 125 C mean / least / greatest (pW) | tt 27 C mean / least / greatest (pW) | D-to-Z rise / fall (ns) | TE-to-Z rise / fall (ns) | ffhot mean x TE-to-Z rise (pW ns) |
|---|---|---|---|---|---|---|
| 0.18 | 233 / 129 / 369 | 32.2 / 18.4 / 48.5 | 6.29 / 3.54 / 10.1 | 0.965 / 0.516 | 0.877 / 0.216 | 205 |
| 0.2 | 187 / 88.3 / 319 | 29.1 / 15.5 / 45.1 | 6.28 / 3.54 / 10.1 | 1.05 / 0.551 | 0.953 / 0.217 | 178 |
| 0.25 | 159 / 58.7 / 294 | 26.3 / 12.7 / 42.2 | 6.26 / 3.53 / 10 | 1.24 / 0.643 | 1.14 / 0.217 | 181 |
| 0.3 | 149 / 47.3 / 289 | 24 / 11 / 40.2 | 4.98 / 2.82 / 7.95 | 1.48 / 0.753 | 1.36 / 0.217 | 203 |
| 0.35 | 145 / 41.9 / 287 | 22.6 / 10.1 / 39.3 | 4.04 / 2.3 / 6.42 | 1.73 / 0.874 | 1.59 / 0.218 | 230 |
| 0.4 | 142 / 38.5 / 285 | 21.6 / 9.17 / 38.7 | 3.33 / 1.91 / 5.26 | 1.97 / 1 | 1.81 / 0.218 | 258 |
| 0.5 | 139 / 34 / 282 | 20.3 / 7.72 / 37.7 | 2.32 / 1.36 / 3.6 | 2.45 / 1.28 | 2.26 / 0.218 | 313 |

## nfet L 0.18 um

| pfet L (um) | ffhot mean / least / greatest (pW) | tt 125 C mean / least / greatest (pW) | tt 27 C mean / least / greatest (pW) | D-to-Z rise / fall (ns) | TE-to-Z rise / fall (ns) | ffhot mean x TE-to-Z rise (pW ns) |
|---|---|---|---|---|---|---|
| 0.18 | 124 / 68.4 / 175 | 17.4 / 10.5 / 23.1 | 6.21 / 3.43 / 10 | 0.987 / 0.56 | 0.887 / 0.241 | 110 |
| 0.2 | 77 / 52.5 / 99.9 | 14.2 / 9.35 / 19 | 6.19 / 3.43 / 10 | 1.07 / 0.597 | 0.962 / 0.242 | 74.1 |
| 0.25 | 50.9 / 30.5 / 71.6 | 11.6 / 7.16 / 15.5 | 6.17 / 3.43 / 9.98 | 1.27 / 0.693 | 1.15 / 0.242 | 58.4 |
| 0.3 **(chosen)** | 41.8 / 22.7 / 61.9 | 9.38 / 5.58 / 12.1 | 4.89 / 2.74 / 7.89 | 1.51 / 0.808 | 1.37 / 0.243 | 57.1 |
| 0.35 | 37.6 / 19.5 / 57.6 | 8.04 / 4.64 / 10.7 | 3.96 / 2.23 / 6.36 | 1.76 / 0.934 | 1.6 / 0.243 | 60.1 |
| 0.4 | 35.2 / 17.9 / 56.2 | 7.14 / 4.06 / 9.69 | 3.25 / 1.85 / 5.2 | 2 / 1.07 | 1.83 / 0.243 | 64.2 |
| 0.5 | 31.9 / 15.4 / 54 | 5.95 / 3.34 / 8.4 | 2.23 / 1.29 / 3.54 | 2.49 / 1.36 | 2.27 / 0.244 | 72.5 |

## nfet L 0.2 um

| pfet L (um) | ffhot mean / least / greatest (pW) | tt 125 C mean / least / greatest (pW) | tt 27 C mean / least / greatest (pW) | D-to-Z rise / fall (ns) | TE-to-Z rise / fall (ns) | ffhot mean x TE-to-Z rise (pW ns) |
|---|---|---|---|---|---|---|
| 0.18 | 167 / 121 / 218 | 29 / 20.1 / 38.4 | 6.27 / 3.52 / 10.1 | 0.995 / 0.569 | 0.888 / 0.243 | 148 |
| 0.2 | 121 / 82.4 / 169 | 25.8 / 17.1 / 35 | 6.26 / 3.52 / 10 | 1.08 / 0.607 | 0.964 / 0.243 | 116 |
| 0.25 | 93.7 / 55.4 / 143 | 23.1 / 14.3 / 32.1 | 6.24 / 3.52 / 10 | 1.28 / 0.704 | 1.15 / 0.243 | 108 |
| 0.3 | 84.1 / 44.5 / 138 | 20.7 / 12.7 / 30.8 | 4.96 / 2.81 / 7.93 | 1.52 / 0.82 | 1.37 / 0.244 | 115 |
| 0.35 | 79.5 / 38.9 / 135 | 19.3 / 11.4 / 29.8 | 4.02 / 2.29 / 6.41 | 1.77 / 0.948 | 1.6 / 0.244 | 127 |
| 0.4 | 76.7 / 35.6 / 133 | 18.3 / 10.3 / 29.1 | 3.31 / 1.9 / 5.24 | 2.02 / 1.08 | 1.83 / 0.245 | 140 |
| 0.5 | 73.1 / 31 / 130 | 17 / 8.74 / 28.1 | 2.3 / 1.35 / 3.59 | 2.51 / 1.37 | 2.28 / 0.245 | 166 |

## nfet L 0.225 um

| pfet L (um) | ffhot mean / least / greatest (pW) | tt 125 C mean / least / greatest (pW) | tt 27 C mean / least / greatest (pW) | D-to-Z rise / fall (ns) | TE-to-Z rise / fall (ns) | ffhot mean x TE-to-Z rise (pW ns) |
|---|---|---|---|---|---|---|
| 0.18 | 237 / 175 / 322 | 57.5 / 37.3 / 83.4 | 6.46 / 3.69 / 10.2 | 1.01 / 0.587 | 0.892 / 0.248 | 212 |
| 0.2 | 189 / 122 / 273 | 54.1 / 33.1 / 82 | 6.45 / 3.67 / 10.2 | 1.09 / 0.625 | 0.968 / 0.248 | 183 |
| 0.25 | 161 / 86.8 / 261 | 51.1 / 29 / 80.9 | 6.43 / 3.65 / 10.2 | 1.29 / 0.725 | 1.15 / 0.249 | 185 |
| 0.3 | 150 / 72.7 / 256 | 48.4 / 25.6 / 79.2 | 5.15 / 2.93 / 8.08 | 1.53 / 0.843 | 1.37 / 0.249 | 206 |
| 0.35 | 145 / 66.3 / 253 | 46.9 / 23.6 / 78 | 4.21 / 2.42 / 6.55 | 1.79 / 0.973 | 1.61 / 0.25 | 233 |
| 0.4 | 142 / 62.6 / 251 | 45.8 / 22.2 / 77.2 | 3.5 / 2.03 / 5.39 | 2.04 / 1.11 | 1.83 / 0.25 | 261 |
| 0.5 | 139 / 57.8 / 248 | 44.3 / 20.4 / 76.1 | 2.49 / 1.47 / 3.73 | 2.53 / 1.41 | 2.28 / 0.251 | 317 |

## nfet L 0.25 um

| pfet L (um) | ffhot mean / least / greatest (pW) | tt 125 C mean / least / greatest (pW) | tt 27 C mean / least / greatest (pW) | D-to-Z rise / fall (ns) | TE-to-Z rise / fall (ns) | ffhot mean x TE-to-Z rise (pW ns) |
|---|---|---|---|---|---|---|
| 0.18 | 332 / 228 / 466 | 97.1 / 56.5 / 151 | 6.82 / 3.92 / 10.5 | 1.02 / 0.608 | 0.896 / 0.257 | 298 |
| 0.2 | 283 / 168 / 435 | 93.4 / 51.1 / 150 | 6.81 / 3.9 / 10.5 | 1.1 / 0.648 | 0.973 / 0.257 | 275 |
| 0.25 | 252 / 126 / 424 | 90.3 / 46.6 / 149 | 6.79 / 3.88 / 10.4 | 1.31 / 0.75 | 1.16 / 0.257 | 292 |
| 0.3 | 242 / 111 / 418 | 87.6 / 43 / 147 | 5.51 / 3.17 / 8.35 | 1.55 / 0.871 | 1.38 / 0.258 | 334 |
| 0.35 | 237 / 104 / 415 | 86 / 40.9 / 146 | 4.57 / 2.65 / 6.82 | 1.81 / 1 | 1.61 / 0.258 | 382 |
| 0.4 | 234 / 100 / 413 | 84.9 / 39.5 / 145 | 3.86 / 2.26 / 5.66 | 2.06 / 1.14 | 1.84 / 0.259 | 431 |
| 0.5 | 230 / 95.5 / 410 | 83.4 / 37.6 / 144 | 2.85 / 1.7 / 4 | 2.56 / 1.44 | 2.29 / 0.26 | 527 |

## nfet L 0.3 um

| pfet L (um) | ffhot mean / least / greatest (pW) | tt 125 C mean / least / greatest (pW) | tt 27 C mean / least / greatest (pW) | D-to-Z rise / fall (ns) | TE-to-Z rise / fall (ns) | ffhot mean x TE-to-Z rise (pW ns) |
|---|---|---|---|---|---|---|
| 0.18 | 300 / 223 / 395 | 95.4 / 58.6 / 143 | 6.85 / 3.98 / 10.5 | 1.06 / 0.673 | 0.91 / 0.29 | 273 |
| 0.2 | 251 / 165 / 362 | 91.7 / 53.1 / 142 | 6.83 / 3.96 / 10.5 | 1.14 / 0.715 | 0.986 / 0.29 | 247 |
| 0.25 | 220 / 122 / 351 | 88.5 / 48.6 / 141 | 6.81 / 3.93 / 10.4 | 1.35 / 0.823 | 1.17 / 0.291 | 259 |
| 0.3 | 210 / 107 / 345 | 85.8 / 45 / 139 | 5.53 / 3.22 / 8.35 | 1.6 / 0.951 | 1.4 / 0.291 | 293 |
| 0.35 | 205 / 100 / 342 | 84.2 / 42.9 / 138 | 4.6 / 2.71 / 6.83 | 1.86 / 1.09 | 1.63 / 0.292 | 334 |
| 0.4 | 202 / 96.7 / 340 | 83.1 / 41.4 / 137 | 3.88 / 2.31 / 5.66 | 2.11 / 1.24 | 1.86 / 0.293 | 376 |
| 0.5 | 198 / 91.8 / 337 | 81.6 / 39.5 / 136 | 2.87 / 1.76 / 4.01 | 2.62 / 1.55 | 2.31 / 0.293 | 458 |

## Choice

Rule (char/latch_l_sweep.py, choose()): the nfet L is the nfet point of least mean ffhot leakage, the same at every pfet point of the sweep; the pfet L is, at that nfet L, the pfet point of least product of mean ffhot leakage and TE-to-Z rise delay at tt (the hvt pfet's leakage keeps falling up to 0.50 um, but its pull-up slows in proportion). A second-best within 1% of the best is undecided, a failure.

- nfet L = 0.18 um: mean ffhot leakage at each pfet point, least at this nfet L at every one: pfet 0.18: 0.15 -> 233, 0.18 -> 124, 0.2 -> 167, 0.225 -> 237, 0.25 -> 332, 0.3 -> 300; pfet 0.3: 0.15 -> 149, 0.18 -> 41.8, 0.2 -> 84.1, 0.225 -> 150, 0.25 -> 242, 0.3 -> 210; pfet 0.5: 0.15 -> 139, 0.18 -> 31.9, 0.2 -> 73.1, 0.225 -> 139, 0.25 -> 230, 0.3 -> 198 pW.
- Speed at nfet L 0.18 um (pfet 0.3 um): worst of the four delays 1.51 ns; at the other nfet points 0.15: 1.48 ns, 0.2: 1.52 ns, 0.225: 1.53 ns, 0.25: 1.55 ns, 0.3: 1.6 ns.
- pfet L = 0.3 um: leakage x TE-to-Z rise at nfet L 0.18 um: 0.18 -> 109.6, 0.2 -> 74.13, 0.25 -> 58.38, 0.3 -> 57.13, 0.35 -> 60.1, 0.4 -> 64.22, 0.5 -> 72.55 pW ns.
- The spec's devices.latch_weak: l_nfet 0.18, l_pfet 0.3 (equal to the choice).
