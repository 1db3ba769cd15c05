# Interpolation study: every midpoint of every table

Run: `python -m char.indep.midpoints` on 2026-12-19 (results under build/indep/midpoints/). Each cell and corner is one run of the re-simulation gate with `--points midpoints`: every point half-way between neighbouring index points of every table (on one axis or both, the other axis on its grid points) is simulated by the independent bench and compared with the table's value interpolated linearly on each axis, within the gate's band (spec tolerances.arc_resim for delays and transitions, tolerances.resim_bands for the others). 'worst' is |interpolated - simulated| over the band's width (at most 1 inside the band); a constraint point's search stops at an eighth of its band (resim STUDY_PLAN), so its 'worst' is known to that step.

Grid of the spec: input_slews_ns [0.05, 0.1, 0.2, 0.4, 0.8], loads_pf [0.002, 0.005, 0.01, 0.02, 0.04], constraint_slews_ns [0.05, 0.2, 0.4, 0.6, 0.8], disable_slews_ns [0.05, 0.0625, 0.075, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8]. llsc__dlxz_4's own load index (cell_loads_pf): [0.005, 0.01, 0.05, 0.2, 0.5].

## llsc__dlxz_1 at tt

1299 of 1300 midpoints of 32 tables within their band. Netlist llsc__dlxz_1.spice (canonical sha256 4f98687af53a17c6); 2227 ngspice runs (451 of them the results of earlier runs of the same decks, from the run cache), 397 s of ngspice time in all.

| table | midpoints | within band | worst |
|---|---|---|---|
| D internal_power when !GATE rise_power | 4 | 4 | 0.07 at point (0.5,): table -0.0025243, bench -0.0025431 |
| D internal_power when !GATE fall_power | 4 | 4 | 0.34 at point (0.5,): table 0.0026924, bench 0.0026045 |
| GATE internal_power rise_power | 4 | 4 | 0.02 at point (0.5,): table -0.00412, bench -0.0041118 |
| GATE internal_power fall_power | 4 | 4 | 0.49 at point (1.5,): table 0.01462, bench 0.013934 |
| TE internal_power rise_power | 4 | 4 | 0.19 at point (3.5,): table -0.0027355, bench -0.0027874 |
| TE internal_power fall_power | 4 | 4 | 0.19 at point (0.5,): table 0.0099361, bench 0.0097503 |
| Z from D combinational cell_rise | 56 | 56 | 0.09 at point (0.5, 0): table 0.51168, bench 0.50932 |
| Z from D combinational rise_transition | 56 | 56 | 0.04 at point (2, 0.5): table 0.4589, bench 0.45974 |
| Z from D combinational cell_fall | 56 | 56 | 0.34 at point (1.5, 0.5): table 0.81261, bench 0.82659 |
| Z from D combinational fall_transition | 56 | 56 | 0.12 at point (1.5, 0): table 0.11666, bench 0.11599 |
| Z from GATE rising_edge cell_rise | 56 | 56 | 0.08 at point (3.5, 0): table 0.6373, bench 0.63993 |
| Z from GATE rising_edge rise_transition | 56 | 56 | 0.04 at point (3, 0.5): table 0.4588, bench 0.45964 |
| Z from GATE rising_edge cell_fall | 56 | 56 | 0.25 at point (3.5, 0.5): table 0.9176, bench 0.92934 |
| Z from GATE rising_edge fall_transition | 56 | 56 | 0.11 at point (3.5, 0): table 0.1167, bench 0.11605 |
| Z from TE three_state_disable cell_rise | 11 | 11 | 0.08 at point (10.5,): table 0.01108, bench 0.010916 |
| Z from TE three_state_disable rise_transition | 11 | 11 | 0.07 at point (0.5,): table 0.04508, bench 0.044915 |
| Z from TE three_state_disable cell_fall | 11 | 11 | 0.47 at point (9.5,): table 0.51733, bench 0.50549 |
| Z from TE three_state_disable fall_transition | 11 | 10 | 1.44 at point (9.5,): table 0.19037, bench 0.17755 |
| Z from TE three_state_enable cell_rise | 56 | 56 | 0.22 at point (3.5, 0): table 0.4428, bench 0.4478 |
| Z from TE three_state_enable rise_transition | 56 | 56 | 0.16 at point (2.5, 0): table 0.3256, bench 0.32825 |
| Z from TE three_state_enable cell_fall | 56 | 56 | 0.73 at point (3.5, 0.5): table 0.18263, bench 0.18958 |
| Z from TE three_state_enable fall_transition | 56 | 56 | 0.58 at point (3.5, 0.5): table 0.15843, bench 0.16318 |
| Z from D internal_power rise_power | 56 | 56 | 0.17 at point (1.5, 3): table 0.020309, bench 0.020481 |
| Z from D internal_power fall_power | 56 | 56 | 0.29 at point (0.5, 0): table 0.026053, bench 0.026437 |
| Z from GATE internal_power rise_power | 56 | 56 | 0.19 at point (0.5, 3): table 0.017791, bench 0.017957 |
| Z from GATE internal_power fall_power | 56 | 56 | 0.31 at point (0.5, 0): table 0.019282, bench 0.019581 |
| Z from TE internal_power rise_power | 56 | 56 | 0.23 at point (1, 1.5): table 0.0035312, bench 0.0035779 |
| Z from TE internal_power fall_power | 56 | 56 | 0.13 at point (0.5, 0): table -0.00064138, bench -0.0006148 |
| D from GATE setup_falling rise_constraint | 56 | 56 | 0.92 at point (0.5, 0): table 0.22314, bench 0.21338 |
| D from GATE setup_falling fall_constraint | 56 | 56 | 0.78 at point (3.5, 0): table 0.18189, bench 0.17506 |
| D from GATE hold_falling rise_constraint | 56 | 56 | 0.51 at point (0.5, 0.5): table -0.23944, bench -0.23345 |
| D from GATE hold_falling fall_constraint | 56 | 56 | 0.51 at point (3.5, 1): table -0.25134, bench -0.24506 |

## llsc__dlxz_1 at ss

1300 of 1300 midpoints of 32 tables within their band. Netlist llsc__dlxz_1.spice (canonical sha256 4f98687af53a17c6); 2227 ngspice runs (451 of them the results of earlier runs of the same decks, from the run cache), 383 s of ngspice time in all.

| table | midpoints | within band | worst |
|---|---|---|---|
| D internal_power when !GATE rise_power | 4 | 4 | 0.07 at point (0.5,): table -0.0017703, bench -0.0017837 |
| D internal_power when !GATE fall_power | 4 | 4 | 0.31 at point (0.5,): table 0.0018779, bench 0.0018154 |
| GATE internal_power rise_power | 4 | 4 | 0.02 at point (3.5,): table -0.0033204, bench -0.0033123 |
| GATE internal_power fall_power | 4 | 4 | 0.48 at point (1.5,): table 0.010957, bench 0.010452 |
| TE internal_power rise_power | 4 | 4 | 0.02 at point (1.5,): table -0.0015371, bench -0.0015412 |
| TE internal_power fall_power | 4 | 4 | 0.22 at point (0.5,): table 0.0073403, bench 0.0071817 |
| Z from D combinational cell_rise | 56 | 56 | 0.11 at point (0.5, 0): table 0.85899, bench 0.85428 |
| Z from D combinational rise_transition | 56 | 56 | 0.03 at point (3, 0.5): table 0.80581, bench 0.80707 |
| Z from D combinational cell_fall | 56 | 56 | 0.36 at point (0, 0.5): table 1.3834, bench 1.4087 |
| Z from D combinational fall_transition | 56 | 56 | 0.15 at point (0.5, 0): table 0.14891, bench 0.1478 |
| Z from GATE rising_edge cell_rise | 56 | 56 | 0.09 at point (0.5, 0): table 0.84825, bench 0.84425 |
| Z from GATE rising_edge rise_transition | 56 | 56 | 0.04 at point (1, 0.5): table 0.80585, bench 0.8073 |
| Z from GATE rising_edge cell_fall | 56 | 56 | 0.24 at point (0.5, 0.5): table 1.4277, bench 1.4449 |
| Z from GATE rising_edge fall_transition | 56 | 56 | 0.12 at point (0.5, 0): table 0.1487, bench 0.14784 |
| Z from TE three_state_disable cell_rise | 11 | 11 | 0.33 at point (0.5,): table 0.001275, bench 0.00061617 |
| Z from TE three_state_disable rise_transition | 11 | 11 | 0.32 at point (0.5,): table 0.039105, bench 0.038469 |
| Z from TE three_state_disable cell_fall | 11 | 11 | 0.05 at point (2.5,): table 0.3433, bench 0.34247 |
| Z from TE three_state_disable fall_transition | 11 | 11 | 0.41 at point (8.5,): table 0.16784, bench 0.17137 |
| Z from TE three_state_enable cell_rise | 56 | 56 | 0.11 at point (3.5, 0.5): table 0.98785, bench 0.99344 |
| Z from TE three_state_enable rise_transition | 56 | 56 | 0.20 at point (3.5, 0): table 0.567, bench 0.5728 |
| Z from TE three_state_enable cell_fall | 56 | 56 | 0.50 at point (3.5, 1.5): table 0.3806, bench 0.39031 |
| Z from TE three_state_enable fall_transition | 56 | 56 | 0.55 at point (3.5, 0.5): table 0.16105, bench 0.16559 |
| Z from D internal_power rise_power | 56 | 56 | 0.15 at point (1, 0.5): table 0.01478, bench 0.014888 |
| Z from D internal_power fall_power | 56 | 56 | 0.39 at point (0.5, 0): table 0.01897, bench 0.019347 |
| Z from GATE internal_power rise_power | 56 | 56 | 0.21 at point (0, 0.5): table 0.013101, bench 0.013238 |
| Z from GATE internal_power fall_power | 56 | 56 | 0.44 at point (0.5, 0): table 0.014109, bench 0.014428 |
| Z from TE internal_power rise_power | 56 | 56 | 0.19 at point (1, 0.5): table 0.0027529, bench 0.0027904 |
| Z from TE internal_power fall_power | 56 | 56 | 0.11 at point (0, 2.5): table -0.0002433, bench -0.00022119 |
| D from GATE setup_falling rise_constraint | 56 | 56 | 0.51 at point (0.5, 0): table 0.29456, bench 0.28719 |
| D from GATE setup_falling fall_constraint | 56 | 56 | 0.25 at point (2.5, 0.5): table 0.68652, bench 0.67794 |
| D from GATE hold_falling rise_constraint | 56 | 56 | 0.38 at point (0.5, 0.5): table -0.31482, bench -0.30892 |
| D from GATE hold_falling fall_constraint | 56 | 56 | 0.25 at point (2.5, 1): table -0.72266, bench -0.71362 |

