# Step study: the characteriser's transient settings against a 5 ps step limit

Run: `python -m char.step_study --cell llsc__dlxz_1 --corner tt --pex --reuse --report reports/char_step.md` on 2026-12-18 (7 s wall time; the runs were taken from the run folders of an earlier run of the same decks; the seconds below are each run's own). Netlist: build/pex/llsc__dlxz_1.spice.

Production: `.option abstol=1e-14 reltol=1e-4 vntol=1e-7 gmin=1e-15 method=gear trtol=1 chgtol=1e-16`, largest internal step 200 ps unless named below. Reference: the same deck with a 5 ps step limit (print step 5 ps). The leakage job is not run (a settled state read with other options).

Limits: delay max(0.002 x reference, 0.0005); transition max(0.01 x reference, 0.0005); energy max(0.01 x reference, 1e-06); capacitance max(0.01 x reference, 1e-06); constraint max(0 x reference, 0.0032) (ns, pJ, pF).

Largest internal step of each job's production deck: delay_D_Z: 200 ps; edge_GATE_Z: 200 ps; tristate_enable_TE_Z: 40 ps; tristate_disable_TE_Z: 200 ps; setup_rise_D_GATE: 200 ps; setup_fall_D_GATE: 200 ps; hold_rise_D_GATE: 200 ps; hold_fall_D_GATE: 200 ps; pin_capacitance: 100 ps; input_power: 200 ps.

| job | production (s) | reference (s) | worst deviation per kind (relative, at) | outside |
|---|---|---|---|---|
| delay_D_Z | 42 | 240 | delay 0.038% (delay_D_Z/cell_fall/4/3: 1.3189 / 1.3184); energy 0.676% (delay_D_Z/rise_energy/4/3: 0.019896 / 0.020031); transition 0.210% (delay_D_Z/fall_transition/3/4: 0.6215 / 0.6202) | 0 |
| edge_GATE_Z | 71 | 401 | delay 0.018% (edge_GATE_Z/cell_rise/2/0: 0.5457 / 0.5456); energy 0.872% (edge_GATE_Z/rise_energy/3/3: 0.016753 / 0.016901); transition 0.218% (edge_GATE_Z/fall_transition/1/2: 0.23 / 0.2295) | 0 |
| tristate_enable_TE_Z | 177 | 845 | delay 0.129% (tristate_enable_TE_Z/cell_fall/4/0: 0.1544 / 0.1546); energy 0.773% (tristate_enable_TE_Z/rise_energy/3/0: 0.0027665 / 0.0027881); transition 0.211% (tristate_enable_TE_Z/fall_transition/0/0: 0.0475 / 0.0474) | 0 |
| tristate_disable_TE_Z | 9 | 64 | delay 1.518% (tristate_disable_TE_Z/cell_rise/9: 0.01003 / 0.00988); transition 0.726% (tristate_disable_TE_Z/fall_transition/10: 0.18728 / 0.18593) | 0 |
| setup_rise_D_GATE | 72 | 374 | constraint 0.818% (setup_rise_D_GATE/rise_constraint/1/2: 0.38501 / 0.38818) | 0 |
| setup_fall_D_GATE | 70 | 386 | constraint 0.429% (setup_fall_D_GATE/fall_constraint/1/2: 0.74365 / 0.74048) | 0 |
| hold_rise_D_GATE | 67 | 387 | constraint 0.000% (hold_rise_D_GATE/rise_constraint/0/0: -0.20532 / -0.20532) | 0 |
| hold_fall_D_GATE | 73 | 267 | constraint 0.000% (hold_fall_D_GATE/fall_constraint/0/0: -0.49414 / -0.49414) | 0 |
| pin_capacitance | 11 | 108 | capacitance 0.067% (pin_capacitance/pins/D/fall_capacitance: 0.002238 / 0.0022395) | 0 |
| input_power | 34 | 213 | energy 0.185% (input_power/pins/TE/fall_power/3: 0.009517 / 0.0095347) | 0 |

Verdict: PASS; 0 values outside their limits.
