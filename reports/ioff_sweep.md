# Ioff against channel length (latch devices)

Run: `python -m char.ioff_sweep --report reports/ioff_sweep.md` on 2026-12-18; 4 ngspice runs (one thread each) in 0 s wall time.
Bench: char/ioff_sweep.py. W = 0.42 um, drain/source areas zero (channel and gate-edge leakage only; junction leakage depends on the layout, not on L). gmin = 1e-15 S, abstol 1e-16, reltol 1e-4, vntol 1e-9; the log was read for `failed` / `Transient op` (none).
Ioff = |Id| at Vgs = 0, |Vds| = VDD; Ion = |Id| at |Vgs| = |Vds| = VDD. Supplies: tt 1.80 V, ff 1.95 V.

## sky130_fd_pr__nfet_01v8

| L (um) | Ioff tt 27 C (pA) | Ioff ff 27 C (pA) | Ioff tt 125 C (pA) | Ioff ff 125 C (pA) | Ion tt 27 C (uA) | Ion ff 125 C (uA) |
|---|---|---|---|---|---|---|
| 0.15 | 0.047 | 0.477 | 9.72 | 72.2 | 185 | 238 |
| 0.18 **(least ff 125 C)** | 0.0151 | 0.0601 | 1.57 | 11.6 | 164 | 199 |
| 0.2 | 0.0358 | 0.198 | 6.26 | 29 | 165 | 198 |
| 0.225 (in the stretch range) | 0.112 | 0.479 | 17.2 | 54.5 | 163 | 193 |
| 0.25 (in the stretch range) | 0.256 | 0.965 | 32.3 | 89.7 | 159 | 188 |
| 0.27 (in the stretch range) | 0.253 | 0.873 | 31.3 | 81.5 | 152 | 178 |
| 0.3 (in the stretch range) | 0.237 | 0.723 | 28.9 | 68.7 | 141 | 163 |
| 0.35 | 0.201 | 0.514 | 24.2 | 50.8 | 125 | 143 |
| 0.4 | 0.167 | 0.375 | 20.1 | 38.3 | 112 | 126 |
| 0.5 | 0.121 | 0.22 | 14.4 | 23.5 | 91.3 | 100 |

## sky130_fd_pr__pfet_01v8_hvt

| L (um) | Ioff tt 27 C (pA) | Ioff ff 27 C (pA) | Ioff tt 125 C (pA) | Ioff ff 125 C (pA) | Ion tt 27 C (uA) | Ion ff 125 C (uA) |
|---|---|---|---|---|---|---|
| 0.15 | 2.26 | 4.92 | 10.3 | 182 | 55.5 | 87.5 |
| 0.18 | 1.81 | 3.82 | 4.75 | 35.6 | 52.3 | 82.5 |
| 0.2 | 1.81 | 3.81 | 3.47 | 17.2 | 47.7 | 75.7 |
| 0.225 (in the stretch range) | 1.81 | 3.8 | 2.78 | 9.74 | 43.2 | 68.9 |
| 0.25 (in the stretch range) | 1.81 | 4 | 2.46 | 7.32 | 39.5 | 63.6 |
| 0.27 (in the stretch range) | 1.64 | 3.65 | 2.11 | 5.79 | 36.4 | 59.1 |
| 0.3 (in the stretch range) | 1.43 | 3.2 | 1.74 | 4.37 | 32.4 | 52.9 |
| 0.35 | 1.15 | 2.62 | 1.34 | 3.16 | 27.3 | 44.9 |
| 0.4 | 0.932 | 2.18 | 1.06 | 2.49 | 23.7 | 39 |
| 0.5 **(least ff 125 C)** | 0.626 | 1.49 | 0.711 | 1.64 | 18.9 | 31.1 |

## Reading