## llsc__dlxz_1 at ffhot

1297 of 1300 midpoints of 32 tables within their band. Netlist llsc__dlxz_1.spice (canonical sha256 4f98687af53a17c6); 2227 ngspice runs (451 of them the results of earlier runs of the same decks, from the run cache), 385 s of ngspice time in all.

| table | midpoints | within band | worst |
|---|---|---|---|
| D internal_power when !GATE rise_power | 4 | 4 | 0.07 at point (0.5,): table -0.0032916, bench -0.0033151 |
| D internal_power when !GATE fall_power | 4 | 4 | 0.32 at point (0.5,): table 0.0035687, bench 0.0034566 |
| GATE internal_power rise_power | 4 | 4 | 0.05 at point (3.5,): table -0.0055419, bench -0.005569 |
| GATE internal_power fall_power | 4 | 4 | 0.46 at point (0.5,): table 0.018308, bench 0.017503 |
| TE internal_power rise_power | 4 | 4 | 0.43 at point (3.5,): table -0.0029506, bench -0.0030845 |
| TE internal_power fall_power | 4 | 4 | 0.12 at point (0.5,): table 0.012349, bench 0.012204 |
| Z from D combinational cell_rise | 56 | 56 | 0.16 at point (3.5, 0): table 0.42031, bench 0.42376 |
| Z from D combinational rise_transition | 56 | 56 | 0.02 at point (0.5, 0.5): table 0.33733, bench 0.33767 |
| Z from D combinational cell_fall | 56 | 56 | 0.32 at point (0.5, 0.5): table 0.5311, bench 0.53966 |
| Z from D combinational fall_transition | 56 | 56 | 0.29 at point (3.5, 0): table 0.11557, bench 0.11394 |
| Z from GATE rising_edge cell_rise | 56 | 56 | 0.15 at point (3.5, 0): table 0.4291, bench 0.43239 |
| Z from GATE rising_edge rise_transition | 56 | 56 | 0.03 at point (2, 0.5): table 0.3371, bench 0.33758 |
| Z from GATE rising_edge cell_fall | 56 | 56 | 0.23 at point (2.5, 0.5): table 0.59378, bench 0.60083 |
| Z from GATE rising_edge fall_transition | 56 | 56 | 0.12 at point (3.5, 1.5): table 0.1813, bench 0.18238 |
| Z from TE three_state_disable cell_rise | 11 | 11 | 0.23 at point (0.5,): table 0.018325, bench 0.017861 |
| Z from TE three_state_disable rise_transition | 11 | 11 | 0.18 at point (0.5,): table 0.05272, bench 0.052252 |
| Z from TE three_state_disable cell_fall | 11 | 11 | 0.50 at point (6.5,): table 0.29026, bench 0.29775 |
| Z from TE three_state_disable fall_transition | 11 | 10 | 1.39 at point (3.5,): table 0.085095, bench 0.079553 |
| Z from TE three_state_enable cell_rise | 56 | 56 | 0.34 at point (3.5, 0.5): table 0.34077, bench 0.34661 |
| Z from TE three_state_enable rise_transition | 56 | 56 | 0.20 at point (3.5, 0): table 0.22555, bench 0.22335 |
| Z from TE three_state_enable cell_fall | 56 | 54 | 1.45 at point (3.5, 0.5): table 0.096825, bench 0.1044 |
| Z from TE three_state_enable fall_transition | 56 | 56 | 0.59 at point (3.5, 0.5): table 0.16005, bench 0.16489 |
| Z from D internal_power rise_power | 56 | 56 | 0.20 at point (2, 2.5): table 0.025283, bench 0.025536 |
| Z from D internal_power fall_power | 56 | 56 | 0.28 at point (0.5, 0): table 0.033797, bench 0.03428 |
| Z from GATE internal_power rise_power | 56 | 56 | 0.20 at point (0.5, 3): table 0.021789, bench 0.022013 |
| Z from GATE internal_power fall_power | 56 | 56 | 0.26 at point (0.5, 0): table 0.025012, bench 0.025339 |
| Z from TE internal_power rise_power | 56 | 56 | 0.33 at point (4, 0.5): table 0.0037446, bench 0.0038116 |
| Z from TE internal_power fall_power | 56 | 56 | 0.21 at point (0.5, 0): table -0.0012654, bench -0.0012229 |
| D from GATE setup_falling rise_constraint | 56 | 56 | 0.78 at point (0.5, 0): table 0.18982, bench 0.1827 |
| D from GATE setup_falling fall_constraint | 56 | 56 | 0.63 at point (3.5, 0): table 0.12158, bench 0.11778 |
| D from GATE hold_falling rise_constraint | 56 | 56 | 0.38 at point (0.5, 0): table -0.18469, bench -0.18123 |
| D from GATE hold_falling fall_constraint | 56 | 56 | 0.38 at point (4, 0.5): table -0.11328, bench -0.11553 |

## llsc__dlxz_4 at tt

1294 of 1300 midpoints of 32 tables within their band. Netlist llsc__dlxz_4.spice (canonical sha256 dba7456176517d2b); 2227 ngspice runs (451 of them the results of earlier runs of the same decks, from the run cache), 696 s of ngspice time in all.

| table | midpoints | within band | worst |
|---|---|---|---|
| D internal_power when !GATE rise_power | 4 | 4 | 0.08 at point (0.5,): table -0.0025231, bench -0.0025423 |
| D internal_power when !GATE fall_power | 4 | 4 | 0.34 at point (0.5,): table 0.0026923, bench 0.0026045 |
| GATE internal_power rise_power | 4 | 4 | 0.02 at point (0.5,): table -0.0041223, bench -0.0041151 |
| GATE internal_power fall_power | 4 | 4 | 0.49 at point (1.5,): table 0.014633, bench 0.013947 |
| TE internal_power rise_power | 4 | 4 | 0.31 at point (3.5,): table -0.00066087, bench -0.00072211 |
| TE internal_power fall_power | 4 | 4 | 0.14 at point (0.5,): table 0.012691, bench 0.012518 |
| Z from D combinational cell_rise | 56 | 56 | 0.10 at point (0.5, 0): table 0.3926, bench 0.39068 |
| Z from D combinational rise_transition | 56 | 56 | 0.02 at point (1.5, 0.5): table 0.20234, bench 0.20256 |
| Z from D combinational cell_fall | 56 | 56 | 0.47 at point (1.5, 1.5): table 1.158, bench 1.1859 |
| Z from D combinational fall_transition | 56 | 56 | 0.33 at point (4, 1.5): table 0.23795, bench 0.24196 |
| Z from GATE rising_edge cell_rise | 56 | 56 | 0.15 at point (3.5, 0.5): table 0.57245, bench 0.57667 |
| Z from GATE rising_edge rise_transition | 56 | 56 | 0.03 at point (4, 0.5): table 0.2051, bench 0.20543 |
| Z from GATE rising_edge cell_fall | 56 | 56 | 0.42 at point (3.5, 1.5): table 1.2619, bench 1.2891 |
| Z from GATE rising_edge fall_transition | 56 | 56 | 0.33 at point (2, 1.5): table 0.2379, bench 0.24187 |
| Z from TE three_state_disable cell_rise | 11 | 11 | 0.10 at point (5.5,): table 0.00679, bench 0.0065928 |
| Z from TE three_state_disable rise_transition | 11 | 11 | 0.03 at point (3.5,): table 0.093535, bench 0.093413 |
| Z from TE three_state_disable cell_fall | 11 | 11 | 0.11 at point (2.5,): table 0.31315, bench 0.31142 |
| Z from TE three_state_disable fall_transition | 11 | 11 | 0.69 at point (5.5,): table 0.17288, bench 0.16713 |
| Z from TE three_state_enable cell_rise | 56 | 56 | 0.30 at point (3.5, 0.5): table 0.38538, bench 0.39123 |
| Z from TE three_state_enable rise_transition | 56 | 56 | 0.23 at point (3.5, 0): table 0.15005, bench 0.14833 |
| Z from TE three_state_enable cell_fall | 56 | 52 | 1.71 at point (3.5, 1.5): table 0.24157, bench 0.26422 |
| Z from TE three_state_enable fall_transition | 56 | 54 | 1.16 at point (3.5, 1.5): table 0.20838, bench 0.22119 |
| Z from D internal_power rise_power | 56 | 56 | 0.28 at point (4, 2.5): table 0.038494, bench 0.039059 |
| Z from D internal_power fall_power | 56 | 56 | 0.25 at point (0.5, 0): table 0.039638, bench 0.040138 |
| Z from GATE internal_power rise_power | 56 | 56 | 0.27 at point (0.5, 2.5): table 0.036407, bench 0.036956 |
| Z from GATE internal_power fall_power | 56 | 56 | 0.26 at point (0.5, 0): table 0.032741, bench 0.033166 |
| Z from TE internal_power rise_power | 56 | 56 | 0.43 at point (3, 1.5): table 0.015091, bench 0.015423 |
| Z from TE internal_power fall_power | 56 | 56 | 0.25 at point (2, 0.5): table 0.0040805, bench 0.0041328 |
| D from GATE setup_falling rise_constraint | 56 | 56 | 0.51 at point (0.5, 0): table 0.2898, bench 0.28255 |
| D from GATE setup_falling fall_constraint | 56 | 56 | 0.25 at point (2.5, 2): table 0.71033, bench 0.70145 |
| D from GATE hold_falling rise_constraint | 56 | 56 | 0.38 at point (0.5, 1): table -0.3291, bench -0.32293 |
| D from GATE hold_falling fall_constraint | 56 | 56 | 0.38 at point (3.5, 0): table -0.4624, bench -0.45373 |

