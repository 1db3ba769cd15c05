# Interpolation study: every midpoint of every table

Run: `python -m char.indep.midpoints` on 2026-12-17 (results under build/indep/midpoints/). Each cell and corner is one run of the re-simulation gate with `--points midpoints`: every point half-way between neighbouring index points of every table (on one axis or both, the other axis on its grid points) is simulated by the independent bench and compared with the table's value interpolated linearly on each axis, within the gate's band (spec tolerances.arc_resim for delays and transitions, tolerances.resim_bands for the others). 'worst' is |interpolated - simulated| over the band's width (at most 1 inside the band); a constraint point's search stops at an eighth of its band (resim STUDY_PLAN), so its 'worst' is known to that step.

Grid of the spec: input_slews_ns [0.05, 0.1, 0.2, 0.4, 0.8], loads_pf [0.002, 0.005, 0.01, 0.02, 0.04], constraint_slews_ns [0.05, 0.2, 0.8], disable_slews_ns [0.05, 0.0625, 0.075, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8].

## llsc__dlxz_1 at tt

1139 of 1140 midpoints of 32 tables within their band. Netlist llsc__dlxz_1.spice (sha256 83e49e684fcd3086); 85 ngspice runs, 1584 s of ngspice time in all.

| table | midpoints | within band | worst |
|---|---|---|---|
| D internal_power when !GATE rise_power | 4 | 4 | 0.06 at point (0.5,): table -0.0025341, bench -0.00255 |
| D internal_power when !GATE fall_power | 4 | 4 | 0.33 at point (0.5,): table 0.0026859, bench 0.0026 |
| GATE internal_power rise_power | 4 | 4 | 0.05 at point (3.5,): table -0.0047421, bench -0.0047665 |
| GATE internal_power fall_power | 4 | 4 | 0.49 at point (1.5,): table 0.015019, bench 0.014324 |
| TE internal_power rise_power | 4 | 4 | 0.24 at point (3.5,): table -0.0027506, bench -0.0028173 |
| TE internal_power fall_power | 4 | 4 | 0.21 at point (1.5,): table 0.0098812, bench 0.0096802 |
| Z from D combinational cell_rise | 56 | 56 | 0.08 at point (4, 0.5): table 0.76989, bench 0.76675 |
| Z from D combinational rise_transition | 56 | 56 | 0.16 at point (3.5, 0): table 0.34343, bench 0.34628 |
| Z from D combinational cell_fall | 56 | 56 | 0.35 at point (1.5, 0.5): table 0.82895, bench 0.84375 |
| Z from D combinational fall_transition | 56 | 56 | 0.28 at point (0.5, 0): table 0.12679, bench 0.12861 |
| Z from GATE rising_edge cell_rise | 56 | 56 | 0.11 at point (4, 0.5): table 0.7844, bench 0.7803 |
| Z from GATE rising_edge rise_transition | 56 | 56 | 0.15 at point (2.5, 0): table 0.34295, bench 0.34553 |
| Z from GATE rising_edge cell_fall | 56 | 56 | 0.28 at point (3.5, 0.5): table 0.9267, bench 0.93995 |
| Z from GATE rising_edge fall_transition | 56 | 56 | 0.27 at point (0.5, 0): table 0.12665, bench 0.12835 |
| Z from TE three_state_disable cell_rise | 11 | 11 | 0.75 at point (0.5,): table 0.01381, bench 0.012302 |
| Z from TE three_state_disable rise_transition | 11 | 11 | 0.47 at point (0.5,): table 0.048595, bench 0.047479 |
| Z from TE three_state_disable cell_fall | 11 | 11 | 0.50 at point (9.5,): table 0.51933, bench 0.50665 |
| Z from TE three_state_disable fall_transition | 11 | 10 | 1.47 at point (9.5,): table 0.18807, bench 0.17522 |
| Z from TE three_state_enable cell_rise | 56 | 56 | 0.20 at point (3.5, 0): table 0.4345, bench 0.43893 |
| Z from TE three_state_enable rise_transition | 56 | 56 | 0.23 at point (2.5, 0.5): table 0.46095, bench 0.46633 |
| Z from TE three_state_enable cell_fall | 56 | 56 | 0.74 at point (3.5, 0.5): table 0.1717, bench 0.17826 |
| Z from TE three_state_enable fall_transition | 56 | 56 | 0.85 at point (3.5, 0.5): table 0.16145, bench 0.16864 |
| Z from D internal_power rise_power | 56 | 56 | 0.18 at point (0.5, 0): table 0.021144, bench 0.021339 |
| Z from D internal_power fall_power | 56 | 56 | 0.29 at point (0, 0.5): table 0.027755, bench 0.028169 |
| Z from GATE internal_power rise_power | 56 | 56 | 0.18 at point (1.5, 0): table 0.018218, bench 0.018386 |
| Z from GATE internal_power fall_power | 56 | 56 | 0.29 at point (0.5, 0): table 0.020869, bench 0.021171 |
| Z from TE internal_power rise_power | 56 | 56 | 0.38 at point (0, 0.5): table 0.0035838, bench 0.0036593 |
| Z from TE internal_power fall_power | 56 | 56 | 0.19 at point (0.5, 0): table -0.00067816, bench -0.00064057 |
| D from GATE setup_falling rise_constraint | 16 | 16 | 0.84 at point (1.5, 0): table 0.30884, bench 0.32235 |
| D from GATE setup_falling fall_constraint | 16 | 16 | 0.38 at point (1.5, 0): table 0.29773, bench 0.29215 |
| D from GATE hold_falling rise_constraint | 16 | 16 | 0.94 at point (1.5, 0): table -0.3053, bench -0.32031 |
| D from GATE hold_falling fall_constraint | 16 | 16 | 0.25 at point (1.5, 0): table -0.29419, bench -0.29051 |