The lengths of the weak latch are chosen at cell level, by the leakage of the whole latch against its nfet and pfet lengths (reports/latch_l_sweep.md, char/latch_l_sweep.py); this device-level sweep shows why. The design request (first paragraph) asks for channel lengths stretched to 1.5x to 2x the minimum (0.225 to 0.3 um here, spec devices.stretch times devices.l_min), after "A 500 fW/bit 14 fJ/bit-access 4kb Standard-Cell Based Sub-VT Memory in 65nm CMOS", section II, on its 65 nm process. On SKY130's model bins the nfet's Ioff is not monotonic in L, and its least is below that range.

- sky130_fd_pr__nfet_01v8: least Ioff at ff 125 C over the whole sweep at L = 0.18 um: 11.6 pA against 72.2 pA at L = 0.15 um (x0.16); Ion ff 125 C 199 uA against 238 uA (x0.84). The least inside the stretch range: L = 0.225 um, 54.5 pA.
- sky130_fd_pr__pfet_01v8_hvt: least Ioff at ff 125 C over the whole sweep at L = 0.5 um: 1.64 pA against 182 pA at L = 0.15 um (x0.009); Ion ff 125 C 31.1 uA against 87.5 uA (x0.36). The least inside the stretch range: L = 0.3 um, 4.37 pA.
- The spec's weak latch: devices.latch_weak l_nfet 0.18 um, l_pfet 0.3 um. --check requires l_nfet to equal the nfet's device-level minimum above; the pfet's Ioff keeps falling with L while its drive falls too, so its length is left to the cell-level sweep (leakage times TE-to-Z delay).

Notes:
- hvt floor: at tt 27 C the hvt pfet's Ioff stays between 1.81 and 1.81 pA for L 0.18 to 0.25 um (the floor of about 1.8 pA named in the shared note "Toolchain facts measured on this kind of machine", section "ngspice 45 with the sky130A models") and falls only beyond 0.25 um; at 27 C the pfet's L choice hardly matters, so the hot figures decide.
- The nfet's Ioff is not monotonic in L across the model bins (edges 0.15, 0.18, 0.25, 0.50 um): read the table, not a trend.
- Over the whole sweep the nfet's least ff 125 C Ioff is at L = 0.18 um (11.6 pA).

## Inputs

The inputs this report was made from, each with its sha256 when the report was made (netlists in their canonical form, spec values as JSON). `python -m signoff.reports_current` fails when one of them is no longer what the tree holds or builds.

| kind | input | sha256 | rows made from it |
|---|---|---|---|
| spec | spec/library.yaml characterisation.gmin_leakage | 6b2293f6b9d8c5535417368e823c485c92616c2b152d20a407633ab919feb67d | all |
| spec | spec/library.yaml corners | b880c20f9531c96f8bb760f419ab4cd7dc6ebc9796414e011912b8a4c67017bd | all |
| spec | spec/library.yaml devices.l_min | 7932a07a8cbc0885919d30c43799f0247ef96badbc79ba5427e6306232508c78 | all |
| spec | spec/library.yaml devices.latch_weak.l_nfet | e6743df815da2b68bf6347dc8821a62d7609faefe384eb3cb7b74782864870e3 | all |
| spec | spec/library.yaml devices.latch_weak.l_pfet | 221764976efe04132774d96b0253cc31434c5261737469324f222621baf34b20 | all |
| spec | spec/library.yaml devices.nfet | 8480978f2894c20611fe6d2161d078e933243067dd0e41f583d705747c4a8963 | all |
| spec | spec/library.yaml devices.pfet | 5a3dc5771ddac22bf21a7e5ab8a0c3ec09f14d6b4dfa36167bd5aa07f31a9cca | all |
| spec | spec/library.yaml devices.stretch | 77de60106506b6c9cb819615096d1ed3f6dbf75c361d1dfe347c46549b3dbd27 | all |
| spec | spec/library.yaml devices.w_min_long | 16ad1c0bd6e26646912d571c740893247f61468655d52878989e9d858710655b | all |
| spec | spec/library.yaml library.process | 3640b013c2d35493cd62f22edc5e5722e5e9ec71b9787cbdc4cf3fab6fba2dc5 | all |