## llsc__dlxz_4 at ss

1299 of 1300 midpoints of 32 tables within their band. Netlist llsc__dlxz_4.spice (canonical sha256 dba7456176517d2b); 2227 ngspice runs (451 of them the results of earlier runs of the same decks, from the run cache), 694 s of ngspice time in all.

| table | midpoints | within band | worst |
|---|---|---|---|
| D internal_power when !GATE rise_power | 4 | 4 | 0.08 at point (0.5,): table -0.0017696, bench -0.001785 |
| D internal_power when !GATE fall_power | 4 | 4 | 0.32 at point (0.5,): table 0.0018777, bench 0.0018141 |
| GATE internal_power rise_power | 4 | 4 | 0.02 at point (3.5,): table -0.0033227, bench -0.003317 |
| GATE internal_power fall_power | 4 | 4 | 0.48 at point (1.5,): table 0.010966, bench 0.01046 |
| TE internal_power rise_power | 4 | 4 | 0.14 at point (3.5,): table -0.00025537, bench -0.00028365 |
| TE internal_power fall_power | 4 | 4 | 0.15 at point (0.5,): table 0.0094831, bench 0.0093435 |
| Z from D combinational cell_rise | 56 | 56 | 0.14 at point (0.5, 0): table 0.61089, bench 0.60656 |
| Z from D combinational rise_transition | 56 | 56 | 0.04 at point (0, 1.5): table 0.88413, bench 0.88575 |
| Z from D combinational cell_fall | 56 | 56 | 0.44 at point (0, 1.5): table 2.0228, bench 2.0682 |
| Z from D combinational fall_transition | 56 | 56 | 0.62 at point (3, 1.5): table 0.30955, bench 0.31951 |
| Z from GATE rising_edge cell_rise | 56 | 56 | 0.12 at point (0.5, 0): table 0.59825, bench 0.59467 |
| Z from GATE rising_edge rise_transition | 56 | 56 | 0.04 at point (0.5, 1.5): table 0.88407, bench 0.88571 |
| Z from GATE rising_edge cell_fall | 56 | 56 | 0.38 at point (0.5, 1.5): table 2.058, bench 2.0976 |
| Z from GATE rising_edge fall_transition | 56 | 56 | 0.62 at point (1, 1.5): table 0.3094, bench 0.31936 |
| Z from TE three_state_disable cell_rise | 11 | 11 | 0.11 at point (9.5,): table -0.09144, bench -0.091956 |
| Z from TE three_state_disable rise_transition | 11 | 11 | 0.08 at point (0.5,): table 0.037185, bench 0.037017 |
| Z from TE three_state_disable cell_fall | 11 | 11 | 0.13 at point (0.5,): table 0.41755, bench 0.41483 |
| Z from TE three_state_disable fall_transition | 11 | 11 | 0.25 at point (8.5,): table 0.22457, bench 0.22175 |
| Z from TE three_state_enable cell_rise | 56 | 56 | 0.19 at point (3.5, 0): table 0.57625, bench 0.58186 |
| Z from TE three_state_enable rise_transition | 56 | 56 | 0.14 at point (3.5, 1): table 0.37895, bench 0.38153 |
| Z from TE three_state_enable cell_fall | 56 | 55 | 1.10 at point (3.5, 1.5): table 0.35605, bench 0.3768 |
| Z from TE three_state_enable fall_transition | 56 | 56 | 0.99 at point (4, 1.5): table 0.24825, bench 0.26123 |
| Z from D internal_power rise_power | 56 | 56 | 0.17 at point (3.5, 4): table 0.028568, bench 0.027453 |
| Z from D internal_power fall_power | 56 | 56 | 0.39 at point (0.5, 0): table 0.028384, bench 0.028949 |
| Z from GATE internal_power rise_power | 56 | 56 | 0.18 at point (0, 1.5): table 0.026222, bench 0.026463 |
| Z from GATE internal_power fall_power | 56 | 56 | 0.42 at point (0.5, 0): table 0.023444, bench 0.02395 |
| Z from TE internal_power rise_power | 56 | 56 | 0.42 at point (4, 1.5): table 0.011616, bench 0.011862 |
| Z from TE internal_power fall_power | 56 | 56 | 0.25 at point (0, 0.5): table 0.003555, bench 0.0036045 |
| D from GATE setup_falling rise_constraint | 56 | 56 | 0.38 at point (0.5, 0): table 0.38025, bench 0.37312 |
| D from GATE setup_falling fall_constraint | 56 | 56 | 0.25 at point (4, 0.5): table 1.0214, bench 1.0086 |
| D from GATE hold_falling rise_constraint | 56 | 56 | 0.25 at point (0.5, 0): table -0.37512, bench -0.37043 |
| D from GATE hold_falling fall_constraint | 56 | 56 | 0.25 at point (2.5, 0.5): table -1.2122, bench -1.1971 |

## llsc__dlxz_4 at ffhot

1285 of 1300 midpoints of 32 tables within their band. Netlist llsc__dlxz_4.spice (canonical sha256 dba7456176517d2b); 2227 ngspice runs (451 of them the results of earlier runs of the same decks, from the run cache), 620 s of ngspice time in all.

| table | midpoints | within band | worst |
|---|---|---|---|
| D internal_power when !GATE rise_power | 4 | 4 | 0.09 at point (0.5,): table -0.0032865, bench -0.0033151 |
| D internal_power when !GATE fall_power | 4 | 4 | 0.34 at point (0.5,): table 0.0035733, bench 0.0034556 |
| GATE internal_power rise_power | 4 | 4 | 0.05 at point (3.5,): table -0.0055438, bench -0.0055743 |
| GATE internal_power fall_power | 4 | 4 | 0.46 at point (0.5,): table 0.018331, bench 0.017521 |
| TE internal_power rise_power | 4 | 4 | 0.77 at point (3.5,): table -0.00037186, bench -0.00052494 |
| TE internal_power fall_power | 4 | 4 | 0.10 at point (0.5,): table 0.015614, bench 0.015467 |
| Z from D combinational cell_rise | 56 | 56 | 0.21 at point (3.5, 0.5): table 0.38575, bench 0.38976 |
| Z from D combinational rise_transition | 56 | 56 | 0.08 at point (4, 1.5): table 0.39945, bench 0.39779 |
| Z from D combinational cell_fall | 56 | 56 | 0.44 at point (0.5, 1.5): table 0.76865, bench 0.7861 |
| Z from D combinational fall_transition | 56 | 56 | 0.16 at point (3, 2.5): table 0.51095, bench 0.50687 |
| Z from GATE rising_edge cell_rise | 56 | 56 | 0.22 at point (3.5, 0.5): table 0.4098, bench 0.41445 |
| Z from GATE rising_edge rise_transition | 56 | 56 | 0.09 at point (4, 1.5): table 0.40045, bench 0.39863 |
| Z from GATE rising_edge cell_fall | 56 | 56 | 0.41 at point (3.5, 1.5): table 0.84503, bench 0.86265 |
| Z from GATE rising_edge fall_transition | 56 | 56 | 0.19 at point (3.5, 1.5): table 0.2209, bench 0.22305 |
| Z from TE three_state_disable cell_rise | 11 | 11 | 0.05 at point (7.5,): table 0.0671, bench 0.066932 |
| Z from TE three_state_disable rise_transition | 11 | 11 | 0.03 at point (0.5,): table 0.04926, bench 0.049196 |
| Z from TE three_state_disable cell_fall | 11 | 11 | 0.15 at point (8.5,): table 0.46334, bench 0.46681 |
| Z from TE three_state_disable fall_transition | 11 | 11 | 0.79 at point (4.5,): table 0.14907, bench 0.14343 |
| Z from TE three_state_enable cell_rise | 56 | 56 | 0.38 at point (3.5, 0.5): table 0.25583, bench 0.26078 |
| Z from TE three_state_enable rise_transition | 56 | 56 | 0.26 at point (1.5, 0): table 0.1275, bench 0.12921 |
| Z from TE three_state_enable cell_fall | 56 | 43 | 2.76 at point (3.5, 1.5): table 0.15565, bench 0.18059 |
| Z from TE three_state_enable fall_transition | 56 | 54 | 1.18 at point (3.5, 1.5): table 0.2124, bench 0.22572 |
| Z from D internal_power rise_power | 56 | 56 | 0.36 at point (2, 2.5): table 0.049023, bench 0.049911 |
| Z from D internal_power fall_power | 56 | 56 | 0.23 at point (3.5, 1.5): table 0.059233, bench 0.058561 |
| Z from GATE internal_power rise_power | 56 | 56 | 0.36 at point (0.5, 2.5): table 0.045468, bench 0.046324 |
| Z from GATE internal_power fall_power | 56 | 56 | 0.29 at point (2.5, 1.5): table 0.049446, bench 0.048744 |
| Z from TE internal_power rise_power | 56 | 56 | 0.52 at point (4, 1.5): table 0.018369, bench 0.018861 |
| Z from TE internal_power fall_power | 56 | 56 | 0.30 at point (0.5, 1): table 0.0045478, bench 0.0046165 |
| D from GATE setup_falling rise_constraint | 56 | 56 | 0.38 at point (0.5, 0.5): table 0.26123, bench 0.25633 |
| D from GATE setup_falling fall_constraint | 56 | 56 | 0.13 at point (1.5, 4): table 0.65002, bench 0.64596 |
| D from GATE hold_falling rise_constraint | 56 | 56 | 0.25 at point (0.5, 0.5): table -0.25769, bench -0.25447 |
| D from GATE hold_falling fall_constraint | 56 | 56 | 0.13 at point (3.5, 0): table -0.29736, bench -0.2955 |

