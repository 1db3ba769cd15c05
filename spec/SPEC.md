# llsc specification

The machine-readable specification is `spec/library.yaml`; every script takes its numbers from there.
This page says what they mean and where the project leans on the paper
"A 500 fW/bit 14 fJ/bit-access 4kb Standard-Cell Based Sub-VT Memory in 65nm CMOS" (Meinerzhagen et al.,
ESSCIRC 2012) and on the "Design request for the SKY130 low-leakage latch library and standard-cell memory
macro" (cited by paragraph).

## Library and cells
- Library `llsc`, cell names `llsc__<function>_<drive>`.
- `llsc__dlxz_1`: the weak drive of the central cell. A transparent-high D latch built only from stacked
  stages (every VDD-to-VGND path has two series devices), whose output stage is a stacked 3-state inverter
  driving a shared read bit-line; paper, sections II (latch topology built of 3-state buffers, stacking factor
  capped at 2, channel length stretched to 1.5 to 2 times minimum) and III (the output inverter of the latch is
  the 3-state read driver; the weak driver has W/Wmin 1 and L/Lmin 2 in Table I). Re-sized for SKY130 with
  `sky130_fd_pr__pfet_01v8_hvt` and `sky130_fd_pr__nfet_01v8`. Pins: `D GATE TE VGND VNB VPB VPWR Z`.
  Z carries the stored value while TE=1 and is high impedance while TE=0.
- `llsc__buf_2` (A, X), `llsc__conb_1` (HI, LO): the buffer and tie cell the block flow needs.
- `llsc__tap_1` (VGND, VPWR), `llsc__fill_1`, `llsc__fill_2` (VGND VNB VPB VPWR).
- Pin order is the same in CDL, LEF, Verilog and Liberty: inputs, then VGND VNB VPB VPWR, then outputs.

## Template (request, paragraph "the first set of cells and template")
- Height 3.33 um; the project's own site `llsc_site`, 0.48 x 3.33 um, symmetry Y.
- met1 horizontal tracks at y = 0.185 + k*0.37 (pitch 0.37); li1 vertical tracks at x = 0.24 + k*0.48.
- Rails: met1 0.48 um wide centred on y = 0 (VGND) and y = 3.33 (VPWR); li1 strips 0.17 um wide on the same
  centre lines; rail mcons on the 0.48 um grid.
- Signal pins are li1 shapes, each holding at least one crossing of an li1 x-track and a met1 y-track
  (k = 2 to 7) where an mcon fits.
- nwell from y = 1.58 to 3.52 (0.19 past the VPWR edge, so flipped rows share one well); nsdm below
  y = 1.58, psdm and hvtp above; areaid.sc over the cell box. The tap cell swaps the implants locally.
- Tap cells at most `tap_spacing_max` = 20 um apart (centre to centre): Magic's latch-up rules LU.2 and LU.3
  allow 15 um from any diffusion to a tap; 20 um keeps every diffusion within 10 um of one.

## Devices
- Channel lengths of the latch come from the Ioff-against-L sweep at 27 C and 125 C
  (`reports/ioff_sweep.md`), chosen within 1.5x to 2x of the 0.15 um minimum; any device longer than
  0.18 um is at least 0.42 um wide (Magic extracts narrower long devices as `special_` devices whose models
  stop at L = 0.18 um).

## Corners
| name | process | VDD | T | RC | role |
|---|---|---|---|---|---|
| tt | tt | 1.80 V | 27 C | nom | typical |
| ss | ss | 1.60 V | see `reports/slow_corner.md` | nom | slow |
| ffhot | ff | 1.95 V | 125 C | nom | leaky-hot |

The slow corner's temperature is the one at which the latch's D-to-Z delay at ss 1.60 V is larger (-40 C
or 125 C, largest delay over the input slews and loads), measured on the extracted latch in
`reports/slow_corner.md`. CI gates it: `python -m char.slow_corner --pex` fails when `corners.ss.temp` is
not the slower temperature. Only one RC corner exists here: Magic's sky130A extraction style for cells and
the sky130hs platform's `setRC.tcl` for the block; min and max RC corners are on the list of what is not met.

## Liberty load index
- Every logic cell's delay, transition and internal-power tables take `characterisation.loads_pf`
  (0.002 to 0.04 pF), unless `characterisation.cell_loads_pf` gives the cell its own index of as many points
  (the Liberty header's templates keep `loads_pf`; the cell's tables carry their own `index_2`). The
  characteriser, the Liberty writer's check, the re-simulation, the Verilog view's delay point and the
  interpolation study all read the cell's own index.
- `llsc__dlxz_4` (the strong latch) takes 0.005, 0.01, 0.05, 0.2, 0.5 pF: its last point reaches the read
  bit-line of 128 disabled drivers of its own kind plus the wire, so a macro on that bit-line never reads its
  tables by extrapolation (design request, the strong latch's Liberty). The index holds 0.01 pF, the Verilog
  delay point's load.
- That bit-line, as `python -m char.bitline --cell llsc__dlxz_4 --pex` computed it on the extracted cell
  (and `char.characterise` checks it before any arc runs, failing when the index's last point is below it):
  Z's capacitance to ground of one disabled copy (TE low; charge into Z over a 0-to-VDD ramp, divided by VDD)
  is 2.956 fF at tt, 3.06 fF at ss and 2.854 fF at ffhot, the same with 0 or 1 stored; 128 x 3.06 fF =
  0.392 pF. The wire is 128 x 3.33 um (one row height per driver) of met2 at 97.8 aF/um: minimum-width met2
  (0.14 um) over local interconnect with the nominal figures of the extract section of Magic's sky130A
  technology file (metal2 over locali, overlap 37.56 aF/um^2 and side overlap 46.28 aF/um per edge), 0.042 pF.
  Total 0.4334 pF, under the index's last point of 0.5 pF. Coupling to neighbouring met2 wires is not counted
  in the wire figure.

## Block, SDC, derates and limits
`block:` in the YAML: clock port and period, input and output delays, output load, input transition, early
and late derates, max transition and max capacitance. The block flow and STA generate their SDC from these,
and a test compares what they use with the specification.

## Gate tolerances
- Committed Liberty against regenerated: 1% relative or 0.5 ps absolute.
- Re-simulated arc against its table: 5% or 2 ps, whichever is larger.
- LVS W and L: the netgen sky130A setup's 1% (`tolerance {w 0.01} {l 0.01}`).
- CI: the whole library within 60 minutes on a 2-core machine.