## llsc__dlxz_1 at ss

1139 of 1140 midpoints of 32 tables within their band. Netlist llsc__dlxz_1.spice (sha256 83e49e684fcd3086); 81 ngspice runs, 1360 s of ngspice time in all.

| table | midpoints | within band | worst |
|---|---|---|---|
| D internal_power when !GATE rise_power | 4 | 4 | 0.06 at point (1.5,): table -0.001775, bench -0.001788 |
| D internal_power when !GATE fall_power | 4 | 4 | 0.36 at point (0.5,): table 0.0018727, bench 0.0018013 |
| GATE internal_power rise_power | 4 | 4 | 0.06 at point (1.5,): table -0.0030938, bench -0.0031112 |
| GATE internal_power fall_power | 4 | 4 | 0.48 at point (2.5,): table 0.011094, bench 0.010588 |
| TE internal_power rise_power | 4 | 4 | 0.12 at point (0.5,): table -0.0014826, bench -0.0015065 |
| TE internal_power fall_power | 4 | 4 | 0.24 at point (0.5,): table 0.0074685, bench 0.0072903 |
| Z from D combinational cell_rise | 56 | 56 | 0.11 at point (0.5, 0): table 0.89514, bench 0.89019 |
| Z from D combinational rise_transition | 56 | 56 | 0.08 at point (3.5, 0): table 0.59273, bench 0.59502 |
| Z from D combinational cell_fall | 56 | 56 | 0.39 at point (0, 0.5): table 1.4051, bench 1.4329 |
| Z from D combinational fall_transition | 56 | 56 | 0.27 at point (4, 1.5): table 0.26535, bench 0.26902 |
| Z from GATE rising_edge cell_rise | 56 | 56 | 0.10 at point (0.5, 0): table 0.8835, bench 0.87924 |
| Z from GATE rising_edge rise_transition | 56 | 56 | 0.08 at point (0.5, 0): table 0.5926, bench 0.59508 |
| Z from GATE rising_edge cell_fall | 56 | 56 | 0.28 at point (3.5, 0.5): table 1.6257, bench 1.6485 |
| Z from GATE rising_edge fall_transition | 56 | 56 | 0.25 at point (0.5, 1.5): table 0.26515, bench 0.26854 |
| Z from TE three_state_disable cell_rise | 11 | 10 | 1.11 at point (0.5,): table 0.007955, bench 0.005729 |
| Z from TE three_state_disable rise_transition | 11 | 11 | 0.86 at point (0.5,): table 0.044385, bench 0.04255 |
| Z from TE three_state_disable cell_fall | 11 | 11 | 0.03 at point (3.5,): table 0.36827, bench 0.36775 |
| Z from TE three_state_disable fall_transition | 11 | 11 | 1.00 at point (8.5,): table 0.16692, bench 0.15898 |
| Z from TE three_state_enable cell_rise | 56 | 56 | 0.10 at point (3.5, 0.5): table 0.97785, bench 0.98258 |
| Z from TE three_state_enable rise_transition | 56 | 56 | 0.25 at point (3.5, 0): table 0.5792, bench 0.58659 |
| Z from TE three_state_enable cell_fall | 56 | 56 | 0.49 at point (2.5, 0.5): table 0.19327, bench 0.19808 |
| Z from TE three_state_enable fall_transition | 56 | 56 | 0.74 at point (3.5, 0.5): table 0.1626, bench 0.16885 |
| Z from D internal_power rise_power | 56 | 56 | 0.18 at point (1.5, 0): table 0.015418, bench 0.015559 |
| Z from D internal_power fall_power | 56 | 56 | 0.37 at point (0.5, 0): table 0.020141, bench 0.02052 |
| Z from GATE internal_power rise_power | 56 | 56 | 0.24 at point (0, 0.5): table 0.013745, bench 0.013911 |
| Z from GATE internal_power fall_power | 56 | 56 | 0.43 at point (0.5, 0): table 0.01526, bench 0.015592 |
| Z from TE internal_power rise_power | 56 | 56 | 0.25 at point (2, 0.5): table 0.0027485, bench 0.0027993 |
| Z from TE internal_power fall_power | 56 | 56 | 0.16 at point (2.5, 0): table -0.00044969, bench -0.00041671 |
| D from GATE setup_falling rise_constraint | 16 | 16 | 0.37 at point (1, 1.5): table 0.46118, bench 0.46983 |
| D from GATE setup_falling fall_constraint | 16 | 16 | 0.37 at point (1.5, 0): table 0.65637, bench 0.66868 |
| D from GATE hold_falling rise_constraint | 16 | 16 | 0.37 at point (1.5, 1.5): table -0.54968, bench -0.55999 |
| D from GATE hold_falling fall_constraint | 16 | 16 | 0.25 at point (1.5, 1.5): table -0.91943, bench -0.90794 |