## llsc__buf_2 at tt

336 of 336 midpoints of 6 tables within their band. Netlist llsc__buf_2.spice (canonical sha256 0932bc2e771d3895); 114 ngspice runs (114 of them the results of earlier runs of the same decks, from the run cache), 0 s of ngspice time in all.

| table | midpoints | within band | worst |
|---|---|---|---|
| X from A combinational cell_rise | 56 | 56 | 0.38 at point (3.5, 0.5): table 0.20483, bench 0.20884 |
| X from A combinational rise_transition | 56 | 56 | 0.12 at point (4, 2.5): table 0.11058, bench 0.10995 |
| X from A combinational cell_fall | 56 | 56 | 0.30 at point (3.5, 0.5): table 0.34345, bench 0.34861 |
| X from A combinational fall_transition | 56 | 56 | 0.33 at point (2.5, 2): table 0.04929, bench 0.048485 |
| X from A internal_power rise_power | 56 | 56 | 0.08 at point (2.5, 3): table 0.011238, bench 0.011193 |
| X from A internal_power fall_power | 56 | 56 | 0.04 at point (3.5, 2): table 0.016995, bench 0.016958 |

## llsc__buf_2 at ss

336 of 336 midpoints of 6 tables within their band. Netlist llsc__buf_2.spice (canonical sha256 0932bc2e771d3895); 114 ngspice runs (114 of them the results of earlier runs of the same decks, from the run cache), 0 s of ngspice time in all.

| table | midpoints | within band | worst |
|---|---|---|---|
| X from A combinational cell_rise | 56 | 56 | 0.22 at point (3.5, 0.5): table 0.37434, bench 0.37848 |
| X from A combinational rise_transition | 56 | 56 | 0.10 at point (2.5, 0.5): table 0.06641, bench 0.066064 |
| X from A combinational cell_fall | 56 | 56 | 0.06 at point (0, 3.5): table 0.32462, bench 0.32561 |
| X from A combinational fall_transition | 56 | 56 | 0.40 at point (3.5, 0): table 0.04191, bench 0.041089 |
| X from A internal_power rise_power | 56 | 56 | 0.09 at point (1, 3.5): table 0.0091096, bench 0.0091506 |
| X from A internal_power fall_power | 56 | 56 | 0.03 at point (0, 2.5): table 0.013322, bench 0.013345 |

## llsc__buf_2 at ffhot

336 of 336 midpoints of 6 tables within their band. Netlist llsc__buf_2.spice (canonical sha256 0932bc2e771d3895); 114 ngspice runs (114 of them the results of earlier runs of the same decks, from the run cache), 0 s of ngspice time in all.

| table | midpoints | within band | worst |
|---|---|---|---|
| X from A combinational cell_rise | 56 | 56 | 0.40 at point (3.5, 0.5): table 0.12509, bench 0.12765 |
| X from A combinational rise_transition | 56 | 56 | 0.22 at point (3.5, 0.5): table 0.049605, bench 0.050165 |
| X from A combinational cell_fall | 56 | 56 | 0.24 at point (2.5, 2.5): table 0.19833, bench 0.20072 |
| X from A combinational fall_transition | 56 | 56 | 0.25 at point (1.5, 2): table 0.04334, bench 0.042797 |
| X from A internal_power rise_power | 56 | 56 | 0.14 at point (3.5, 3.5): table 0.021814, bench 0.021659 |
| X from A internal_power fall_power | 56 | 56 | 0.10 at point (3.5, 2.5): table 0.029947, bench 0.029804 |

## llsc__nand2_1 at tt

672 of 672 midpoints of 12 tables within their band. Netlist llsc__nand2_1.spice (canonical sha256 34a037b292828e70); 229 ngspice runs (229 of them the results of earlier runs of the same decks, from the run cache), 0 s of ngspice time in all.

| table | midpoints | within band | worst |
|---|---|---|---|
| Y from A combinational cell_rise | 56 | 56 | 0.41 at point (3.5, 0.5): table 0.35583, bench 0.3633 |
| Y from A combinational rise_transition | 56 | 56 | 0.54 at point (3.5, 2.5): table 0.32036, bench 0.31195 |
| Y from A combinational cell_fall | 56 | 56 | 0.67 at point (3.5, 0.5): table 0.1975, bench 0.20431 |
| Y from A combinational fall_transition | 56 | 56 | 0.45 at point (3.5, 3.5): table 0.4846, bench 0.47395 |
| Y from B combinational cell_rise | 56 | 56 | 0.36 at point (3.5, 0.5): table 0.37838, bench 0.3853 |
| Y from B combinational rise_transition | 56 | 56 | 0.50 at point (3.5, 2.5): table 0.32776, bench 0.31974 |
| Y from B combinational cell_fall | 56 | 56 | 0.48 at point (3.5, 0.5): table 0.1881, bench 0.19277 |
| Y from B combinational fall_transition | 56 | 56 | 0.31 at point (3.5, 0.5): table 0.14105, bench 0.14329 |
| Y from A internal_power rise_power | 56 | 56 | 0.17 at point (0.5, 4): table 0.0098824, bench 0.009993 |
| Y from A internal_power fall_power | 56 | 56 | 0.17 at point (3.5, 2): table -0.0017093, bench -0.0017435 |
| Y from B internal_power rise_power | 56 | 56 | 0.20 at point (0.5, 4): table 0.011601, bench 0.011728 |
| Y from B internal_power fall_power | 56 | 56 | 0.14 at point (3.5, 2): table -0.0016453, bench -0.0016729 |

## llsc__nand2_1 at ss

672 of 672 midpoints of 12 tables within their band. Netlist llsc__nand2_1.spice (canonical sha256 34a037b292828e70); 229 ngspice runs (229 of them the results of earlier runs of the same decks, from the run cache), 0 s of ngspice time in all.

| table | midpoints | within band | worst |
|---|---|---|---|
| Y from A combinational cell_rise | 56 | 56 | 0.10 at point (3.5, 0): table 0.49859, bench 0.50112 |
| Y from A combinational rise_transition | 56 | 56 | 0.57 at point (3.5, 0.5): table 0.19353, bench 0.18813 |
| Y from A combinational cell_fall | 56 | 56 | 0.44 at point (3.5, 0.5): table 0.31365, bench 0.32073 |
| Y from A combinational fall_transition | 56 | 56 | 0.48 at point (3.5, 2.5): table 0.3369, bench 0.32902 |
| Y from B combinational cell_rise | 56 | 56 | 0.02 at point (4, 0.5): table 0.69, bench 0.69054 |
| Y from B combinational rise_transition | 56 | 56 | 0.49 at point (3.5, 0.5): table 0.20428, bench 0.19938 |
| Y from B combinational cell_fall | 56 | 56 | 0.24 at point (3.5, 0.5): table 0.30927, bench 0.31305 |
| Y from B combinational fall_transition | 56 | 56 | 0.29 at point (3.5, 2.5): table 0.32444, bench 0.31974 |
| Y from A internal_power rise_power | 56 | 56 | 0.17 at point (3, 3.5): table 0.0071001, bench 0.0071669 |
| Y from A internal_power fall_power | 56 | 56 | 0.08 at point (3.5, 0): table -0.0009914, bench -0.0010073 |
| Y from B internal_power rise_power | 56 | 56 | 0.17 at point (2, 3.5): table 0.0085182, bench 0.0085904 |
| Y from B internal_power fall_power | 56 | 56 | 0.07 at point (3.5, 0): table -0.00090424, bench -0.00091839 |

## llsc__nand2_1 at ffhot

672 of 672 midpoints of 12 tables within their band. Netlist llsc__nand2_1.spice (canonical sha256 34a037b292828e70); 229 ngspice runs (229 of them the results of earlier runs of the same decks, from the run cache), 0 s of ngspice time in all.

| table | midpoints | within band | worst |
|---|---|---|---|
| Y from A combinational cell_rise | 56 | 56 | 0.47 at point (3.5, 2.5): table 0.3976, bench 0.40726 |
| Y from A combinational rise_transition | 56 | 56 | 0.45 at point (3.5, 1.5): table 0.20897, bench 0.21374 |
| Y from A combinational cell_fall | 56 | 56 | 0.62 at point (3.5, 2.5): table 0.31234, bench 0.32226 |
| Y from A combinational fall_transition | 56 | 56 | 0.39 at point (0.5, 0.5): table 0.07389, bench 0.072468 |
| Y from B combinational cell_rise | 56 | 56 | 0.43 at point (3.5, 2.5): table 0.40892, bench 0.41798 |
| Y from B combinational rise_transition | 56 | 56 | 0.43 at point (3.5, 0.5): table 0.16471, bench 0.16831 |
| Y from B combinational cell_fall | 56 | 56 | 0.65 at point (3.5, 0.5): table 0.11448, bench 0.11834 |
| Y from B combinational fall_transition | 56 | 56 | 0.29 at point (2.5, 2.5): table 0.23631, bench 0.23298 |
| Y from A internal_power rise_power | 56 | 56 | 0.20 at point (3.5, 2.5): table 0.01284, bench 0.012711 |
| Y from A internal_power fall_power | 56 | 56 | 0.61 at point (3.5, 1.5): table -0.00095273, bench -0.0010755 |
| Y from B internal_power rise_power | 56 | 56 | 0.14 at point (0.5, 4): table 0.014447, bench 0.014554 |
| Y from B internal_power fall_power | 56 | 56 | 0.65 at point (3.5, 1.5): table -0.0012551, bench -0.0013859 |

## llsc__a22oi_1 at tt

1344 of 1344 midpoints of 24 tables within their band. Netlist llsc__a22oi_1.spice (canonical sha256 d0ec75799c804588); 482 ngspice runs (482 of them the results of earlier runs of the same decks, from the run cache), 0 s of ngspice time in all.

