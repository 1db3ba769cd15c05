# Slow corner temperature

Run: `python -m char.slow_corner --report reports/slow_corner.md` on 2026-12-17; 2 ngspice runs (one thread each), 53 s wall time.
Bench: char/slow_corner.py on the CDL netlist of llsc__dlxz_1 (schematic, no parasitics), models ss, VDD 1.6 V (spec corners.ss.vdd), TE = 1, GATE = 1 (transparent), D ramps with the spec's input slews, Z loaded with the spec's loads and the bit-line load. Delay = D crossing 0.5 VDD to Z crossing the same level.

| D slew (ns) | load (pF) | rise -40 C (ns) | rise 125 C (ns) | fall -40 C (ns) | fall 125 C (ns) |
|---|---|---|---|---|---|
| 0.05 | 0.002 | 0.668 | 0.6634 | 1.003 | 0.9326 |
| 0.05 | 0.01 | 1.631 | 1.467 | 1.181 | 1.149 |
| 0.05 | 0.04 | 5.191 | 4.429 | 1.616 | 1.737 |
| 0.05 | 0.02 | 2.819 | 2.456 | 1.34 | 1.359 |
| 0.2 | 0.002 | 0.7222 | 0.7069 | 1.086 | 0.9982 |
| 0.2 | 0.01 | 1.685 | 1.511 | 1.264 | 1.214 |
| 0.2 | 0.04 | 5.246 | 4.473 | 1.699 | 1.803 |
| 0.2 | 0.02 | 2.874 | 2.5 | 1.423 | 1.425 |
| 0.8 | 0.002 | 0.9003 | 0.8428 | 1.421 | 1.243 |
| 0.8 | 0.01 | 1.863 | 1.647 | 1.599 | 1.459 |
| 0.8 | 0.04 | 5.427 | 4.611 | 2.035 | 2.048 |
| 0.8 | 0.02 | 3.053 | 2.637 | 1.759 | 1.67 |

Largest delay: -40 C 5.427 ns, 125 C 4.611 ns. Points where -40 C is slower: 19 of 24; where 125 C is slower: 5 of 24.
Slower temperature (by the largest delay): **-40 C**.
The spec's ss temperature (corners.ss.temp = -40 C) is the slower one and stays.
Device sizes in the netlist: spec devices.latch_weak = {'l_nfet': 0.225, 'l_pfet': 0.3, 'w_nfet': 0.42, 'w_pfet': 0.42}.
