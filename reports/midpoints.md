# Interpolation study: every midpoint of every table

Run: `python -m char.indep.midpoints` on 2026-12-18 (results under build/indep/midpoints/). Each cell and corner is one run of the re-simulation gate with `--points midpoints`: every point half-way between neighbouring index points of every table (on one axis or both, the other axis on its grid points) is simulated by the independent bench and compared with the table's value interpolated linearly on each axis, within the gate's band (spec tolerances.arc_resim for delays and transitions, tolerances.resim_bands for the others). 'worst' is |interpolated - simulated| over the band's width (at most 1 inside the band); a constraint point's search stops at an eighth of its band (resim STUDY_PLAN), so its 'worst' is known to that step.

Grid of the spec: input_slews_ns [0.05, 0.1, 0.2, 0.4, 0.8], loads_pf [0.002, 0.005, 0.01, 0.02, 0.04], constraint_slews_ns [0.05, 0.2, 0.8], disable_slews_ns [0.05, 0.0625, 0.075, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8]. llsc__dlxz_4's own load index (cell_loads_pf): [0.005, 0.01, 0.05, 0.2, 0.5].

## llsc__dlxz_1 at tt

1137 of 1140 midpoints of 32 tables within their band. Netlist llsc__dlxz_1.spice (canonical sha256 4f98687af53a17c6); 1001 ngspice runs (1001 of them the results of earlier runs of the same decks, from the run cache), 0 s of ngspice time in all.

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
| D from GATE setup_falling rise_constraint | 16 | 16 | 0.92 at point (0.5, 0): table 0.22314, bench 0.21338 |
| D from GATE setup_falling fall_constraint | 16 | 15 | 1.03 at point (1.5, 0): table 0.28345, bench 0.26953 |
| D from GATE hold_falling rise_constraint | 16 | 16 | 0.92 at point (1.5, 0): table -0.30371, bench -0.31836 |
| D from GATE hold_falling fall_constraint | 16 | 15 | 1.05 at point (1.5, 0): table -0.28149, bench -0.26742 |

## llsc__dlxz_1 at ss

1140 of 1140 midpoints of 32 tables within their band. Netlist llsc__dlxz_1.spice (canonical sha256 4f98687af53a17c6); 947 ngspice runs (947 of them the results of earlier runs of the same decks, from the run cache), 0 s of ngspice time in all.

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
| D from GATE setup_falling rise_constraint | 16 | 16 | 0.51 at point (0.5, 0): table 0.29456, bench 0.28719 |
| D from GATE setup_falling fall_constraint | 16 | 16 | 0.25 at point (1.5, 1): table 0.73254, bench 0.72339 |
| D from GATE hold_falling rise_constraint | 16 | 16 | 0.38 at point (0.5, 0.5): table -0.31482, bench -0.30892 |
| D from GATE hold_falling fall_constraint | 16 | 16 | 0.38 at point (1.5, 2): table -1.0734, bench -1.0532 |

## llsc__dlxz_4 at tt

1134 of 1140 midpoints of 32 tables within their band. Netlist llsc__dlxz_4.spice (canonical sha256 067fc5a3d1139e07); 947 ngspice runs (947 of them the results of earlier runs of the same decks, from the run cache), 0 s of ngspice time in all.

