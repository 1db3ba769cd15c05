# llsc: SKY130 low-leakage standard cells. `make all` builds and signs off the library and the block;
# `make test` does the same and then runs the test suite (what CI runs). Every step writes into build/.
SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
PY := .venv/bin/python
T := scripts/timed
export PYTHONDONTWRITEBYTECODE := 1

# Order of the CI check (design request, paragraph "the CI check"): the central cell first, then the row
# cells that the routed block needs, then more cells only after these pass.
CENTRAL := llsc__dlxz_1
ROW     := llsc__tap_1 llsc__fill_1 llsc__fill_2 llsc__buf_2 llsc__conb_1
CELLS   := $(CENTRAL) $(ROW)
LOGIC   := llsc__dlxz_1 llsc__buf_2 llsc__conb_1
CORNERS := tt ss ffhot

.PHONY: all test setup cells drc lvs pex lib views block clean
all: setup cells drc lvs pex lib views block

setup: .venv/.setup-done
.venv/.setup-done: requirements.txt requirements.lock scripts/setup.sh
	@rm -f build/reports/steps.txt
	$(T) setup bash scripts/setup.sh
	@touch $@

cells: setup
	$(T) cells $(PY) -m tech.build $(CELLS)

drc: cells
	$(T) drc-magic $(PY) -m signoff.magic_drc $(CELLS)
	$(T) drc-klayout $(PY) -m signoff.klayout_drc $(CELLS)
	$(T) xor-kit $(PY) -m signoff.xor_kit $(CELLS)

lvs: cells
	$(T) lvs $(PY) -m signoff.lvs $(CELLS)

pex: cells
	$(T) pex $(PY) -m signoff.extract --mode pex $(LOGIC)

lib: pex
	$(T) functional $(PY) -m char.functional llsc__dlxz_1
	$(T) liberty $(PY) -m char.characterise $(LOGIC)

views: lib
	$(T) views $(PY) -m views.merge
	$(T) lef-gate $(PY) -m views.lef_gate $(CELLS)
	$(T) liberty-gate $(PY) -m views.liberty_gate $(LOGIC)

block: views
	$(T) block $(PY) -m block.run

test: all
	$(T) pytest $(PY) -m pytest -q tests

clean:
	rm -rf build
