# llsc: SKY130 low-leakage standard cells. `make all` builds and signs off the library and the block;
# `make test` does the same and then runs the test suite (what .ci/run calls). Every step writes into build/.
SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
PY := .venv/bin/python
T := scripts/timed
export PYTHONDONTWRITEBYTECODE := 1
export TMPDIR := /tmp

# Order of the CI check (design request, paragraph "the CI check"): the central cell first through every
# gate with its Liberty arcs, then the row cells the routed block needs and the block, then more cells.
CENTRAL := llsc__dlxz_1
# the strong latch: the weak latch's core with a four-finger output stage; it takes the central sign-off,
# extraction, functional, characterisation, Liberty and re-simulation steps; its views are in CELLS and LOGIC
STRONG  := llsc__dlxz_4
LATCHES := $(CENTRAL) $(STRONG)
ROW     := llsc__buf_2 llsc__conb_1 llsc__tap_1 llsc__fill_1 llsc__fill_2
# the request's first five cells are the two latches and the first three of these gates; the inverter (sized by
# the same study) joins them: the block's decoder uses it, and Yosys's ABC cannot map onto a library without one.
# They follow the row cells.
GATES   := llsc__nand2_1 llsc__a22oi_1 llsc__o21ai_1 llsc__inv_1
CELLS   := $(LATCHES) $(ROW) $(GATES)
LOGIC   := $(LATCHES) llsc__buf_2 llsc__conb_1 $(GATES)
TAP     := llsc__tap_1
FILLS   := llsc__fill_1 llsc__fill_2
PLACE   := --tap $(TAP) --fill $(FILLS)
# the two latches abutting in the DRC array, both orders, the upper row flipped and the middle column mirrored:
# MIXED_RR puts their right edges together (column 0 beside the mirrored column 1), MIXED_LL their left edges
# (a one-site fill in column 0, then the mirrored column 1 beside column 2); each array must hold 4 or 2
# column-to-column abutments (taps inserted for the tap spacing would separate the latches)
MIXED_RR := --array "llsc__dlxz_4,llsc__dlxz_1,llsc__dlxz_4;llsc__dlxz_1,llsc__dlxz_4,llsc__dlxz_1" --min-abutments 2
MIXED_LL := --array "llsc__fill_1,llsc__dlxz_1,llsc__dlxz_4;llsc__fill_1,llsc__dlxz_4,llsc__dlxz_1" --min-abutments 4
# the pairs array of the DRC gates (signoff/pairs.py): every side of every logic cell against every side of every
# logic cell (itself too), each meeting once in an unflipped and once in a flipped row, segments between taps
PAIRS   := $(LOGIC)
comma   := ,
empty   :=
space   := $(empty) $(empty)
PAIRS_ARG := --pairs $(subst $(space),$(comma),$(strip $(PAIRS))) --tap $(TAP)
KITGDS  := --kit-gds $$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
# parallel ngspice runs within one step, one thread each: as many as the cores this run may use (nproc
# honours taskset: a 2-core machine runs 2)
JOBS    ?= $(shell nproc 2>/dev/null || echo 2)

# $(call each,STEP,CELLS,COMMAND with {} for the cell): runs COMMAND for every cell, reports each, fails
# at the end if any failed (so one run shows every cell's verdict).
each = $(T) $(1) bash -c 'rc=0; for c in $(2); do $(subst {},$$c,$(3)) || rc=1; done; exit $$rc'

.PHONY: all test start setup lint summary cells central row gates views block views-write datasheet midpoints step-study clean drc lvs pex \
        lib lengths strong-sizing strong-sizing-check gate-sizing
all: setup lint cells central row views block summary

# a new run's step times and damaged-copy lines start from empty files
start:
	@mkdir -p build/reports; rm -f build/reports/steps.txt build/reports/damage.txt

setup: start .venv/.setup-done
.venv/.setup-done: requirements.txt requirements.lock scripts/setup.sh
	$(T) setup bash scripts/setup.sh
	@touch $@

# the lint gate: ruff with the rules of ruff.toml over the whole tree (undefined names, redefinitions, unused
# imports and the other pyflakes rules)
lint: setup
	$(T) lint bash scripts/lint.sh

cells: setup lint
	$(T) cells $(PY) -m tech.build $(CELLS)

# sign-off of a group of cells: both DRC decks, LVS with the port-order check, XOR against the kit
define signoff_steps
	$(call each,drc-magic-$(1),$(2),$(PY) -m signoff.magic_drc --cell {} $(PLACE))
	$(call each,drc-klayout-$(1),$(2),$(PY) -m signoff.klayout_drc --cell {} $(PLACE))
	$(call each,lvs-$(1),$(2),$(PY) -m signoff.lvs --cell {})
	$(call each,xor-kit-$(1),$(2),$(PY) -m signoff.xor_kit --cell {} $(KITGDS))