| table | midpoints | within band | worst |
|---|---|---|---|
| D internal_power when !GATE rise_power | 4 | 4 | 0.08 at point (0.5,): table -0.0025231, bench -0.0025423 |
| D internal_power when !GATE fall_power | 4 | 4 | 0.34 at point (0.5,): table 0.0026923, bench 0.0026045 |
| GATE internal_power rise_power | 4 | 4 | 0.02 at point (0.5,): table -0.0041223, bench -0.0041151 |
| GATE internal_power fall_power | 4 | 4 | 0.49 at point (1.5,): table 0.014633, bench 0.013946 |
| TE internal_power rise_power | 4 | 4 | 0.31 at point (3.5,): table -0.00066087, bench -0.0007221 |
| TE internal_power fall_power | 4 | 4 | 0.14 at point (0.5,): table 0.012691, bench 0.012518 |
| Z from D combinational cell_rise | 56 | 56 | 0.10 at point (0.5, 0): table 0.3926, bench 0.39068 |
| Z from D combinational rise_transition | 56 | 56 | 0.02 at point (1.5, 0.5): table 0.20234, bench 0.20256 |
| Z from D combinational cell_fall | 56 | 56 | 0.47 at point (1.5, 1.5): table 1.158, bench 1.1859 |
| Z from D combinational fall_transition | 56 | 56 | 0.33 at point (4, 1.5): table 0.23795, bench 0.24196 |
| Z from GATE rising_edge cell_rise | 56 | 56 | 0.15 at point (3.5, 0.5): table 0.57245, bench 0.57667 |
| Z from GATE rising_edge rise_transition | 56 | 56 | 0.03 at point (4, 0.5): table 0.2051, bench 0.20544 |
| Z from GATE rising_edge cell_fall | 56 | 56 | 0.42 at point (3.5, 1.5): table 1.2619, bench 1.2891 |
| Z from GATE rising_edge fall_transition | 56 | 56 | 0.33 at point (1, 1.5): table 0.2379, bench 0.24186 |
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
| D from GATE setup_falling rise_constraint | 16 | 16 | 0.61 at point (1.5, 1.5): table 0.48737, bench 0.5026 |
| D from GATE setup_falling fall_constraint | 16 | 16 | 0.51 at point (1.5, 1): table 0.63257, bench 0.61675 |
| D from GATE hold_falling rise_constraint | 16 | 16 | 0.49 at point (1.5, 1.5): table -0.48462, bench -0.49673 |
| D from GATE hold_falling fall_constraint | 16 | 16 | 0.51 at point (1.5, 1.5): table -0.75519, bench -0.73631 |

## llsc__dlxz_4 at ss

1139 of 1140 midpoints of 32 tables within their band. Netlist llsc__dlxz_4.spice (canonical sha256 067fc5a3d1139e07); 947 ngspice runs (947 of them the results of earlier runs of the same decks, from the run cache), 0 s of ngspice time in all.

| table | midpoints | within band | worst |
|---|---|---|---|
| D internal_power when !GATE rise_power | 4 | 4 | 0.08 at point (0.5,): table -0.0017696, bench -0.0017851 |
| D internal_power when !GATE fall_power | 4 | 4 | 0.32 at point (0.5,): table 0.0018777, bench 0.0018142 |
| GATE internal_power rise_power | 4 | 4 | 0.02 at point (3.5,): table -0.0033227, bench -0.0033169 |
| GATE internal_power fall_power | 4 | 4 | 0.48 at point (1.5,): table 0.010966, bench 0.01046 |
| TE internal_power rise_power | 4 | 4 | 0.14 at point (3.5,): table -0.00025537, bench -0.00028364 |
| TE internal_power fall_power | 4 | 4 | 0.15 at point (1.5,): table 0.0093407, bench 0.0092034 |
| Z from D combinational cell_rise | 56 | 56 | 0.14 at point (0.5, 0): table 0.61089, bench 0.60656 |
| Z from D combinational rise_transition | 56 | 56 | 0.04 at point (0, 1.5): table 0.88413, bench 0.88575 |
| Z from D combinational cell_fall | 56 | 56 | 0.44 at point (0, 1.5): table 2.0228, bench 2.0682 |
| Z from D combinational fall_transition | 56 | 56 | 0.62 at point (3, 1.5): table 0.30955, bench 0.31951 |
| Z from GATE rising_edge cell_rise | 56 | 56 | 0.12 at point (0.5, 0): table 0.59825, bench 0.59467 |
| Z from GATE rising_edge rise_transition | 56 | 56 | 0.04 at point (2.5, 1.5): table 0.8841, bench 0.88571 |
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
| Z from GATE internal_power rise_power | 56 | 56 | 0.19 at point (0, 1.5): table 0.026215, bench 0.026463 |
| Z from GATE internal_power fall_power | 56 | 56 | 0.42 at point (0.5, 0): table 0.023444, bench 0.02395 |
| Z from TE internal_power rise_power | 56 | 56 | 0.42 at point (4, 1.5): table 0.011616, bench 0.011862 |
| Z from TE internal_power fall_power | 56 | 56 | 0.25 at point (0, 0.5): table 0.003555, bench 0.0036045 |
| D from GATE setup_falling rise_constraint | 16 | 16 | 0.38 at point (0.5, 0): table 0.38025, bench 0.37312 |
| D from GATE setup_falling fall_constraint | 16 | 16 | 0.25 at point (1.5, 2): table 1.6069, bench 1.5868 |
| D from GATE hold_falling rise_constraint | 16 | 16 | 0.25 at point (0.5, 0): table -0.37512, bench -0.37043 |
| D from GATE hold_falling fall_constraint | 16 | 16 | 0.38 at point (1.5, 0): table -1.1749, bench -1.1529 |