| table | midpoints | within band | worst |
|---|---|---|---|
| Y from A1 combinational cell_rise | 56 | 56 | 0.58 at point (0.5, 0): table 0.20305, bench 0.19731 |
| Y from A1 combinational rise_transition | 56 | 56 | 0.49 at point (4, 0.5): table 0.21671, bench 0.22211 |
| Y from A1 combinational cell_fall | 56 | 56 | 0.44 at point (3.5, 0.5): table 0.29485, bench 0.30154 |
| Y from A1 combinational fall_transition | 56 | 56 | 0.43 at point (1.5, 0): table 0.09563, bench 0.093613 |
| Y from A2 combinational cell_rise | 56 | 56 | 0.51 at point (0.5, 0): table 0.22607, bench 0.22044 |
| Y from A2 combinational rise_transition | 56 | 56 | 0.32 at point (4, 0.5): table 0.23198, bench 0.2357 |
| Y from A2 combinational cell_fall | 56 | 56 | 0.28 at point (3.5, 0.5): table 0.27057, bench 0.27445 |
| Y from A2 combinational fall_transition | 56 | 56 | 0.23 at point (2.5, 1): table 0.14613, bench 0.14444 |
| Y from B1 combinational cell_rise | 56 | 56 | 0.40 at point (3.5, 0.5): table 0.40204, bench 0.41016 |
| Y from B1 combinational rise_transition | 56 | 56 | 0.49 at point (2.5, 0.5): table 0.16516, bench 0.16118 |
| Y from B1 combinational cell_fall | 56 | 56 | 0.65 at point (3.5, 0.5): table 0.20152, bench 0.20827 |
| Y from B1 combinational fall_transition | 56 | 56 | 0.46 at point (1.5, 0.5): table 0.088793, bench 0.08678 |
| Y from B2 combinational cell_rise | 56 | 56 | 0.33 at point (3.5, 0.5): table 0.43397, bench 0.44124 |
| Y from B2 combinational rise_transition | 56 | 56 | 0.43 at point (3.5, 1.5): table 0.31193, bench 0.30533 |
| Y from B2 combinational cell_fall | 56 | 56 | 0.47 at point (3.5, 0.5): table 0.19215, bench 0.19676 |
| Y from B2 combinational fall_transition | 56 | 56 | 0.30 at point (3.5, 0.5): table 0.14201, bench 0.14418 |
| Y from A1 internal_power rise_power | 56 | 56 | 0.37 at point (1.5, 0): table 0.017407, bench 0.017093 |
| Y from A1 internal_power fall_power | 56 | 56 | 0.26 at point (3, 1.5): table 0.002366, bench 0.0024189 |
| Y from A2 internal_power rise_power | 56 | 56 | 0.30 at point (1.5, 0): table 0.019659, bench 0.019367 |
| Y from A2 internal_power fall_power | 56 | 56 | 0.28 at point (4, 1.5): table 0.0021514, bench 0.0022067 |
| Y from B1 internal_power rise_power | 56 | 56 | 0.29 at point (3, 3.5): table 0.010053, bench 0.010202 |
| Y from B1 internal_power fall_power | 56 | 56 | 0.21 at point (3.5, 1): table -0.0019445, bench -0.0019861 |
| Y from B2 internal_power rise_power | 56 | 56 | 0.26 at point (1.5, 4): table 0.012282, bench 0.012452 |
| Y from B2 internal_power fall_power | 56 | 56 | 0.17 at point (3.5, 1): table -0.0019479, bench -0.001982 |

## llsc__a22oi_1 at ss

1344 of 1344 midpoints of 24 tables within their band. Netlist llsc__a22oi_1.spice (canonical sha256 d0ec75799c804588); 482 ngspice runs (482 of them the results of earlier runs of the same decks, from the run cache), 0 s of ngspice time in all.

| table | midpoints | within band | worst |
|---|---|---|---|
| Y from A1 combinational cell_rise | 56 | 56 | 0.67 at point (0.5, 0): table 0.36769, bench 0.3557 |
| Y from A1 combinational rise_transition | 56 | 56 | 0.01 at point (1.5, 1): table 0.39716, bench 0.39706 |
| Y from A1 combinational cell_fall | 56 | 56 | 0.34 at point (3.5, 0.5): table 0.38415, bench 0.39086 |
| Y from A1 combinational fall_transition | 56 | 56 | 0.55 at point (2.5, 0): table 0.10665, bench 0.10382 |
| Y from A2 combinational cell_rise | 56 | 56 | 0.59 at point (0.5, 0): table 0.41176, bench 0.39992 |
| Y from A2 combinational rise_transition | 56 | 56 | 0.01 at point (1, 0.5): table 0.34774, bench 0.34795 |
| Y from A2 combinational cell_fall | 56 | 56 | 0.17 at point (3.5, 0.5): table 0.3715, bench 0.37468 |
| Y from A2 combinational fall_transition | 56 | 56 | 0.28 at point (2.5, 0): table 0.10342, bench 0.102 |
| Y from B1 combinational cell_rise | 56 | 56 | 0.03 at point (1.5, 0): table 0.28983, bench 0.28933 |
| Y from B1 combinational rise_transition | 56 | 56 | 0.40 at point (3.5, 0): table 0.22305, bench 0.21864 |
| Y from B1 combinational cell_fall | 56 | 56 | 0.43 at point (3.5, 0.5): table 0.31795, bench 0.32496 |
| Y from B1 combinational fall_transition | 56 | 56 | 0.49 at point (3.5, 2.5): table 0.33837, bench 0.33021 |
| Y from B2 combinational cell_rise | 56 | 56 | 0.02 at point (1.5, 0): table 0.33296, bench 0.33264 |
| Y from B2 combinational rise_transition | 56 | 56 | 0.34 at point (3.5, 0): table 0.24912, bench 0.24494 |
| Y from B2 combinational cell_fall | 56 | 56 | 0.24 at point (3.5, 0.5): table 0.31401, bench 0.31784 |
| Y from B2 combinational fall_transition | 56 | 56 | 0.27 at point (3.5, 2.5): table 0.32616, bench 0.32175 |
| Y from A1 internal_power rise_power | 56 | 56 | 0.40 at point (2.5, 0): table 0.011644, bench 0.011418 |
| Y from A1 internal_power fall_power | 56 | 56 | 0.27 at point (4, 2.5): table 0.0016263, bench 0.0016793 |
| Y from A2 internal_power rise_power | 56 | 56 | 0.32 at point (2.5, 0): table 0.01325, bench 0.013039 |
| Y from A2 internal_power fall_power | 56 | 56 | 0.26 at point (4, 2.5): table 0.0016191, bench 0.0016708 |
| Y from B1 internal_power rise_power | 56 | 56 | 0.23 at point (3, 3.5): table 0.0076214, bench 0.0077116 |
| Y from B1 internal_power fall_power | 56 | 56 | 0.09 at point (3.5, 0): table -0.0010796, bench -0.0010978 |
| Y from B2 internal_power rise_power | 56 | 56 | 0.17 at point (4, 3.5): table 0.0089765, bench 0.0090527 |
| Y from B2 internal_power fall_power | 56 | 56 | 0.08 at point (3.5, 0): table -0.0010303, bench -0.0010465 |

## llsc__a22oi_1 at ffhot

1344 of 1344 midpoints of 24 tables within their band. Netlist llsc__a22oi_1.spice (canonical sha256 d0ec75799c804588); 482 ngspice runs (482 of them the results of earlier runs of the same decks, from the run cache), 0 s of ngspice time in all.

| table | midpoints | within band | worst |
|---|---|---|---|
| Y from A1 combinational cell_rise | 56 | 56 | 0.28 at point (3.5, 1.5): table 0.38664, bench 0.39204 |
| Y from A1 combinational rise_transition | 56 | 56 | 0.35 at point (2.5, 0.5): table 0.16166, bench 0.15886 |
| Y from A1 combinational cell_fall | 56 | 56 | 0.46 at point (3.5, 2.5): table 0.38343, bench 0.3925 |
| Y from A1 combinational fall_transition | 56 | 56 | 0.36 at point (1.5, 0): table 0.10477, bench 0.10292 |
| Y from A2 combinational cell_rise | 56 | 56 | 0.25 at point (3.5, 1.5): table 0.40669, bench 0.41181 |
| Y from A2 combinational rise_transition | 56 | 56 | 0.32 at point (2.5, 0): table 0.14922, bench 0.14684 |
| Y from A2 combinational cell_fall | 56 | 56 | 0.38 at point (3.5, 0.5): table 0.20039, bench 0.20431 |
| Y from A2 combinational fall_transition | 56 | 56 | 0.24 at point (3.5, 3.5): table 0.48871, bench 0.48294 |
| Y from B1 combinational cell_rise | 56 | 56 | 0.41 at point (2.5, 0.5): table 0.19685, bench 0.20099 |
| Y from B1 combinational rise_transition | 56 | 56 | 0.50 at point (2.5, 0): table 0.12248, bench 0.12563 |
| Y from B1 combinational cell_fall | 56 | 56 | 0.64 at point (3.5, 0.5): table 0.13908, bench 0.1437 |
| Y from B1 combinational fall_transition | 56 | 56 | 0.42 at point (0.5, 0): table 0.056645, bench 0.055489 |
| Y from B2 combinational cell_rise | 56 | 56 | 0.37 at point (3.5, 1.5): table 0.38202, bench 0.38914 |
| Y from B2 combinational rise_transition | 56 | 56 | 0.42 at point (3.5, 0.5): table 0.20715, bench 0.21162 |
| Y from B2 combinational cell_fall | 56 | 56 | 0.69 at point (3.5, 0.5): table 0.11662, bench 0.12077 |
| Y from B2 combinational fall_transition | 56 | 56 | 0.27 at point (2.5, 2.5): table 0.23669, bench 0.23355 |
| Y from A1 internal_power rise_power | 56 | 56 | 0.19 at point (0.5, 4): table 0.023316, bench 0.023535 |
| Y from A1 internal_power fall_power | 56 | 56 | 0.28 at point (1, 0.5): table 0.0033436, bench 0.0033996 |
| Y from A2 internal_power rise_power | 56 | 56 | 0.19 at point (0.5, 4): table 0.025676, bench 0.025927 |
| Y from A2 internal_power fall_power | 56 | 56 | 0.29 at point (3.5, 0.5): table 0.0037201, bench 0.0036627 |
| Y from B1 internal_power rise_power | 56 | 56 | 0.29 at point (0.5, 4): table 0.012934, bench 0.013155 |
| Y from B1 internal_power fall_power | 56 | 56 | 0.60 at point (3.5, 1.5): table -0.0011136, bench -0.0012342 |
| Y from B2 internal_power rise_power | 56 | 56 | 0.26 at point (0.5, 4): table 0.015254, bench 0.015454 |
| Y from B2 internal_power fall_power | 56 | 56 | 0.62 at point (3.5, 1.5): table -0.0014406, bench -0.0015638 |