endef

# both DRC decks on the two latches abutting each other (MIXED_RR, MIXED_LL)
define mixed_drc
	$(T) drc-magic-mixed-rr $(PY) -m signoff.magic_drc --cell $(STRONG) $(PLACE) $(MIXED_RR) --run-name mixed_latches_rr
	$(T) drc-magic-mixed-ll $(PY) -m signoff.magic_drc --cell $(STRONG) $(PLACE) $(MIXED_LL) --run-name mixed_latches_ll
	$(T) drc-klayout-mixed-rr $(PY) -m signoff.klayout_drc --cell $(STRONG) $(PLACE) $(MIXED_RR) --run-name mixed_latches_rr
	$(T) drc-klayout-mixed-ll $(PY) -m signoff.klayout_drc --cell $(STRONG) $(PLACE) $(MIXED_LL) --run-name mixed_latches_ll
endef

# both DRC decks on the pairs array of PAIRS
define pairs_drc
	$(T) drc-magic-pairs $(PY) -m signoff.magic_drc $(PAIRS_ARG) --run-name pairs
	$(T) drc-klayout-pairs $(PY) -m signoff.klayout_drc $(PAIRS_ARG) --run-name pairs
endef

central: cells
	$(T) latch-l-check $(PY) -m char.latch_l_sweep --check --jobs 2
	$(call signoff_steps,central,$(LATCHES))
	$(mixed_drc)
	$(call each,pex-central,$(LATCHES),$(PY) -m signoff.extract --cell {} --mode pex)
	$(T) models $(PY) -m char.models --check --jobs $(JOBS)
	$(T) slow-corner $(PY) -m char.slow_corner --pex --jobs $(JOBS) --report build/reports/slow_corner.md
	$(call each,functional-central,$(LATCHES),$(PY) -m char.functional --cell {} --pex)
	$(call each,characterise-central,$(LATCHES),$(PY) -m char.characterise --cell {} --pex --jobs $(JOBS))
	$(call each,liberty-central,$(LATCHES),$(PY) -m char.liberty --cell {} --out-dir build/char/{})
	$(call each,resim-central,$(LATCHES),$(PY) -m char.indep.resim --cell {} --corner all --jobs $(JOBS))

row: central
	$(call signoff_steps,row,$(ROW))
	$(call each,pex-row,llsc__buf_2 llsc__conb_1,$(PY) -m signoff.extract --cell {} --mode pex)
	$(call each,functional-row,llsc__buf_2 llsc__conb_1,$(PY) -m char.functional --cell {} --pex)
	$(call each,characterise-row,llsc__buf_2 llsc__conb_1,$(PY) -m char.characterise --cell {} --pex --jobs $(JOBS))
	$(call each,liberty-row,llsc__buf_2 llsc__conb_1,$(PY) -m char.liberty --cell {} --out-dir build/char/{})
	$(call each,resim-row,llsc__buf_2 llsc__conb_1,$(PY) -m char.indep.resim --cell {} --corner all --jobs $(JOBS))

gates: row
	$(T) gate-sizing-check $(PY) -m char.gate_sizing --check --jobs 2
	$(call signoff_steps,gates,$(GATES))
	$(pairs_drc)
	$(call each,pex-gates,$(GATES),$(PY) -m signoff.extract --cell {} --mode pex)
	$(call each,functional-gates,$(GATES),$(PY) -m char.functional --cell {} --pex)
	$(call each,characterise-gates,$(GATES),$(PY) -m char.characterise --cell {} --pex --jobs $(JOBS))
	$(call each,liberty-gates,$(GATES),$(PY) -m char.liberty --cell {} --out-dir build/char/{})
	$(call each,resim-gates,$(GATES),$(PY) -m char.indep.resim --cell {} --corner all --jobs $(JOBS))

views: gates
	$(T) lef-gate $(PY) -m views.lef_gate $(CELLS)
	$(T) liberty-gate $(PY) -m views.liberty_gate $(LOGIC)
	$(T) verilog-gate $(PY) -m views.verilog_gate $(CELLS)
	$(T) merge $(PY) -m views.merge
	$(T) yosys-map $(PY) -m views.yosys_map
	$(T) sta-read $(PY) -m views.sta_read --all-cells