## llsc__buf_2 at tt

336 of 336 midpoints of 6 tables within their band. Netlist llsc__buf_2.spice (sha256 76c2f188cae6b52d); 11 ngspice runs, 74 s of ngspice time in all.

| table | midpoints | within band | worst |
|---|---|---|---|
| X from A combinational cell_rise | 56 | 56 | 0.39 at point (3.5, 0.5): table 0.20484, bench 0.20891 |
| X from A combinational rise_transition | 56 | 56 | 0.87 at point (0.5, 0): table 0.03297, bench 0.031238 |
| X from A combinational cell_fall | 56 | 56 | 0.29 at point (3.5, 0.5): table 0.34331, bench 0.34831 |
| X from A combinational fall_transition | 56 | 56 | 0.81 at point (0.5, 0): table 0.029125, bench 0.027505 |
| X from A internal_power rise_power | 56 | 56 | 0.76 at point (0, 3.5): table 0.012277, bench 0.011825 |
| X from A internal_power fall_power | 56 | 56 | 0.07 at point (2.5, 1): table 0.016727, bench 0.016667 |

## llsc__buf_2 at ss

336 of 336 midpoints of 6 tables within their band. Netlist llsc__buf_2.spice (sha256 76c2f188cae6b52d); 11 ngspice runs, 75 s of ngspice time in all.

| table | midpoints | within band | worst |
|---|---|---|---|
| X from A combinational cell_rise | 56 | 56 | 0.22 at point (3.5, 0.5): table 0.37466, bench 0.37884 |
| X from A combinational rise_transition | 56 | 56 | 0.17 at point (1, 0.5): table 0.065795, bench 0.065253 |
| X from A combinational cell_fall | 56 | 56 | 0.13 at point (0.5, 0): table 0.24709, bench 0.24549 |
| X from A combinational fall_transition | 56 | 56 | 0.53 at point (3.5, 0): table 0.042735, bench 0.041627 |
| X from A internal_power rise_power | 56 | 56 | 0.47 at point (4, 3.5): table 0.0085648, bench 0.0083666 |
| X from A internal_power fall_power | 56 | 56 | 0.12 at point (3, 3.5): table 0.013183, bench 0.013105 |

## Liberty files studied (sha256)

- `cells/llsc__dlxz_1/llsc__dlxz_1__tt.lib` 3ef7fe3d7a665bcf99446b268bc7f5f0e360441e6ce6afeb6ce2fb88a3b5cf58
- `cells/llsc__dlxz_1/llsc__dlxz_1__ss.lib` 8fef3fae707b160cfffbc3b1960a7a2b5ec61bc45a2a573cd5b0aa21999ac524
- `cells/llsc__buf_2/llsc__buf_2__tt.lib` ea9d30ed5bf19e2b9d90be3dcaae463d57fb333b26186e5c91b806c7bb7c0260
- `cells/llsc__buf_2/llsc__buf_2__ss.lib` 094f33abf0280515285da4bf36c1fdfd343d205150c1868eafafdafea09fccb4

## Midpoints outside their band

- llsc__dlxz_1 tt three_state_disable fall_transition Z from TE, three_state_disable, point (9.5,) (slew 0.65 ns, load 0.002 pF)
- llsc__dlxz_1 ss three_state_disable cell_rise Z from TE, three_state_disable, point (0.5,) (slew 0.05625 ns, load 0.002 pF)