## llsc__o21ai_1 at tt

1008 of 1008 midpoints of 18 tables within their band. Netlist llsc__o21ai_1.spice (canonical sha256 7abc003c7f08b69d); 349 ngspice runs (349 of them the results of earlier runs of the same decks, from the run cache), 0 s of ngspice time in all.

| table | midpoints | within band | worst |
|---|---|---|---|
| Y from A1 combinational cell_rise | 56 | 56 | 0.20 at point (3.5, 0): table 0.46346, bench 0.46823 |
| Y from A1 combinational rise_transition | 56 | 56 | 0.40 at point (3.5, 0.5): table 0.294, bench 0.2882 |
| Y from A1 combinational cell_fall | 56 | 56 | 0.28 at point (3.5, 0.5): table 0.21469, bench 0.21774 |
| Y from A1 combinational fall_transition | 56 | 56 | 0.34 at point (3.5, 0): table 0.1273, bench 0.12947 |
| Y from A2 combinational cell_rise | 56 | 56 | 0.14 at point (0.5, 0): table 0.25886, bench 0.2571 |
| Y from A2 combinational rise_transition | 56 | 56 | 0.19 at point (2.5, 0): table 0.21096, bench 0.20894 |
| Y from A2 combinational cell_fall | 56 | 56 | 0.24 at point (3.5, 0.5): table 0.24855, bench 0.25158 |
| Y from A2 combinational fall_transition | 56 | 56 | 0.24 at point (3.5, 0): table 0.13343, bench 0.13506 |
| Y from B1 combinational cell_rise | 56 | 56 | 0.37 at point (3.5, 0.5): table 0.37703, bench 0.38411 |
| Y from B1 combinational rise_transition | 56 | 56 | 0.59 at point (3.5, 2.5): table 0.37585, bench 0.36515 |
| Y from B1 combinational cell_fall | 56 | 56 | 0.48 at point (3.5, 0.5): table 0.25901, bench 0.26544 |
| Y from B1 combinational fall_transition | 56 | 56 | 0.43 at point (1.5, 0): table 0.08749, bench 0.08566 |
| Y from A1 internal_power rise_power | 56 | 56 | 0.20 at point (1.5, 4): table 0.013465, bench 0.013601 |
| Y from A1 internal_power fall_power | 56 | 56 | 0.19 at point (3.5, 1): table 8.385e-06, bench -2.8744e-05 |
| Y from A2 internal_power rise_power | 56 | 56 | 0.08 at point (1.5, 4): table 0.016609, bench 0.016679 |
| Y from A2 internal_power fall_power | 56 | 56 | 0.14 at point (4, 1.5): table 0.0015549, bench 0.0015822 |
| Y from B1 internal_power rise_power | 56 | 56 | 0.15 at point (2.5, 0): table 0.012835, bench 0.012742 |
| Y from B1 internal_power fall_power | 56 | 56 | 0.15 at point (2, 1.5): table 0.0020029, bench 0.0020328 |

## llsc__o21ai_1 at ss

1008 of 1008 midpoints of 18 tables within their band. Netlist llsc__o21ai_1.spice (canonical sha256 7abc003c7f08b69d); 349 ngspice runs (349 of them the results of earlier runs of the same decks, from the run cache), 0 s of ngspice time in all.

| table | midpoints | within band | worst |
|---|---|---|---|
| Y from A1 combinational cell_rise | 56 | 56 | 0.02 at point (1.5, 0): table 0.47335, bench 0.47291 |
| Y from A1 combinational rise_transition | 56 | 56 | 0.02 at point (1.5, 4): table 3.0686, bench 3.0658 |
| Y from A1 combinational cell_fall | 56 | 56 | 0.22 at point (0.5, 0): table 0.13289, bench 0.13144 |
| Y from A1 combinational fall_transition | 56 | 56 | 0.25 at point (3.5, 2.5): table 0.34824, bench 0.34398 |
| Y from A2 combinational cell_rise | 56 | 56 | 0.16 at point (0.5, 0): table 0.48593, bench 0.48202 |
| Y from A2 combinational rise_transition | 56 | 56 | 0.02 at point (0.5, 4): table 3.0688, bench 3.0658 |
| Y from A2 combinational cell_fall | 56 | 56 | 0.21 at point (0.5, 0): table 0.14597, bench 0.14446 |
| Y from A2 combinational fall_transition | 56 | 56 | 0.24 at point (3.5, 2.5): table 0.33987, bench 0.33577 |
| Y from B1 combinational cell_rise | 56 | 56 | 0.02 at point (1.5, 0): table 0.24168, bench 0.24138 |
| Y from B1 combinational rise_transition | 56 | 56 | 0.48 at point (3.5, 0.5): table 0.23011, bench 0.22472 |
| Y from B1 combinational cell_fall | 56 | 56 | 0.36 at point (3.5, 0.5): table 0.36254, bench 0.36919 |
| Y from B1 combinational fall_transition | 56 | 56 | 0.47 at point (2.5, 0.5): table 0.13339, bench 0.1303 |
| Y from A1 internal_power rise_power | 56 | 56 | 0.16 at point (3.5, 4): table 0.0098171, bench 0.0098979 |
| Y from A1 internal_power fall_power | 56 | 56 | 0.08 at point (3.5, 0): table 0.00055083, bench 0.00053505 |
| Y from A2 internal_power rise_power | 56 | 56 | 0.06 at point (0.5, 4): table 0.011694, bench 0.011727 |
| Y from A2 internal_power fall_power | 56 | 56 | 0.12 at point (4, 2.5): table 0.0016404, bench 0.0016638 |
| Y from B1 internal_power rise_power | 56 | 56 | 0.13 at point (2.5, 0): table 0.0091061, bench 0.0090477 |
| Y from B1 internal_power fall_power | 56 | 56 | 0.14 at point (4, 2.5): table 0.0016517, bench 0.0016795 |

## llsc__o21ai_1 at ffhot

1008 of 1008 midpoints of 18 tables within their band. Netlist llsc__o21ai_1.spice (canonical sha256 7abc003c7f08b69d); 349 ngspice runs (349 of them the results of earlier runs of the same decks, from the run cache), 0 s of ngspice time in all.

| table | midpoints | within band | worst |
|---|---|---|---|
| Y from A1 combinational cell_rise | 56 | 56 | 0.29 at point (3.5, 0.5): table 0.36401, bench 0.36944 |
| Y from A1 combinational rise_transition | 56 | 56 | 0.40 at point (3.5, 0.5): table 0.26306, bench 0.26846 |
| Y from A1 combinational cell_fall | 56 | 56 | 0.61 at point (3.5, 0.5): table 0.13356, bench 0.13777 |
| Y from A1 combinational fall_transition | 56 | 56 | 0.26 at point (1.5, 0.5): table 0.092108, bench 0.090941 |
| Y from A2 combinational cell_rise | 56 | 56 | 0.17 at point (3.5, 1.5): table 0.43332, bench 0.437 |
| Y from A2 combinational rise_transition | 56 | 56 | 0.20 at point (1.5, 0): table 0.16346, bench 0.16181 |
| Y from A2 combinational cell_fall | 56 | 56 | 0.47 at point (3.5, 0.5): table 0.1701, bench 0.17416 |
| Y from A2 combinational fall_transition | 56 | 56 | 0.26 at point (3.5, 3.5): table 0.47386, bench 0.46789 |
| Y from B1 combinational cell_rise | 56 | 56 | 0.43 at point (3.5, 2.5): table 0.41805, bench 0.42716 |
| Y from B1 combinational rise_transition | 56 | 56 | 0.39 at point (3.5, 3.5): table 0.50976, bench 0.49991 |
| Y from B1 combinational cell_fall | 56 | 56 | 0.52 at point (3.5, 2.5): table 0.35376, bench 0.36329 |
| Y from B1 combinational fall_transition | 56 | 56 | 0.37 at point (1.5, 0.5): table 0.10852, bench 0.10655 |
| Y from A1 internal_power rise_power | 56 | 56 | 0.23 at point (0.5, 4): table 0.016756, bench 0.01695 |
| Y from A1 internal_power fall_power | 56 | 56 | 0.57 at point (3.5, 0.5): table 0.00048894, bench 0.00037402 |
| Y from A2 internal_power rise_power | 56 | 56 | 0.18 at point (0.5, 4): table 0.021325, bench 0.021517 |
| Y from A2 internal_power fall_power | 56 | 56 | 0.46 at point (3.5, 0.5): table 0.0024084, bench 0.0023155 |
| Y from B1 internal_power rise_power | 56 | 56 | 0.14 at point (3.5, 2.5): table 0.018083, bench 0.01796 |
| Y from B1 internal_power fall_power | 56 | 56 | 0.47 at point (3.5, 1.5): table 0.0030152, bench 0.0029202 |

## llsc__inv_1 at tt

336 of 336 midpoints of 6 tables within their band. Netlist llsc__inv_1.spice (canonical sha256 37358399834a8fa1); 114 ngspice runs (114 of them the results of earlier runs of the same decks, from the run cache), 0 s of ngspice time in all.

