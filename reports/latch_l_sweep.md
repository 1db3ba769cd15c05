# The weak latch's leakage and delays against its channel lengths

Run: `python -m char.latch_l_sweep --report reports/latch_l_sweep.md --jobs 2` on 2026-12-18; 19 ngspice runs (one per corner and nfet L, and the transient; 2 at a time, one thread each) in 95 s wall time. Bench: char/latch_l_sweep.py.
Netlist: the weak latch's CDL (llsc__dlxz_1) with every sky130_fd_pr__nfet_01v8 at the nfet L and every sky130_fd_pr__pfet_01v8_hvt at the pfet L of the point, W as in the CDL. It is the CDL: no layout parasitics and no junction areas (the CDL carries none), so the figures compare lengths, not the drawn cell.
Leakage: operating point, gmin 1e-15 S (abstol 1e-16, reltol 1e-4, vntol 1e-9); power = |I(VPWR and VPB)| x VDD, in pW, with the current of the source that holds m added while it holds m high. States: the Liberty's twelve, GATE high with D 0/1 x TE 0/1, and GATE low holding 0 or 1 with D 0/1 x TE 0/1. The latch node m is held at the state's level by a source of its own, not the supply (the held latch is bistable); every instance's holding source carried at most 1e-09 A and its q lay at the state's level. Corners: ffhot (ff 1.95 V 125 C), tt 1.80 V 125 C, tt (1.80 V 27 C). Mean / least / greatest over the states.
Delays: tt (1.80 V 27 C), input slew 0.1 ns (20%-80%), Z into 20 fF to ground (spec characterisation.bitline_load_pf), 50% to 50%. D-to-Z with GATE and TE high; TE-to-Z: TE rises with Z left at the other level on the load by the disabled output.

## nfet L 0.15 um

| pfet L (um) | ffhot mean / least / greatest (pW) | tt 125 C mean / least / greatest (pW) | tt 27 C mean / least / greatest (pW) | D-to-Z rise / fall (ns) | TE-to-Z rise / fall (ns) | ffhot mean x TE-to-Z rise (pW ns) |
|---|---|---|---|---|---|---|
| 0.18 | 233 / 129 / 369 | 32.2 / 18.4 / 48.5 | 6.29 / 3.54 / 10.1 | 0.965 / 0.516 | 0.88 / 0.218 | 205 |
| 0.2 | 187 / 88.3 / 319 | 29.1 / 15.5 / 45.1 | 6.28 / 3.54 / 10.1 | 1.05 / 0.552 | 0.955 / 0.218 | 178 |
| 0.25 | 159 / 58.7 / 294 | 26.3 / 12.7 / 42.2 | 6.26 / 3.53 / 10 | 1.24 / 0.644 | 1.14 / 0.218 | 181 |
| 0.3 | 149 / 47.3 / 289 | 24 / 11 / 40.2 | 4.98 / 2.82 / 7.95 | 1.48 / 0.755 | 1.36 / 0.219 | 203 |
| 0.35 | 145 / 41.9 / 287 | 22.6 / 10.1 / 39.3 | 4.04 / 2.3 / 6.42 | 1.73 / 0.876 | 1.59 / 0.219 | 230 |
| 0.4 | 142 / 38.5 / 285 | 21.6 / 9.17 / 38.7 | 3.33 / 1.91 / 5.26 | 1.97 / 1.01 | 1.81 / 0.219 | 258 |
| 0.5 | 139 / 34 / 282 | 20.3 / 7.72 / 37.7 | 2.32 / 1.36 / 3.6 | 2.45 / 1.28 | 2.26 / 0.22 | 313 |

## nfet L 0.18 um