## llsc__buf_2 at tt

336 of 336 midpoints of 6 tables within their band. Netlist llsc__buf_2.spice (canonical sha256 0932bc2e771d3895); 114 ngspice runs (114 of them the results of earlier runs of the same decks, from the run cache), 0 s of ngspice time in all.

| table | midpoints | within band | worst |
|---|---|---|---|
| X from A combinational cell_rise | 56 | 56 | 0.38 at point (3.5, 0.5): table 0.20483, bench 0.20884 |
| X from A combinational rise_transition | 56 | 56 | 0.12 at point (4, 2.5): table 0.11058, bench 0.10995 |
| X from A combinational cell_fall | 56 | 56 | 0.30 at point (3.5, 0.5): table 0.34343, bench 0.34861 |
| X from A combinational fall_transition | 56 | 56 | 0.32 at point (2.5, 2): table 0.04925, bench 0.048485 |
| X from A internal_power rise_power | 56 | 56 | 0.08 at point (2.5, 3): table 0.011238, bench 0.011193 |
| X from A internal_power fall_power | 56 | 56 | 0.04 at point (3.5, 2): table 0.016995, bench 0.016958 |

## llsc__buf_2 at ss

336 of 336 midpoints of 6 tables within their band. Netlist llsc__buf_2.spice (canonical sha256 0932bc2e771d3895); 114 ngspice runs (114 of them the results of earlier runs of the same decks, from the run cache), 0 s of ngspice time in all.

| table | midpoints | within band | worst |
|---|---|---|---|
| X from A combinational cell_rise | 56 | 56 | 0.22 at point (3.5, 0.5): table 0.37434, bench 0.37848 |
| X from A combinational rise_transition | 56 | 56 | 0.10 at point (2.5, 0.5): table 0.06641, bench 0.066064 |
| X from A combinational cell_fall | 56 | 56 | 0.06 at point (1, 3.5): table 0.35325, bench 0.35431 |
| X from A combinational fall_transition | 56 | 56 | 0.40 at point (3.5, 0): table 0.041915, bench 0.041089 |
| X from A internal_power rise_power | 56 | 56 | 0.09 at point (1, 3.5): table 0.0091096, bench 0.0091506 |
| X from A internal_power fall_power | 56 | 56 | 0.03 at point (0, 2.5): table 0.013323, bench 0.013345 |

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

## Liberty files studied (sha256)

- `cells/llsc__dlxz_1/llsc__dlxz_1__tt.lib` a4cf11870920fe19eb955bf70399f252e27e9cd233d2cc19c4496eefeda47ad5
- `cells/llsc__dlxz_1/llsc__dlxz_1__ss.lib` 76bb1fd5b4b8b088438a0b0e3a71736d9e49dc1bd4682fd274984fd105d6f0ee
- `cells/llsc__dlxz_4/llsc__dlxz_4__tt.lib` 2ed4e60ed84503ea2adc11306d4974b2cdab501ef401836fe4cf12df31c9a1ef
- `cells/llsc__dlxz_4/llsc__dlxz_4__ss.lib` ffbe5bcc6dd36e443d9e7cc6cc1d34de3fefde511fa88a8dee07acd9614d9738
- `cells/llsc__buf_2/llsc__buf_2__tt.lib` 9098771d4241ecc5e01661d216283793f704acd2456892d42d3a3ea845a3113a
- `cells/llsc__buf_2/llsc__buf_2__ss.lib` 13bbf8468ab2daedde7281dc4dca77070fc440f7c2fe6959305d03d6be6ee4a2
- `cells/llsc__nand2_1/llsc__nand2_1__tt.lib` 1ef2dce567a2fcc8d3c3c3704510a648eb5edbc0f0f8226cf31ae0d5a7ef51aa
- `cells/llsc__nand2_1/llsc__nand2_1__ss.lib` 852aabe79a65e85f67faea1678ac3811587dbb27b2f46238459c5636b171e81c
- `cells/llsc__a22oi_1/llsc__a22oi_1__tt.lib` c0f0bad1719f1df15ec28b73870a00d2d5568292ae21869f87bfe45061cac2ac
- `cells/llsc__a22oi_1/llsc__a22oi_1__ss.lib` 42ad40fe098c52c71cafcd3a95e546b3c41a0dc3b7f0a270070005fd5764d10f
- `cells/llsc__o21ai_1/llsc__o21ai_1__tt.lib` 367afcb6b76eb78c00bfc275d6c5595ef01bbfaba4f08321e8433232f7401d32
- `cells/llsc__o21ai_1/llsc__o21ai_1__ss.lib` ba9e563ef5300137b98041f257b2fa0a431e88baab53c9332d6bb7e89737bf8c
- `cells/llsc__inv_1/llsc__inv_1__tt.lib` efd743ed9291d2d78af20d3ab2898e786a0892ce8ea59d6f382574a8981df9a9
- `cells/llsc__inv_1/llsc__inv_1__ss.lib` d2134963faceff9dd6828e6ebfded0a290b3b0fb58b2e3b4fa95b2a5cba27972