| table | midpoints | within band | worst |
|---|---|---|---|
| Y from A combinational cell_rise | 56 | 56 | 0.43 at point (3.5, 0.5): table 0.34487, bench 0.35252 |
| Y from A combinational rise_transition | 56 | 56 | 0.56 at point (3.5, 2.5): table 0.3144, bench 0.30577 |
| Y from A combinational cell_fall | 56 | 56 | 0.82 at point (3.5, 0.5): table 0.14501, bench 0.15119 |
| Y from A combinational fall_transition | 56 | 56 | 0.61 at point (0.5, 0.5): table 0.0447, bench 0.043384 |
| Y from A internal_power rise_power | 56 | 56 | 0.08 at point (0.5, 4): table 0.0087332, bench 0.0087877 |
| Y from A internal_power fall_power | 56 | 56 | 0.17 at point (3.5, 2): table -0.002244, bench -0.0022788 |

## llsc__inv_1 at ss

336 of 336 midpoints of 6 tables within their band. Netlist llsc__inv_1.spice (canonical sha256 37358399834a8fa1); 114 ngspice runs (114 of them the results of earlier runs of the same decks, from the run cache), 0 s of ngspice time in all.

| table | midpoints | within band | worst |
|---|---|---|---|
| Y from A combinational cell_rise | 56 | 56 | 0.14 at point (3.5, 0): table 0.48446, bench 0.48792 |
| Y from A combinational rise_transition | 56 | 56 | 0.65 at point (3.5, 0.5): table 0.1825, bench 0.17673 |
| Y from A combinational cell_fall | 56 | 56 | 0.47 at point (3.5, 0.5): table 0.25594, bench 0.2621 |
| Y from A combinational fall_transition | 56 | 56 | 0.51 at point (3.5, 3.5): table 0.35464, bench 0.34582 |
| Y from A internal_power rise_power | 56 | 56 | 0.11 at point (2, 3.5): table 0.0063488, bench 0.0063916 |
| Y from A internal_power fall_power | 56 | 56 | 0.08 at point (3.5, 0): table -0.0014706, bench -0.0014859 |

## llsc__inv_1 at ffhot

336 of 336 midpoints of 6 tables within their band. Netlist llsc__inv_1.spice (canonical sha256 37358399834a8fa1); 114 ngspice runs (114 of them the results of earlier runs of the same decks, from the run cache), 0 s of ngspice time in all.

| table | midpoints | within band | worst |
|---|---|---|---|
| Y from A combinational cell_rise | 56 | 56 | 0.47 at point (3.5, 2.5): table 0.39283, bench 0.40237 |
| Y from A combinational rise_transition | 56 | 56 | 0.55 at point (2.5, 0.5): table 0.10695, bench 0.10995 |
| Y from A combinational cell_fall | 56 | 56 | 0.94 at point (3.5, 0.5): table 0.083367, bench 0.087462 |
| Y from A combinational fall_transition | 56 | 56 | 0.47 at point (2.5, 0.5): table 0.085053, bench 0.087083 |
| Y from A internal_power rise_power | 56 | 56 | 0.21 at point (3.5, 2.5): table 0.011866, bench 0.011741 |
| Y from A internal_power fall_power | 56 | 56 | 0.66 at point (3.5, 1.5): table -0.0011066, bench -0.0012385 |

## Liberty files studied (sha256)

- `cells/llsc__dlxz_1/llsc__dlxz_1__tt.lib` ad31e0fbd53e65af402d14e8c377944c469a2fcb4078b0c422f130a6f3e668cd
- `cells/llsc__dlxz_1/llsc__dlxz_1__ss.lib` 805206dfa99e5d46fbe8bd5603f92fb74a6dcf150055dfad4c54f4758457dab3
- `cells/llsc__dlxz_1/llsc__dlxz_1__ffhot.lib` a50462aeb80e6c363c1c9481d2734c73d01e62df1dcc20fdf17aa2cdba0b89ec
- `cells/llsc__dlxz_4/llsc__dlxz_4__tt.lib` c8167f35385f5b10f02ea684afd69864633fa84d46eae32274194eed5edec6ba
- `cells/llsc__dlxz_4/llsc__dlxz_4__ss.lib` 7149eb8ddf2d325ca24d46624951baa1d5566821a5f64595b6210d78d8821bc6
- `cells/llsc__dlxz_4/llsc__dlxz_4__ffhot.lib` 3b38c13fb0b20f7d02ca69fc4ca13b33c322487e8a9bf03bddf2d5a45c92f01b
- `cells/llsc__buf_2/llsc__buf_2__tt.lib` 1e5b93979f2bff826c8157dd1317a18ce7a623132c23bd76c563318cd8487a48
- `cells/llsc__buf_2/llsc__buf_2__ss.lib` b9b145d70bcd0ea0afa1094500cc40f6d6ea6f2e05697e7e72a22ce60dc2a8c7
- `cells/llsc__buf_2/llsc__buf_2__ffhot.lib` f674d776bfefe71f2d3cbf92c7cb63827b8271b1b36da38f43a6bbc2d0a1b01f
- `cells/llsc__nand2_1/llsc__nand2_1__tt.lib` 7c809d3d7a1de785076d5de9b9371630c3723b7a304be3fe9d89ce967b254272
- `cells/llsc__nand2_1/llsc__nand2_1__ss.lib` b25feccd683542070de41b5b0efa6f42f64e38e658fc4aaa21aec181fc69b0dd
- `cells/llsc__nand2_1/llsc__nand2_1__ffhot.lib` 21c02be3e6bfd4aedec369a834f0f23d501ae134fed46cacd3878004274c976e
- `cells/llsc__a22oi_1/llsc__a22oi_1__tt.lib` dde269ac1025d1589dd5b7eb94b83aa2428118ee43eaea9883b10626903f9d3f
- `cells/llsc__a22oi_1/llsc__a22oi_1__ss.lib` e9954386327ebfad195e0d27662fd0f3d1f16533ced7b3d70eabdddb92236925
- `cells/llsc__a22oi_1/llsc__a22oi_1__ffhot.lib` eeb78847d52780d16a9114c86b5dec793385fe12b4f9d73f3e6b6b202b9384ce
- `cells/llsc__o21ai_1/llsc__o21ai_1__tt.lib` cbf353feb2c3afb51ca5ef11a5224093192a2818a670f8c0af92d02d835b2da4
- `cells/llsc__o21ai_1/llsc__o21ai_1__ss.lib` 5589eb3f0e00fdbb48512a341553d67782770b18b022e876c0e3acc4399476cd
- `cells/llsc__o21ai_1/llsc__o21ai_1__ffhot.lib` dbd4beafe06e4e26693665f9b365b74b6a223b2e45ab3c0731ce0e6ff0006aef
- `cells/llsc__inv_1/llsc__inv_1__tt.lib` 9e1fe3bed4962aa54f6e4436b028281758585c99b1f30877ef89de13f06c7a54
- `cells/llsc__inv_1/llsc__inv_1__ss.lib` b9125109de5823dbf9139d97a252868e716947cb7c7de1655d50c2b80553c4b8
- `cells/llsc__inv_1/llsc__inv_1__ffhot.lib` e4092e4b3c89943adc7ced72070798a71e0bf6e96c7f5caec46b94277c8bfffe

## Midpoints outside their band

- llsc__dlxz_1 tt three_state_disable fall_transition Z from TE, three_state_disable, point (9.5,) (slew 0.65 ns, load 0.002 pF)
- llsc__dlxz_1 ffhot three_state_disable fall_transition Z from TE, three_state_disable, point (3.5,) (slew 0.125 ns, load 0.002 pF)
- llsc__dlxz_1 ffhot three_state_enable cell_fall Z from TE, three_state_enable, point (3.5, 0) (slew 0.6 ns, load 0.002 pF)
- llsc__dlxz_1 ffhot three_state_enable cell_fall Z from TE, three_state_enable, point (3.5, 0.5) (slew 0.6 ns, load 0.0035 pF)
- llsc__dlxz_4 tt three_state_enable cell_fall Z from TE, three_state_enable, point (2.5, 1.5) (slew 0.3 ns, load 0.03 pF)
- llsc__dlxz_4 tt three_state_enable cell_fall Z from TE, three_state_enable, point (3, 1.5) (slew 0.4 ns, load 0.03 pF)
- llsc__dlxz_4 tt three_state_enable cell_fall Z from TE, three_state_enable, point (3.5, 1.5) (slew 0.6 ns, load 0.03 pF)
- llsc__dlxz_4 tt three_state_enable cell_fall Z from TE, three_state_enable, point (4, 1.5) (slew 0.8 ns, load 0.03 pF)
- llsc__dlxz_4 tt three_state_enable fall_transition Z from TE, three_state_enable, point (3.5, 1.5) (slew 0.6 ns, load 0.03 pF)
- llsc__dlxz_4 tt three_state_enable fall_transition Z from TE, three_state_enable, point (4, 1.5) (slew 0.8 ns, load 0.03 pF)
- llsc__dlxz_4 ss three_state_enable cell_fall Z from TE, three_state_enable, point (3.5, 1.5) (slew 0.6 ns, load 0.03 pF)
- llsc__dlxz_4 ffhot three_state_enable cell_fall Z from TE, three_state_enable, point (1.5, 1.5) (slew 0.15 ns, load 0.03 pF)
- llsc__dlxz_4 ffhot three_state_enable cell_fall Z from TE, three_state_enable, point (2, 1.5) (slew 0.2 ns, load 0.03 pF)
- llsc__dlxz_4 ffhot three_state_enable cell_fall Z from TE, three_state_enable, point (2.5, 0.5) (slew 0.3 ns, load 0.0075 pF)
- llsc__dlxz_4 ffhot three_state_enable cell_fall Z from TE, three_state_enable, point (2.5, 1.5) (slew 0.3 ns, load 0.03 pF)
- llsc__dlxz_4 ffhot three_state_enable cell_fall Z from TE, three_state_enable, point (3, 1.5) (slew 0.4 ns, load 0.03 pF)
- llsc__dlxz_4 ffhot three_state_enable cell_fall Z from TE, three_state_enable, point (3.5, 0) (slew 0.6 ns, load 0.005 pF)
- llsc__dlxz_4 ffhot three_state_enable cell_fall Z from TE, three_state_enable, point (3.5, 0.5) (slew 0.6 ns, load 0.0075 pF)
- llsc__dlxz_4 ffhot three_state_enable cell_fall Z from TE, three_state_enable, point (3.5, 1) (slew 0.6 ns, load 0.01 pF)
- llsc__dlxz_4 ffhot three_state_enable cell_fall Z from TE, three_state_enable, point (3.5, 1.5) (slew 0.6 ns, load 0.03 pF)
- llsc__dlxz_4 ffhot three_state_enable cell_fall Z from TE, three_state_enable, point (3.5, 2.5) (slew 0.6 ns, load 0.125 pF)
- llsc__dlxz_4 ffhot three_state_enable cell_fall Z from TE, three_state_enable, point (4, 0.5) (slew 0.8 ns, load 0.0075 pF)
- llsc__dlxz_4 ffhot three_state_enable cell_fall Z from TE, three_state_enable, point (4, 1.5) (slew 0.8 ns, load 0.03 pF)
- llsc__dlxz_4 ffhot three_state_enable cell_fall Z from TE, three_state_enable, point (4, 2.5) (slew 0.8 ns, load 0.125 pF)
- llsc__dlxz_4 ffhot three_state_enable fall_transition Z from TE, three_state_enable, point (3.5, 1.5) (slew 0.6 ns, load 0.03 pF)
- llsc__dlxz_4 ffhot three_state_enable fall_transition Z from TE, three_state_enable, point (4, 1.5) (slew 0.8 ns, load 0.03 pF)