# the block's netlist simulated at gate level with the cells' Verilog models against a behavioural model first;
# last, every committed report in reports/ against the inputs it names (the extracted netlists, the merged
# Liberty and the routed block are built by then)
block: views
	$(T) block-sim $(PY) -m block.gatesim
	$(T) block $(PY) -m block.run
	$(T) block-sta $(PY) -m block.sta
	$(T) block-spec $(PY) -m block.spec_check
	$(T) reports-current $(PY) -m signoff.reports_current

# the closing lines of `make all`: cells built, steps passed, where the views and the block are
summary: block
	@bash scripts/summary.sh

# the test suite in PYTEST_WORKERS processes (pytest-xdist), each taking whole test files (--dist loadfile: a
# file's copies, caches and module checks stay in one process); the 40 longest tests are listed at the end
PYTEST_WORKERS ?= 2
test: all
	$(T) pytest $(PY) -m pytest -q -p no:cacheprovider -n $(PYTEST_WORKERS) --dist loadfile --durations=40 tests

# Single steps over every cell, for working on one step (`make all` runs them in the CI order above).
drc: cells
	$(call each,drc-magic,$(CELLS),$(PY) -m signoff.magic_drc --cell {} $(PLACE))
	$(call each,drc-klayout,$(CELLS),$(PY) -m signoff.klayout_drc --cell {} $(PLACE))
	$(mixed_drc)
	$(pairs_drc)
lvs: cells
	$(call each,lvs,$(CELLS),$(PY) -m signoff.lvs --cell {})
pex: cells
	$(call each,pex,$(LOGIC),$(PY) -m signoff.extract --cell {} --mode pex)
lib: pex
	$(call each,characterise,$(LOGIC),$(PY) -m char.characterise --cell {} --pex --jobs $(JOBS))
	$(call each,liberty,$(LOGIC),$(PY) -m char.liberty --cell {} --out-dir build/char/{})

# Writes the committed views (LEF, Liberty, Verilog) from a fresh build; never part of `all` or `test`,
# so CI compares what is committed with what it regenerates.
views-write: cells
	$(PY) -m views.lef $(CELLS)
	for c in $(LOGIC); do $(PY) -m char.liberty --cell $$c --out-dir cells/$$c; done
	$(PY) -m views.verilog $(CELLS)

# The datasheet (reports/datasheet.md): each latch (weak and strong) beside the kit's latch and 3-state inverter,
# and each combinational cell beside its nearest kit cell, simulated by the independent bench. Not part of `all`:
# it rewrites a committed report with the run's date. `make datasheet ROWS="llsc__nand2_1 ..."` makes only those
# rows ('latches' for both latches) and keeps the report's other rows with their runs.
ROWS ?=
datasheet: cells
	for c in $(LATCHES) llsc__buf_2 $(GATES); do $(PY) -m signoff.extract --cell $$c --mode pex; done
	$(PY) -m char.datasheet --step-check --jobs 2 $(if $(strip $(ROWS)),--cells $(ROWS))

# The interpolation study (reports/midpoints.md): every table of the committed Liberty of the logic cells at
# every point half-way between its index points, tt and ss, against the independent bench. Not part of `all`:
# it rewrites a committed report; tests/test_indep_midpoints.py fails when a Liberty file changes after it.
midpoints: pex
	$(PY) -m char.indep.midpoints --jobs $(JOBS)

# The step study (reports/char_step.md): every characterised value of the weak latch at tt with the
# characteriser's transient settings against runs with a 5 ps step limit. Not part of `all` (it rewrites a
# committed report).
step-study: pex
	$(PY) -m char.step_study --cell llsc__dlxz_1 --pex --corner tt --jobs $(JOBS) --report reports/char_step.md

# The weak latch's leakage-against-L sweep (reports/latch_l_sweep.md) and the strong latch's output sizing study
# (reports/strong_latch_sizing.md), each run in full with its choice. Not part of `all`: they rewrite committed
# reports. `make all` runs the length choice's check (step latch-l-check, the points the choice needs); the
# sizing study's check is not in `all` (it takes longer than CI allows): strong-sizing-check.
lengths: setup
	$(PY) -m char.latch_l_sweep --report reports/latch_l_sweep.md --jobs 2
strong-sizing: setup
	$(PY) -m char.strong_sizing --report reports/strong_latch_sizing.md --jobs 2
strong-sizing-check: setup
	$(T) strong-sizing-check $(PY) -m char.strong_sizing --check --jobs 2
# The logic gates' sizing study (reports/gate_sizing.md): lengths for all gates, widths per gate, in full with
# its choice. Not part of `all` (it rewrites a committed report); `make all` runs its check first in `gates`
# (step gate-sizing-check: the points the choice needs).
gate-sizing: setup
	$(PY) -m char.gate_sizing --report reports/gate_sizing.md --jobs 3

clean:
	rm -rf build
