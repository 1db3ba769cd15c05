# tech/ — llsc technology code (gdsfactory 9.51, sky130A)

- `layer_numbers.py` — the kit GDS layer/datatype pairs under the kit's names (`NUMBERS`, `PIN_LAYERS`, `pair()`),
  including pin (`*_pin`) and label (`*_label`) layers; pairs checked against the Magic tech file's cifinput
  section. Plain data without imports: views/lef.py reads it by file path, without starting gdsfactory.
- `layers.py` — layer map (`LAYER`, a gdsfactory LayerMap) built from `layer_numbers.py`.
- `rules.py` — design-rule numbers the drawing uses, each a float carrying its kit rule name (`.rule`) and source.
- `xsections.py` — cross-sections `xs_li1`, `xs_met1`, `xs_met2` (minimum widths from `rules.py`).
- `pdk.py` — the llsc gdsfactory `Pdk`; `activate()` makes it gdsfactory's active PDK. `template.py` (which every
  cell source imports) and `build.py` call it; importing the `tech` package alone loads no gdsfactory.
- `spec.py` — loads `spec/library.yaml` through the gates' checked reader (`signoff.common.read_spec`) and checks
  every key the builder reads (`BUILD_KEYS`); a missing file, parse error or missing key is a `SpecError` naming
  the file and the fault.
- `template.py` — `frame()` / `new_cell()` draw the cell frame (rails, rail mcons, wells, implants, hvtp,
  areaid.sc, prBoundary, VGND/VPWR/VPB/VNB pins) from the spec's `template` keys; `llsc_cell` decorator;
  `met1_track_y()`, `li1_track_x()`.
- `prims.py` — drawing primitives: `rect`, `label`, `wire`, `licon`, `mcon`, `via`, `poly_contact`,
  `diff_contacts`, `fet` (the device rules every transistor meets), `mos`, `pin`, `finish`, `snap`/`snap_up`/
  `snap_down`.
- `stack.py` — the logic gates' shared drawing helpers on top of `prims.py`: `strip` (a diffusion strip on gates
  at given x with full or single-licon contacts), `sd_columns`, `licon_slots` and `contact_column` (all or part
  of a contact column), `li_to_rail`, `poly_bridge`, `fewest_sites` and `grid_steps` (the site search),
  `box_gap`/`span_gap`/`check_li_spacing` (li.3 between nets). Used by `cells/llsc__nand2_1/`,
  `cells/llsc__o21ai_1/`, `cells/llsc__a22oi_1/` and `cells/llsc__buf_2/`; each of those files holds only its
  floor plan, columns and pins.
- `latch.py` — the floor plan both latch drives share (`draw(name, sizes, fingers)`): the core strip, the output
  strip of `fingers` output fingers and stack 2, gate columns, poly bars and jogs, band routes, pin pieces and
  the placement of the strips; `cells/llsc__dlxz_1/` (one finger) and `cells/llsc__dlxz_4/` (four) give only
  their name, sizes and finger count. Its docstring holds the plan.
- `writegds.py` — `write_cell_gds()`: GDS with the top cell named as the cell, no `$$$CONTEXT_INFO$$$`, no timestamps.
- `build.py` — `python -m tech.build <cell> ...` or `python -m tech.build --all`: imports `cells/<cell>/<cell>.py`,
  calls `cell()`, writes `build/gds/<cell>.gds`. The spec is read and checked first: on a damaged spec it prints
  one FAIL line naming the file and the fault, exits 1 and writes no GDS.
