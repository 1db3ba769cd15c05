# views/: LEF, Verilog and merged library files from the cells; the view gates

Run every module from the repository root with the project's Python (`.venv/bin/python -m views.<name>`).
Each gate prints one line per item and one verdict line; it exits 0 only after "PASS ...".

| module | does | reads | writes |
|---|---|---|---|
| `liberty` | Liberty reader/writer (tree of `Group`/`Attr`, values kept as written); raises `LibertyError` with a line number on any text it does not understand | a `.lib` | (`dumps`) |
| `lef` | LEF MACRO from the GDS (rules in the module text) and a strict reader of that LEF | `build/gds/<cell>.gds`, spec | `cells/<cell>/<cell>.lef` |
| `techlef_site` | SITE block of spec `template.site`; adds it (and nwell/pwell MASTERSLICE layers if missing) to a technology LEF | a `.tlef`, spec | the given output |
| `lef_gate` | gate g: committed LEF equals the regenerated one; its PORTs lie on and cover the drawn pin shapes; pins and order as spec; SITE, SIZE as spec/GDS; each pin's DIRECTION and USE as the cell's Verilog model, Liberty (every corner) and CDL schematic say (`pin_roles`, not the writer's functions) | committed LEF, GDS, `.v`, `.lib`, `.cdl` | - |
| `pin_roles` | each pin's (DIRECTION, USE) as the Verilog model, the Liberty files and the CDL schematic say it, read without the LEF writer | `cells/<cell>/` | - |
| `verilog` | behavioural model + specify from the typical-corner Liberty | `cells/<cell>/<cell>__tt.lib` | `cells/<cell>/<cell>.v` |
| `verilog_gate` | every specify number equals the Liberty entry at the delay point (own reader), each arc present, polarity, ports, iverilog compiles | committed `.v`, `.lib` | - |
| `liberty_gate` | gate i: committed Liberty against regenerated, structure identical, numbers within spec `tolerances.liberty_regen` | `cells/<cell>/<cell>__<corner>.lib`, `build/char/<cell>/<cell>__<corner>.lib` | - |
| `merge` | per-cell views into library files | `cells/*/` | `build/lib/llsc__<corner>.lib`, `build/lef/llsc.lef`, `build/verilog/llsc.v` |
| `yosys_map` | gate: Yosys maps each case's RTL with the README's command (default ABC script and the classic mapper, hilomap for constants); the netlist must hold llsc cells of the Liberty only (no `$` cell, no undriven constant), and, simulated by iverilog with the cell models, give every row of the case's truth table; `read_liberty -lib` must make every cell a blackbox | `build/lib/llsc__tt.lib`, `build/verilog/llsc.v`, cases `tests/fixtures/c-yosys-map/`, `tests/cases/yosys_map/` | `build/views/yosys_map/` |
| `sta_read` | gate f: OpenSTA reads the merged Liberty and links a netlist; any Error/Warning or unresolved cell fails | `build/lib/`, a netlist | `build/views/sta_read/` |
| `synthetic` | made-up GDS and Liberty for the tests of this folder (never written to `cells/` or `build/` of the project) | spec | temporary folders |

Commands:

    .venv/bin/python -m views.lef CELL...                 # write the LEFs to commit
    .venv/bin/python -m views.verilog [CELL...]           # write the Verilog to commit
    .venv/bin/python -m views.lef_gate CELL...
    .venv/bin/python -m views.verilog_gate CELL...
    .venv/bin/python -m views.liberty_gate CELL... [--regen-dir build/char]
    .venv/bin/python -m views.merge [CELL...]
    .venv/bin/python -m views.sta_read --all-cells | --netlist FILE [--top NAME]
    .venv/bin/python -m views.yosys_map [CASE_FOLDER...] [--lib FILE] [--models FILE]
    .venv/bin/python -m views.techlef_site IN.tlef OUT.tlef

What the GDS must hold for `lef` (layer numbers from tech/layer_numbers.py): prBoundary 235/4 (one
rectangle, lower-left at the origin, a whole number of sites); signal pins as li1 pin 67/16 (or met1 pin
68/16) shapes with a text of the pin name on 67/5 (68/5);
VPWR/VGND texts on 68/5 on the met1 rail; VPB text on 64/5 inside the nwell; VNB text on 64/59 on a pwell pin
122/16 shape. The PORT of a signal pin is its pin-layer shape only: the rest of that net's li1 becomes OBS,
so the pin shape should cover the pin's whole li1.

Verilog delay point: spec `views.verilog_delay_point {input_slew_ns, load_pf}` if present, else the middle
entries of `characterisation.input_slews_ns` and `loads_pf`.
