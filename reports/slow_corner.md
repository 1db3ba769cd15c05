# Slow corner temperature

Run: `python -m char.slow_corner --pex --report reports/slow_corner.md` on 2026-12-17 20:17 UTC; 2 ngspice runs (one thread each), 96 s wall time. CI runs the same gate on the extracted netlist (Makefile step `slow-corner`).
Bench: char/slow_corner.py on the extracted netlist (Magic's sky130A extraction with coupling capacitance and resistance) of llsc__dlxz_1: `build/pex/llsc__dlxz_1.spice`, canonical sha256 13d65129747a2a66. Models ss, VDD 1.6 V (spec corners.ss.vdd), TE = 1, GATE = 1 (transparent), D ramps with every other of the spec's input slews (first and last included), Z loaded with every other of the spec's loads (first and last included) and the bit-line load. Delay = D crossing 0.5 VDD to Z crossing the same level.

| D slew (ns) | load (pF) | rise -40 C (ns) | rise 125 C (ns) | fall -40 C (ns) | fall 125 C (ns) |
|---|---|---|---|---|---|
| 0.05 | 0.002 | 0.8855 | 0.869 | 1.368 | 1.239 |
| 0.05 | 0.01 | 1.873 | 1.69 | 1.564 | 1.471 |
| 0.05 | 0.04 | 5.517 | 4.71 | 2.042 | 2.102 |
| 0.05 | 0.02 | 3.09 | 2.699 | 1.742 | 1.7 |
| 0.2 | 0.002 | 0.9411 | 0.9139 | 1.453 | 1.306 |
| 0.2 | 0.01 | 1.929 | 1.735 | 1.648 | 1.538 |
| 0.2 | 0.04 | 5.573 | 4.755 | 2.127 | 2.17 |
| 0.2 | 0.02 | 3.146 | 2.744 | 1.826 | 1.768 |
| 0.8 | 0.002 | 1.138 | 1.066 | 1.788 | 1.551 |
| 0.8 | 0.01 | 2.124 | 1.887 | 1.983 | 1.783 |
| 0.8 | 0.04 | 5.771 | 4.908 | 2.462 | 2.415 |
| 0.8 | 0.02 | 3.342 | 2.896 | 2.162 | 2.013 |

Largest delay: -40 C 5.771 ns, 125 C 4.908 ns. Points where -40 C is slower: 22 of 24; where 125 C is slower: 2 of 24.
Slower temperature (by the largest delay): **-40 C**.
Verdict: PASS. The spec's ss temperature (corners.ss.temp = -40 C) is the slower one.
Device sizes in the netlist: spec devices.latch_weak = {'l_nfet': 0.225, 'l_pfet': 0.3, 'w_nfet': 0.42, 'w_pfet': 0.42}.
