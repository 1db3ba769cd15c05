# Slow corner temperature

Run: `python -m char.slow_corner --pex --report reports/slow_corner.md` on 2026-12-18 14:57 UTC; 2 ngspice runs (one thread each), 18 s wall time. CI runs the same gate on the extracted netlist (Makefile step `slow-corner`).
Bench: char/slow_corner.py on the extracted netlist (Magic's sky130A extraction with coupling capacitance and resistance) of llsc__dlxz_1: `build/pex/llsc__dlxz_1.spice`, canonical sha256 4f98687af53a17c6. Models ss, VDD 1.6 V (spec corners.ss.vdd), TE = 1, GATE = 1 (transparent), D ramps with every other of the spec's input slews (first and last included), Z loaded with every other of the spec's loads (first and last included) and the bit-line load. Delay = D crossing 0.5 VDD to Z crossing the same level.

| D slew (ns) | load (pF) | rise -40 C (ns) | rise 125 C (ns) | fall -40 C (ns) | fall 125 C (ns) |
|---|---|---|---|---|---|
| 0.05 | 0.002 | 0.8487 | 0.8318 | 1.347 | 1.224 |
| 0.05 | 0.01 | 1.835 | 1.652 | 1.538 | 1.455 |
| 0.05 | 0.04 | 5.478 | 4.67 | 2.013 | 2.083 |
| 0.05 | 0.02 | 3.052 | 2.66 | 1.713 | 1.682 |
| 0.2 | 0.002 | 0.9091 | 0.8819 | 1.432 | 1.293 |
| 0.2 | 0.01 | 1.895 | 1.702 | 1.623 | 1.523 |
| 0.2 | 0.04 | 5.539 | 4.721 | 2.098 | 2.152 |
| 0.2 | 0.02 | 3.112 | 2.71 | 1.798 | 1.751 |
| 0.8 | 0.002 | 1.129 | 1.06 | 1.77 | 1.541 |
| 0.8 | 0.01 | 2.114 | 1.88 | 1.961 | 1.771 |
| 0.8 | 0.04 | 5.759 | 4.9 | 2.436 | 2.4 |
| 0.8 | 0.02 | 3.331 | 2.888 | 2.136 | 1.998 |

Largest delay: -40 C 5.759 ns, 125 C 4.9 ns. Points where -40 C is slower: 22 of 24; where 125 C is slower: 2 of 24.
Slower temperature (by the largest delay): **-40 C**.
Verdict: PASS. The spec's ss temperature (corners.ss.temp = -40 C) is the slower one.
Devices in the netlist (read from it): 12 x sky130_fd_pr__nfet_01v8 W 0.42 L 0.18; 12 x sky130_fd_pr__pfet_01v8_hvt W 0.42 L 0.3.

## Inputs

The inputs this report was made from, each with its sha256 when the report was made (netlists in their canonical form, spec values as JSON). `python -m signoff.reports_current` fails when one of them is no longer what the tree holds or builds.

| kind | input | sha256 | rows made from it |
|---|---|---|---|
| file | build/gds/llsc__dlxz_1.gds | d7e7562145daa0c5a1e5f3cdcb8f96f69192d55a190af44515c092f37bbc44b5 | all |
| netlist | build/pex/llsc__dlxz_1.spice | 8dddf6669798eea2881489a1dcdf6b080db7683134647d1751acb50ec712ad9a | all |
| spec | spec/library.yaml cells.llsc__dlxz_1.pins | 5f28484476dcbb81079362d925dcb3a071db9df76b24ec6a47180ef70abf5cf4 | all |
| spec | spec/library.yaml characterisation.bitline_load_pf | a7e46abf169710b34fe8898b950d57ec0863c3a4190e4b38c56b1f9f257d50e7 | all |
| spec | spec/library.yaml characterisation.delay_threshold | d2cbad71ff333de67d07ec676e352ab7f38248eb69c942950157220607c55e84 | all |
| spec | spec/library.yaml characterisation.input_slews_ns | 663b68c496dea9e3c35318f025ca774e3cbdc5754ef689763315c792d094c6c3 | all |
| spec | spec/library.yaml characterisation.loads_pf | 9430e1f43fc90b222ebf4f6957f00cc0b9890e89344b4afd4681e054e5812e19 | all |
| spec | spec/library.yaml characterisation.slew_thresholds | 3a865fbc8533680a422367dcd4fbd6acfabb3b8e449f419c40f146c1d8e1d9e4 | all |
| spec | spec/library.yaml corners | b880c20f9531c96f8bb760f419ab4cd7dc6ebc9796414e011912b8a4c67017bd | all |
| spec | spec/library.yaml devices.nfet | 8480978f2894c20611fe6d2161d078e933243067dd0e41f583d705747c4a8963 | all |
| spec | spec/library.yaml devices.pfet | 5a3dc5771ddac22bf21a7e5ab8a0c3ec09f14d6b4dfa36167bd5aa07f31a9cca | all |
| spec | spec/library.yaml library.process | 3640b013c2d35493cd62f22edc5e5722e5e9ec71b9787cbdc4cf3fab6fba2dc5 | all |
