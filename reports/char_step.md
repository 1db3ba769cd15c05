# Step study: the characteriser's transient settings against a 5 ps step limit

Run: `python -m char.step_study --cell llsc__dlxz_1 --corner tt --pex --report reports/char_step.md` on 2026-12-19 (703 s wall time; the seconds below are each run's own). Netlist: build/pex/llsc__dlxz_1.spice.

Production: `.option abstol=1e-14 reltol=1e-4 vntol=1e-7 gmin=1e-15 method=gear trtol=1 chgtol=1e-16`, largest internal step 200 ps unless named below. Reference: the same deck with a 5 ps step limit (print step 5 ps). The leakage job is not run (a settled state read with other options).

Limits: delay max(0.002 x reference, 0.0005); transition max(0.01 x reference, 0.0005); energy max(0.01 x reference, 1e-06); capacitance max(0.01 x reference, 1e-06); constraint max(0 x reference, 0.0032) (ns, pJ, pF).

Largest internal step of each job's production deck: delay_D_Z: 200 ps; edge_GATE_Z: 200 ps; tristate_enable_TE_Z: 40 ps; tristate_disable_TE_Z: 200 ps; setup_rise_D_GATE: 200 ps; setup_fall_D_GATE: 200 ps; hold_rise_D_GATE: 200 ps; hold_fall_D_GATE: 200 ps; pin_capacitance: 100 ps; input_power: 200 ps.

| job | production (s) | reference (s) | worst deviation per kind (relative, at) | outside |
|---|---|---|---|---|
| delay_D_Z | 6 | 38 | delay 0.038% (delay_D_Z/cell_fall/4/3: 1.3189 / 1.3184); energy 0.676% (delay_D_Z/rise_energy/4/3: 0.019896 / 0.020031); transition 0.210% (delay_D_Z/fall_transition/3/4: 0.6215 / 0.6202) | 0 |
| edge_GATE_Z | 13 | 69 | delay 0.018% (edge_GATE_Z/cell_rise/2/0: 0.5457 / 0.5456); energy 0.872% (edge_GATE_Z/rise_energy/3/3: 0.016753 / 0.016901); transition 0.218% (edge_GATE_Z/fall_transition/1/2: 0.23 / 0.2295) | 0 |
| tristate_enable_TE_Z | 30 | 138 | delay 0.129% (tristate_enable_TE_Z/cell_fall/4/0: 0.1544 / 0.1546); energy 0.773% (tristate_enable_TE_Z/rise_energy/3/0: 0.0027665 / 0.0027881); transition 0.211% (tristate_enable_TE_Z/fall_transition/0/0: 0.0475 / 0.0474) | 0 |
| tristate_disable_TE_Z | 2 | 12 | delay 1.518% (tristate_disable_TE_Z/cell_rise/9: 0.01003 / 0.00988); transition 0.726% (tristate_disable_TE_Z/fall_transition/10: 0.18728 / 0.18593) | 0 |
| setup_rise_D_GATE | 36 | 197 | constraint 0.818% (setup_rise_D_GATE/rise_constraint/1/4: 0.38501 / 0.38818) | 0 |
| setup_fall_D_GATE | 41 | 198 | constraint 0.492% (setup_fall_D_GATE/fall_constraint/2/4: 0.64844 / 0.64526) | 0 |
| hold_rise_D_GATE | 43 | 194 | constraint 0.000% (hold_rise_D_GATE/rise_constraint/0/0: -0.20532 / -0.20532) | 0 |
| hold_fall_D_GATE | 36 | 201 | constraint 0.000% (hold_fall_D_GATE/fall_constraint/0/0: -0.49414 / -0.49414) | 0 |
| pin_capacitance | 2 | 19 | capacitance 0.067% (pin_capacitance/pins/D/fall_capacitance: 0.002238 / 0.0022395) | 0 |
| input_power | 7 | 104 | energy 0.185% (input_power/pins/TE/fall_power/3: 0.009517 / 0.0095347) | 0 |

Verdict: PASS; 0 values outside their limits.

## Inputs

The inputs this report was made from, each with its sha256 when the report was made (netlists in their canonical form, spec values as JSON). `python -m signoff.reports_current` fails when one of them is no longer what the tree holds or builds.

| kind | input | sha256 | rows made from it |
|---|---|---|---|
| file | build/gds/llsc__dlxz_1.gds | d7e7562145daa0c5a1e5f3cdcb8f96f69192d55a190af44515c092f37bbc44b5 | all |
| netlist | build/pex/llsc__dlxz_1.spice | 8dddf6669798eea2881489a1dcdf6b080db7683134647d1751acb50ec712ad9a | all |
| spec | spec/library.yaml cells.llsc__dlxz_1.inputs | 80ddc882baac458fc510c570ca0bc7c4b5228bb4a120a8484af554cc8b85fd6e | all |
| spec | spec/library.yaml cells.llsc__dlxz_1.outputs | 90ee6bf53a4cfba9408b849c980a9c4cdb1b65a67ca23706fa88dd6f7fd77bfb | all |
| spec | spec/library.yaml cells.llsc__dlxz_1.pins | 5f28484476dcbb81079362d925dcb3a071db9df76b24ec6a47180ef70abf5cf4 | all |
| spec | spec/library.yaml cells.llsc__dlxz_1.three_state.enable | 20d4b995150cdde3dae4fac2a2d7ce38142eadc069b89be6be8e05753f99dc8e | all |
| spec | spec/library.yaml cells.llsc__dlxz_1.three_state.pin | 468bcc9e8c2c33fb07e7a3b88170dd5e81a8a0ba85d03d58c82a3fa161477c3b | all |
| spec | spec/library.yaml characterisation.constraint_slews_ns | 47c1218cd19e6fad95a49f901736a702ede2b92e50d6cdc19b3615049b4fb83d | all |
| spec | spec/library.yaml characterisation.delay_threshold | d2cbad71ff333de67d07ec676e352ab7f38248eb69c942950157220607c55e84 | all |
| spec | spec/library.yaml characterisation.disable_slews_ns | 2ec5a349a203cc8c4370dcb50a9299a14b58ee9b8f882a20d658d7872875eb17 | all |
| spec | spec/library.yaml characterisation.gmin_leakage | 6b2293f6b9d8c5535417368e823c485c92616c2b152d20a407633ab919feb67d | all |
| spec | spec/library.yaml characterisation.input_slews_ns | 663b68c496dea9e3c35318f025ca774e3cbdc5754ef689763315c792d094c6c3 | all |
| spec | spec/library.yaml characterisation.library_loads_pf | absent | all |
| spec | spec/library.yaml characterisation.loads_pf | 9430e1f43fc90b222ebf4f6957f00cc0b9890e89344b4afd4681e054e5812e19 | all |
| spec | spec/library.yaml characterisation.slew_thresholds | 3a865fbc8533680a422367dcd4fbd6acfabb3b8e449f419c40f146c1d8e1d9e4 | all |
| spec | spec/library.yaml characterisation.swing_fraction | 8139b33952401b3ee0e2ca84651cb9a1d7f66d442bf908f9cf1f53ea746e5801 | all |
| spec | spec/library.yaml corners | b880c20f9531c96f8bb760f419ab4cd7dc6ebc9796414e011912b8a4c67017bd | all |
| spec | spec/library.yaml devices.nfet | 8480978f2894c20611fe6d2161d078e933243067dd0e41f583d705747c4a8963 | all |
| spec | spec/library.yaml devices.pfet | 5a3dc5771ddac22bf21a7e5ab8a0c3ec09f14d6b4dfa36167bd5aa07f31a9cca | all |
| spec | spec/library.yaml library.process | 3640b013c2d35493cd62f22edc5e5722e5e9ec71b9787cbdc4cf3fab6fba2dc5 | all |