| pfet L (um) | ffhot mean / least / greatest (pW) | tt 125 C mean / least / greatest (pW) | tt 27 C mean / least / greatest (pW) | D-to-Z rise / fall (ns) | TE-to-Z rise / fall (ns) | ffhot mean x TE-to-Z rise (pW ns) |
|---|---|---|---|---|---|---|
| 0.18 | 124 / 68.4 / 175 | 17.4 / 10.5 / 23.1 | 6.21 / 3.43 / 10 | 0.986 / 0.56 | 0.889 / 0.243 | 110 |
| 0.2 | 77 / 52.5 / 99.9 | 14.2 / 9.35 / 19 | 6.19 / 3.43 / 10 | 1.07 / 0.597 | 0.964 / 0.243 | 74.3 |
| 0.25 | 50.9 / 30.5 / 71.6 | 11.6 / 7.16 / 15.5 | 6.17 / 3.43 / 9.98 | 1.27 / 0.694 | 1.15 / 0.244 | 58.5 |
| 0.3 **(chosen)** | 41.8 / 22.7 / 61.9 | 9.38 / 5.58 / 12.1 | 4.89 / 2.74 / 7.89 | 1.51 / 0.809 | 1.37 / 0.244 | 57.2 |
| 0.35 | 37.6 / 19.5 / 57.6 | 8.04 / 4.64 / 10.7 | 3.96 / 2.23 / 6.36 | 1.76 / 0.936 | 1.6 / 0.244 | 60.2 |
| 0.4 | 35.2 / 17.9 / 56.2 | 7.14 / 4.06 / 9.69 | 3.25 / 1.85 / 5.2 | 2 / 1.07 | 1.83 / 0.245 | 64.3 |
| 0.5 | 31.9 / 15.4 / 54 | 5.95 / 3.34 / 8.4 | 2.23 / 1.29 / 3.54 | 2.49 / 1.36 | 2.27 / 0.245 | 72.6 |

## nfet L 0.2 um

| pfet L (um) | ffhot mean / least / greatest (pW) | tt 125 C mean / least / greatest (pW) | tt 27 C mean / least / greatest (pW) | D-to-Z rise / fall (ns) | TE-to-Z rise / fall (ns) | ffhot mean x TE-to-Z rise (pW ns) |
|---|---|---|---|---|---|---|
| 0.18 | 167 / 121 / 218 | 29 / 20.1 / 38.4 | 6.27 / 3.52 / 10.1 | 0.994 / 0.57 | 0.89 / 0.244 | 149 |
| 0.2 | 121 / 82.4 / 169 | 25.8 / 17.1 / 35 | 6.26 / 3.52 / 10 | 1.08 / 0.607 | 0.966 / 0.244 | 117 |
| 0.25 | 93.7 / 55.4 / 143 | 23.1 / 14.3 / 32.1 | 6.24 / 3.52 / 10 | 1.28 / 0.706 | 1.15 / 0.245 | 108 |
| 0.3 | 84.1 / 44.5 / 138 | 20.7 / 12.7 / 30.8 | 4.96 / 2.81 / 7.93 | 1.52 / 0.822 | 1.37 / 0.245 | 115 |
| 0.35 | 79.5 / 38.9 / 135 | 19.3 / 11.4 / 29.8 | 4.02 / 2.29 / 6.41 | 1.77 / 0.95 | 1.6 / 0.246 | 127 |
| 0.4 | 76.7 / 35.6 / 133 | 18.3 / 10.3 / 29.1 | 3.31 / 1.9 / 5.24 | 2.02 / 1.09 | 1.83 / 0.246 | 140 |
| 0.5 | 73.1 / 31 / 130 | 17 / 8.74 / 28.1 | 2.3 / 1.35 / 3.59 | 2.51 / 1.38 | 2.28 / 0.247 | 167 |

## nfet L 0.225 um

| pfet L (um) | ffhot mean / least / greatest (pW) | tt 125 C mean / least / greatest (pW) | tt 27 C mean / least / greatest (pW) | D-to-Z rise / fall (ns) | TE-to-Z rise / fall (ns) | ffhot mean x TE-to-Z rise (pW ns) |
|---|---|---|---|---|---|---|
| 0.18 | 237 / 175 / 322 | 57.5 / 37.3 / 83.4 | 6.46 / 3.69 / 10.2 | 1.01 / 0.587 | 0.894 / 0.249 | 212 |
| 0.2 | 189 / 122 / 273 | 54.1 / 33.1 / 82 | 6.45 / 3.67 / 10.2 | 1.09 / 0.626 | 0.97 / 0.249 | 183 |
| 0.25 | 161 / 86.8 / 261 | 51.1 / 29 / 80.9 | 6.43 / 3.65 / 10.2 | 1.29 / 0.726 | 1.15 / 0.25 | 185 |
| 0.3 | 150 / 72.7 / 256 | 48.4 / 25.6 / 79.2 | 5.15 / 2.93 / 8.08 | 1.53 / 0.845 | 1.38 / 0.251 | 207 |
| 0.35 | 145 / 66.3 / 253 | 46.9 / 23.6 / 78 | 4.21 / 2.42 / 6.55 | 1.79 / 0.975 | 1.61 / 0.251 | 234 |
| 0.4 | 142 / 62.6 / 251 | 45.8 / 22.2 / 77.2 | 3.5 / 2.03 / 5.39 | 2.04 / 1.11 | 1.84 / 0.251 | 262 |
| 0.5 | 139 / 57.8 / 248 | 44.3 / 20.4 / 76.1 | 2.49 / 1.47 / 3.73 | 2.53 / 1.41 | 2.28 / 0.252 | 317 |