## Midpoints outside their band

- llsc__dlxz_1 tt three_state_disable fall_transition Z from TE, three_state_disable, point (9.5,) (slew 0.65 ns, load 0.002 pF)
- llsc__dlxz_1 tt setup_falling fall_constraint D against GATE, setup_falling, point (1.5, 0) (related slew 0.5 ns, constrained slew 0.05 ns); least passing separation, resolution 1.95 ps, wide search
- llsc__dlxz_1 tt hold_falling fall_constraint D against GATE, hold_falling, point (1.5, 0) (related slew 0.5 ns, constrained slew 0.05 ns); least passing separation, resolution 1.76 ps, narrow search
- llsc__dlxz_4 tt three_state_enable cell_fall Z from TE, three_state_enable, point (2.5, 1.5) (slew 0.3 ns, load 0.03 pF)
- llsc__dlxz_4 tt three_state_enable cell_fall Z from TE, three_state_enable, point (3, 1.5) (slew 0.4 ns, load 0.03 pF)
- llsc__dlxz_4 tt three_state_enable cell_fall Z from TE, three_state_enable, point (3.5, 1.5) (slew 0.6 ns, load 0.03 pF)
- llsc__dlxz_4 tt three_state_enable cell_fall Z from TE, three_state_enable, point (4, 1.5) (slew 0.8 ns, load 0.03 pF)
- llsc__dlxz_4 tt three_state_enable fall_transition Z from TE, three_state_enable, point (3.5, 1.5) (slew 0.6 ns, load 0.03 pF)
- llsc__dlxz_4 tt three_state_enable fall_transition Z from TE, three_state_enable, point (4, 1.5) (slew 0.8 ns, load 0.03 pF)
- llsc__dlxz_4 ss three_state_enable cell_fall Z from TE, three_state_enable, point (3.5, 1.5) (slew 0.6 ns, load 0.03 pF)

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
| file | cells/llsc__a22oi_1/llsc__a22oi_1__ss.lib | 42ad40fe098c52c71cafcd3a95e546b3c41a0dc3b7f0a270070005fd5764d10f | all |
| file | cells/llsc__a22oi_1/llsc__a22oi_1__tt.lib | c0f0bad1719f1df15ec28b73870a00d2d5568292ae21869f87bfe45061cac2ac | all |
| file | cells/llsc__buf_2/llsc__buf_2__ss.lib | 13bbf8468ab2daedde7281dc4dca77070fc440f7c2fe6959305d03d6be6ee4a2 | all |
| file | cells/llsc__buf_2/llsc__buf_2__tt.lib | 9098771d4241ecc5e01661d216283793f704acd2456892d42d3a3ea845a3113a | all |
| file | cells/llsc__dlxz_1/llsc__dlxz_1__ss.lib | 76bb1fd5b4b8b088438a0b0e3a71736d9e49dc1bd4682fd274984fd105d6f0ee | all |
| file | cells/llsc__dlxz_1/llsc__dlxz_1__tt.lib | a4cf11870920fe19eb955bf70399f252e27e9cd233d2cc19c4496eefeda47ad5 | all |
| file | cells/llsc__dlxz_4/llsc__dlxz_4__ss.lib | ffbe5bcc6dd36e443d9e7cc6cc1d34de3fefde511fa88a8dee07acd9614d9738 | all |
| file | cells/llsc__dlxz_4/llsc__dlxz_4__tt.lib | 2ed4e60ed84503ea2adc11306d4974b2cdab501ef401836fe4cf12df31c9a1ef | all |
| file | cells/llsc__inv_1/llsc__inv_1__ss.lib | d2134963faceff9dd6828e6ebfded0a290b3b0fb58b2e3b4fa95b2a5cba27972 | all |
| file | cells/llsc__inv_1/llsc__inv_1__tt.lib | efd743ed9291d2d78af20d3ab2898e786a0892ce8ea59d6f382574a8981df9a9 | all |
| file | cells/llsc__nand2_1/llsc__nand2_1__ss.lib | 852aabe79a65e85f67faea1678ac3811587dbb27b2f46238459c5636b171e81c | all |
| file | cells/llsc__nand2_1/llsc__nand2_1__tt.lib | 1ef2dce567a2fcc8d3c3c3704510a648eb5edbc0f0f8226cf31ae0d5a7ef51aa | all |
| file | cells/llsc__o21ai_1/llsc__o21ai_1__ss.lib | ba9e563ef5300137b98041f257b2fa0a431e88baab53c9332d6bb7e89737bf8c | all |
| file | cells/llsc__o21ai_1/llsc__o21ai_1__tt.lib | 367afcb6b76eb78c00bfc275d6c5595ef01bbfaba4f08321e8433232f7401d32 | all |
| netlist | build/pex/llsc__a22oi_1.spice | 046acdca8c06b05b92034d259c621ba2825177ecb212ce064c9efea738b48b44 | all |
| netlist | build/pex/llsc__buf_2.spice | 3c0f8243ad0e6e2ab1f559c6e393712907e537f0f00a2a538f843043a1ee3e44 | all |
| netlist | build/pex/llsc__dlxz_1.spice | 8dddf6669798eea2881489a1dcdf6b080db7683134647d1751acb50ec712ad9a | all |
| netlist | build/pex/llsc__dlxz_4.spice | 7b519cec3a164e5a3df54ed7decb11990cd65b9945fe69b2d9e929b03299c9cc | all |
| netlist | build/pex/llsc__inv_1.spice | 1742aa43d85b026c605819fa484e91ca5393e188c546dcdb591a8126bd176366 | all |
| netlist | build/pex/llsc__nand2_1.spice | 9856270389e64255302d10c26d0af6e419c1496d7ab9c94795dc268792c208d4 | all |
| netlist | build/pex/llsc__o21ai_1.spice | 65a7f4ef1b1c6f6379ebcdcd0bc56edcec01ad39f85d72644b76d315143d7866 | all |
| spec | spec/library.yaml (whole file) | 1e3bfcd1fff47547954d3d67f7ec93c92f66418fefda4df6f173c405812f8f48 | all |
| spec | spec/library.yaml cells | 70eafa6b9ee59cdcdf078d68d2b4c7e2182c5d090071f4b079413675b09c22f7 | all |
| spec | spec/library.yaml characterisation.cell_loads_pf | c8fce37f32aac38e40d2cc6096eb2866d9557ccfb6bf85d22a0875215f4bbfd0 | all |
| spec | spec/library.yaml characterisation.constraint_slews_ns | 7c202944c23c3b54aa4d2b54c7fbfe525662efd9fd0da074740d678134e4b0d3 | all |
| spec | spec/library.yaml characterisation.disable_slews_ns | 2ec5a349a203cc8c4370dcb50a9299a14b58ee9b8f882a20d658d7872875eb17 | all |
| spec | spec/library.yaml characterisation.input_slews_ns | 663b68c496dea9e3c35318f025ca774e3cbdc5754ef689763315c792d094c6c3 | all |
| spec | spec/library.yaml characterisation.loads_pf | 9430e1f43fc90b222ebf4f6957f00cc0b9890e89344b4afd4681e054e5812e19 | all |