## Inputs

The inputs this report was made from, each with its sha256 when the report was made (netlists in their canonical form, spec values as JSON). `python -m signoff.reports_current` fails when one of them is no longer what the tree holds or builds.

| kind | input | sha256 | rows made from it |
|---|---|---|---|
| file | build/gds/llsc__a22oi_1.gds | 7d44a4827b01f39babc16e088b91abce4499e2652b5df3798e67cdd6b1d936a0 | all |
| file | build/gds/llsc__buf_2.gds | b79c910572357c21a444881b153a4fb87bf78ab0d8656358f301f751404e581b | all |
| file | build/gds/llsc__dlxz_1.gds | d7e7562145daa0c5a1e5f3cdcb8f96f69192d55a190af44515c092f37bbc44b5 | all |
| file | build/gds/llsc__dlxz_4.gds | f4185a458d280ecacc5f375385cc4bbb5b2e7970888a380d089328b2811591b6 | all |
| file | build/gds/llsc__inv_1.gds | eba8e199a3be7bc806bfae5e353bee19fc9f1cb487cc0e452545fffb9b8e977d | all |
| file | build/gds/llsc__nand2_1.gds | e6f352b7dbac2a9c68790a0ac4ffbf9ed902a04a1282389f0eb4b7436b37cfdf | all |
| file | build/gds/llsc__o21ai_1.gds | 633917a3bc2e3c7575a714ca231a936ea746b669c6109a661698bfdcd4bc2d49 | all |
| file | cells/llsc__a22oi_1/llsc__a22oi_1__ffhot.lib | eeb78847d52780d16a9114c86b5dec793385fe12b4f9d73f3e6b6b202b9384ce | all |
| file | cells/llsc__a22oi_1/llsc__a22oi_1__ss.lib | e9954386327ebfad195e0d27662fd0f3d1f16533ced7b3d70eabdddb92236925 | all |
| file | cells/llsc__a22oi_1/llsc__a22oi_1__tt.lib | dde269ac1025d1589dd5b7eb94b83aa2428118ee43eaea9883b10626903f9d3f | all |
| file | cells/llsc__buf_2/llsc__buf_2__ffhot.lib | f674d776bfefe71f2d3cbf92c7cb63827b8271b1b36da38f43a6bbc2d0a1b01f | all |
| file | cells/llsc__buf_2/llsc__buf_2__ss.lib | b9b145d70bcd0ea0afa1094500cc40f6d6ea6f2e05697e7e72a22ce60dc2a8c7 | all |
| file | cells/llsc__buf_2/llsc__buf_2__tt.lib | 1e5b93979f2bff826c8157dd1317a18ce7a623132c23bd76c563318cd8487a48 | all |
| file | cells/llsc__dlxz_1/llsc__dlxz_1__ffhot.lib | a50462aeb80e6c363c1c9481d2734c73d01e62df1dcc20fdf17aa2cdba0b89ec | all |
| file | cells/llsc__dlxz_1/llsc__dlxz_1__ss.lib | 805206dfa99e5d46fbe8bd5603f92fb74a6dcf150055dfad4c54f4758457dab3 | all |
| file | cells/llsc__dlxz_1/llsc__dlxz_1__tt.lib | ad31e0fbd53e65af402d14e8c377944c469a2fcb4078b0c422f130a6f3e668cd | all |
| file | cells/llsc__dlxz_4/llsc__dlxz_4__ffhot.lib | 3b38c13fb0b20f7d02ca69fc4ca13b33c322487e8a9bf03bddf2d5a45c92f01b | all |
| file | cells/llsc__dlxz_4/llsc__dlxz_4__ss.lib | 7149eb8ddf2d325ca24d46624951baa1d5566821a5f64595b6210d78d8821bc6 | all |
| file | cells/llsc__dlxz_4/llsc__dlxz_4__tt.lib | c8167f35385f5b10f02ea684afd69864633fa84d46eae32274194eed5edec6ba | all |
| file | cells/llsc__inv_1/llsc__inv_1__ffhot.lib | e4092e4b3c89943adc7ced72070798a71e0bf6e96c7f5caec46b94277c8bfffe | all |
| file | cells/llsc__inv_1/llsc__inv_1__ss.lib | b9125109de5823dbf9139d97a252868e716947cb7c7de1655d50c2b80553c4b8 | all |
| file | cells/llsc__inv_1/llsc__inv_1__tt.lib | 9e1fe3bed4962aa54f6e4436b028281758585c99b1f30877ef89de13f06c7a54 | all |
| file | cells/llsc__nand2_1/llsc__nand2_1__ffhot.lib | 21c02be3e6bfd4aedec369a834f0f23d501ae134fed46cacd3878004274c976e | all |
| file | cells/llsc__nand2_1/llsc__nand2_1__ss.lib | b25feccd683542070de41b5b0efa6f42f64e38e658fc4aaa21aec181fc69b0dd | all |
| file | cells/llsc__nand2_1/llsc__nand2_1__tt.lib | 7c809d3d7a1de785076d5de9b9371630c3723b7a304be3fe9d89ce967b254272 | all |
| file | cells/llsc__o21ai_1/llsc__o21ai_1__ffhot.lib | dbd4beafe06e4e26693665f9b365b74b6a223b2e45ab3c0731ce0e6ff0006aef | all |
| file | cells/llsc__o21ai_1/llsc__o21ai_1__ss.lib | 5589eb3f0e00fdbb48512a341553d67782770b18b022e876c0e3acc4399476cd | all |
| file | cells/llsc__o21ai_1/llsc__o21ai_1__tt.lib | cbf353feb2c3afb51ca5ef11a5224093192a2818a670f8c0af92d02d835b2da4 | all |
| netlist | build/pex/llsc__a22oi_1.spice | 046acdca8c06b05b92034d259c621ba2825177ecb212ce064c9efea738b48b44 | all |
| netlist | build/pex/llsc__buf_2.spice | 3c0f8243ad0e6e2ab1f559c6e393712907e537f0f00a2a538f843043a1ee3e44 | all |
| netlist | build/pex/llsc__dlxz_1.spice | 8dddf6669798eea2881489a1dcdf6b080db7683134647d1751acb50ec712ad9a | all |
| netlist | build/pex/llsc__dlxz_4.spice | 7b519cec3a164e5a3df54ed7decb11990cd65b9945fe69b2d9e929b03299c9cc | all |
| netlist | build/pex/llsc__inv_1.spice | 1742aa43d85b026c605819fa484e91ca5393e188c546dcdb591a8126bd176366 | all |
| netlist | build/pex/llsc__nand2_1.spice | 9856270389e64255302d10c26d0af6e419c1496d7ab9c94795dc268792c208d4 | all |
| netlist | build/pex/llsc__o21ai_1.spice | 65a7f4ef1b1c6f6379ebcdcd0bc56edcec01ad39f85d72644b76d315143d7866 | all |
| spec | spec/library.yaml (whole file) | 9d88f71898aa961809d57c00379762265b1008a45f12e41fadc99873d7c8d7bf | all |
| spec | spec/library.yaml cells | 70eafa6b9ee59cdcdf078d68d2b4c7e2182c5d090071f4b079413675b09c22f7 | all |
| spec | spec/library.yaml characterisation.cell_loads_pf | c8fce37f32aac38e40d2cc6096eb2866d9557ccfb6bf85d22a0875215f4bbfd0 | all |
| spec | spec/library.yaml characterisation.constraint_slews_ns | 47c1218cd19e6fad95a49f901736a702ede2b92e50d6cdc19b3615049b4fb83d | all |
| spec | spec/library.yaml characterisation.disable_slews_ns | 2ec5a349a203cc8c4370dcb50a9299a14b58ee9b8f882a20d658d7872875eb17 | all |
| spec | spec/library.yaml characterisation.input_slews_ns | 663b68c496dea9e3c35318f025ca774e3cbdc5754ef689763315c792d094c6c3 | all |
| spec | spec/library.yaml characterisation.loads_pf | 9430e1f43fc90b222ebf4f6957f00cc0b9890e89344b4afd4681e054e5812e19 | all |
| spec | spec/library.yaml corners.liberty_corners | 7a6adcfea77fcd3ee8cc13558aee2e57c16b86ad84747a10ee9d078c0b099ba6 | all |