## nfet L 0.25 um

| pfet L (um) | ffhot mean / least / greatest (pW) | tt 125 C mean / least / greatest (pW) | tt 27 C mean / least / greatest (pW) | D-to-Z rise / fall (ns) | TE-to-Z rise / fall (ns) | ffhot mean x TE-to-Z rise (pW ns) |
|---|---|---|---|---|---|---|
| 0.18 | 332 / 228 / 466 | 97.1 / 56.5 / 151 | 6.82 / 3.92 / 10.5 | 1.02 / 0.609 | 0.898 / 0.258 | 298 |
| 0.2 | 283 / 168 / 435 | 93.4 / 51.1 / 150 | 6.81 / 3.9 / 10.5 | 1.1 / 0.649 | 0.974 / 0.258 | 275 |
| 0.25 | 252 / 126 / 424 | 90.3 / 46.6 / 149 | 6.79 / 3.88 / 10.4 | 1.31 / 0.751 | 1.16 / 0.259 | 293 |
| 0.3 | 242 / 111 / 418 | 87.6 / 43 / 147 | 5.51 / 3.17 / 8.35 | 1.55 / 0.872 | 1.38 / 0.259 | 334 |
| 0.35 | 237 / 104 / 415 | 86 / 40.9 / 146 | 4.57 / 2.65 / 6.82 | 1.81 / 1.01 | 1.61 / 0.26 | 382 |
| 0.4 | 234 / 100 / 413 | 84.9 / 39.5 / 145 | 3.86 / 2.26 / 5.66 | 2.06 / 1.15 | 1.84 / 0.26 | 431 |
| 0.5 | 230 / 95.5 / 410 | 83.4 / 37.6 / 144 | 2.85 / 1.7 / 4 | 2.56 / 1.45 | 2.29 / 0.261 | 528 |

## nfet L 0.3 um

| pfet L (um) | ffhot mean / least / greatest (pW) | tt 125 C mean / least / greatest (pW) | tt 27 C mean / least / greatest (pW) | D-to-Z rise / fall (ns) | TE-to-Z rise / fall (ns) | ffhot mean x TE-to-Z rise (pW ns) |
|---|---|---|---|---|---|---|
| 0.18 | 300 / 223 / 395 | 95.4 / 58.6 / 143 | 6.85 / 3.98 / 10.5 | 1.06 / 0.674 | 0.911 / 0.291 | 273 |
| 0.2 | 251 / 165 / 362 | 91.7 / 53.1 / 142 | 6.83 / 3.96 / 10.5 | 1.14 / 0.715 | 0.988 / 0.291 | 248 |
| 0.25 | 220 / 122 / 351 | 88.5 / 48.6 / 141 | 6.81 / 3.93 / 10.4 | 1.35 / 0.824 | 1.17 / 0.292 | 259 |
| 0.3 | 210 / 107 / 345 | 85.8 / 45 / 139 | 5.53 / 3.22 / 8.35 | 1.6 / 0.952 | 1.4 / 0.293 | 293 |
| 0.35 | 205 / 100 / 342 | 84.2 / 42.9 / 138 | 4.6 / 2.71 / 6.83 | 1.86 / 1.09 | 1.63 / 0.293 | 334 |
| 0.4 | 202 / 96.7 / 340 | 83.1 / 41.4 / 137 | 3.88 / 2.31 / 5.66 | 2.11 / 1.24 | 1.86 / 0.294 | 376 |
| 0.5 | 198 / 91.8 / 337 | 81.6 / 39.5 / 136 | 2.87 / 1.76 / 4.01 | 2.62 / 1.55 | 2.31 / 0.295 | 459 |

## Choice

Rule (char/latch_l_sweep.py, choose()): the nfet L is the nfet point of least mean ffhot leakage, the same at every pfet point of the sweep; the pfet L is, at that nfet L, the pfet point of least product of mean ffhot leakage and TE-to-Z rise delay at tt (the hvt pfet's leakage keeps falling up to 0.50 um, but its pull-up slows in proportion). A second-best within 1% of the best is undecided, a failure.

- nfet L = 0.18 um: mean ffhot leakage at each pfet point, least at this nfet L at every one: pfet 0.18: 0.15 -> 233, 0.18 -> 124, 0.2 -> 167, 0.225 -> 237, 0.25 -> 332, 0.3 -> 300; pfet 0.3: 0.15 -> 149, 0.18 -> 41.8, 0.2 -> 84.1, 0.225 -> 150, 0.25 -> 242, 0.3 -> 210; pfet 0.5: 0.15 -> 139, 0.18 -> 31.9, 0.2 -> 73.1, 0.225 -> 139, 0.25 -> 230, 0.3 -> 198 pW.
- Speed at nfet L 0.18 um (pfet 0.3 um): worst of the four delays 1.51 ns; at the other nfet points 0.15: 1.48 ns, 0.2: 1.52 ns, 0.225: 1.53 ns, 0.25: 1.55 ns, 0.3: 1.6 ns.
- pfet L = 0.3 um: leakage x TE-to-Z rise at nfet L 0.18 um: 0.18 -> 109.8, 0.2 -> 74.28, 0.25 -> 58.48, 0.3 -> 57.22, 0.35 -> 60.17, 0.4 -> 64.29, 0.5 -> 72.62 pW ns.
- The spec's devices.latch_weak: l_nfet 0.18, l_pfet 0.3 (equal to the choice).

## Inputs

The inputs this report was made from, each with its sha256 when the report was made (netlists in their canonical form, spec values as JSON). `python -m signoff.reports_current` fails when one of them is no longer what the tree holds or builds.

| kind | input | sha256 | rows made from it |
|---|---|---|---|
| netlist | cells/llsc__dlxz_1/llsc__dlxz_1.cdl | 1a74657ad9dffc2726f42da5a5e3996fb24c22a0ca349fa50073469d1708423b | all |
| spec | spec/library.yaml cells.llsc__dlxz_1.pins | 5f28484476dcbb81079362d925dcb3a071db9df76b24ec6a47180ef70abf5cf4 | all |
| spec | spec/library.yaml characterisation.bitline_load_pf | a7e46abf169710b34fe8898b950d57ec0863c3a4190e4b38c56b1f9f257d50e7 | all |
| spec | spec/library.yaml characterisation.delay_threshold | d2cbad71ff333de67d07ec676e352ab7f38248eb69c942950157220607c55e84 | all |
| spec | spec/library.yaml characterisation.gmin_leakage | 6b2293f6b9d8c5535417368e823c485c92616c2b152d20a407633ab919feb67d | all |
| spec | spec/library.yaml characterisation.slew_thresholds | 3a865fbc8533680a422367dcd4fbd6acfabb3b8e449f419c40f146c1d8e1d9e4 | all |
| spec | spec/library.yaml corners | b880c20f9531c96f8bb760f419ab4cd7dc6ebc9796414e011912b8a4c67017bd | all |
| spec | spec/library.yaml devices.latch_weak.l_nfet | e6743df815da2b68bf6347dc8821a62d7609faefe384eb3cb7b74782864870e3 | all |
| spec | spec/library.yaml devices.latch_weak.l_pfet | 221764976efe04132774d96b0253cc31434c5261737469324f222621baf34b20 | all |
| spec | spec/library.yaml devices.nfet | 8480978f2894c20611fe6d2161d078e933243067dd0e41f583d705747c4a8963 | all |
| spec | spec/library.yaml devices.pfet | 5a3dc5771ddac22bf21a7e5ab8a0c3ec09f14d6b4dfa36167bd5aa07f31a9cca | all |
| spec | spec/library.yaml library.process | 3640b013c2d35493cd62f22edc5e5722e5e9ec71b9787cbdc4cf3fab6fba2dc5 | all |
