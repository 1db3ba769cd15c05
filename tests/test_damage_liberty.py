"""A damaged copy of our latch's committed tt Liberty against the regeneration gate and the re-simulation gate.

tests/cases/dmg_liberty_delay_halved.patch halves one delay in cells/llsc__dlxz_1/llsc__dlxz_1__tt.lib:
cell_rise of the D->Z arc (pin Z, related_pin D, combinational) at the table's first corner (first input
slew, first load), the point the re-simulation gate checks first for its named arc.

- views.liberty_gate (gate i) compares the committed file with the one regenerated from the measurements:
  the copy takes build/char/llsc__dlxz_1/tt.json (made by char.characterise) and regenerates
  build/char/llsc__dlxz_1/llsc__dlxz_1__tt.lib from it with char.liberty. The gate must pass on the copy
  before the patch (else the test fails: the damage would prove nothing) and fail after it, naming that entry.
- char.indep.resim (gate j) re-simulates the damaged file on build/pex/llsc__dlxz_1.spice: it must fail, its
  results.json must show the halved entry outside its band, and the committed (not halved) value must lie
  inside the same band against the same simulation (else the test fails: the product itself is off there).

Needs build/char/llsc__dlxz_1/tt.json and build/pex/llsc__dlxz_1.spice (make central). The re-simulation gate
runs with LLSC_INDEP_CACHE=<repo>/build/indep/cache, the store of earlier ngspice runs keyed by deck hash
(char/indep/spice.py deck_key: the whole deck text, each included netlist by the hash of its contents, the
run folder's .spiceinit, the ngspice version line, and the model library by path, size and date). The damage
changes a value of the Liberty, not the decks, so after `make central` (whose resim step fills the store with
the committed file's runs) every deck of the damaged copy is found there. Run time: the regeneration gate about
2 s; the re-simulation gate a few seconds with that store filled, about 4.5 minutes with an empty one (8
ngspice jobs; LLSC_CHAR_JOBS, default the number of cores) and longer on fewer cores.

The strong latch llsc__dlxz_4 has the same damage (tests/cases/dmg_dlxz_4_liberty_delay_halved.patch, its
committed tt Liberty), run the same way on build/char/llsc__dlxz_4/tt.json and build/pex/llsc__dlxz_4.spice
(make central characterises and re-simulates it, which fills the store of runs for its copy). Run time of the
strong latch's re-simulation case: 215 s with 8 ngspice jobs on a shared 8-core machine after its tt
re-simulation had run (most of its decks were not found in the store: not looked into).
"""
import json
import os

import pytest

from conftest import PY, ROOT, apply_patch, make_copy, record_damage, run
from damage_helpers import LATCH, gate_verdict, make_dmg_patches, require_build

STRONG = "llsc__dlxz_4"
PATCHES = {LATCH: "dmg_liberty_delay_halved.patch", STRONG: "dmg_dlxz_4_liberty_delay_halved.patch"}
CELLS = list(PATCHES)
CORNER = "tt"


def names(cell):
    """(patch, fault text, JSON, pex, Liberty) of one cell's copy."""
    patch = PATCHES[cell]
    return (patch, f"{patch.removesuffix('.patch')}: D->Z cell_rise/2", f"char/{cell}/{CORNER}.json",
            f"pex/{cell}.spice", f"cells/{cell}/{cell}__{CORNER}.lib")

NAMED_POINT = "Z from D, combinational, point (0, 0)"      # resim's label of the halved entry
RESIM_TIMEOUT_S = 7200                                      # safety net; a time-out is a failure
CACHE_ENV = {"LLSC_INDEP_CACHE": str(ROOT / "build" / "indep" / "cache")}   # runs by deck hash (see above)


def halved_entry(repo, lib):
    """(committed value, halved value) of the entry the patch halves, read from the copy before patching."""
    return make_dmg_patches().lib_halved_entry((repo / lib).read_text())


def lines_of(out):
    return [l for l in out.splitlines() if l.startswith(("PASS", "FAIL"))]


@pytest.mark.parametrize("cell", CELLS)
def test_liberty_delay_halved_fails_liberty_gate(tmp_path, cell):
    patch, fault, json_rel, pex, lib = names(cell)
    require_build([json_rel])
    repo = make_copy(tmp_path / "repo", with_build=(json_rel,))
    rc, out = run([PY, "-m", "char.liberty", "--cell", cell, "--corners", CORNER,
                   "--out-dir", f"build/char/{cell}"], cwd=repo, timeout=600)
    assert rc == 0 and (repo / "build" / "char" / cell / f"{cell}__{CORNER}.lib").is_file(), out
    gate = [PY, "-m", "views.liberty_gate", cell, "--corners", CORNER]
    rc, out = run(gate, cwd=repo, timeout=600)
    assert rc == 0 and [l[:4] for l in lines_of(out)] == ["PASS"], \
        f"the committed {lib} does not pass the regeneration gate before the patch, so the damage test " \
        f"would prove nothing:\n{out[-3000:]}"
    old, new = halved_entry(repo, lib)
    apply_patch(repo, patch)
    rc, out = run(gate, cwd=repo, timeout=600)
    hit = [l.strip() for l in out.splitlines()          # the gate's failure lines (not its "worst" summary)
           if "related_pin=D timing_type=combinational" in l and "cell_rise(" in l and "values[0][0]" in l
           and "off by" in l]
    caught = rc != 0 and [l[:4] for l in lines_of(out)] == ["FAIL"] and len(hit) == 1 and f"{new:g}" in hit[0]
    record_damage(fault, "views.liberty_gate", caught,
                  f"{old:g} -> {new:g} ns; " + (hit[0][-150:] + " | " if hit else "") + gate_verdict(out))
    assert caught, out


@pytest.mark.parametrize("cell", CELLS)
def test_liberty_delay_halved_fails_resim(tmp_path, cell):
    patch, fault, json_rel, pex, lib = names(cell)
    require_build([pex])
    repo = make_copy(tmp_path / "repo", with_build=(pex,))
    old, new = halved_entry(repo, lib)
    apply_patch(repo, patch)
    jobs = os.environ.get("LLSC_CHAR_JOBS") or str(os.cpu_count() or 2)
    rc, out = run([PY, "-m", "char.indep.resim", "--cell", cell, "--corner", CORNER, "--jobs", jobs],
                  cwd=repo, timeout=RESIM_TIMEOUT_S, env=CACHE_ENV)
    res = repo / "build" / "indep" / "resim" / cell / CORNER / "results.json"
    assert res.is_file(), f"the re-simulation gate wrote no {res}:\n{out[-3000:]}"
    checks = [c for c in json.loads(res.read_text())["checks"]
              if c["etype"] == "cell_rise" and c["where"].startswith(NAMED_POINT)]
    assert len(checks) == 1, f"results.json holds {len(checks)} checks at {NAMED_POINT!r}"
    c = checks[0]
    rel, ab = c["band"]
    mine = c["mine"]
    rejected = mine is not None and abs(c["lib"] - new) < 1e-9 and not c["ok"]
    baseline_ok = mine is not None and abs(old - mine) <= max(rel * abs(mine), ab)
    caught = rc not in (0, 124) and [l[:4] for l in lines_of(out)] == ["FAIL"] and rejected
    record_damage(fault, "char.indep.resim", caught,
                  f"{old:g} -> {new:g} ns; simulated {mine if mine is None else round(mine, 5)} ns, band rel {rel} abs {ab}; "
                  f"the committed {old:g} {'inside' if baseline_ok else 'OUTSIDE'} the band | "
                  + gate_verdict(out))
    assert caught, out[-3000:]
    assert baseline_ok, (f"the committed value {old:g} ns is itself outside the re-simulation band around the "
                         f"simulated {mine} ns: the product fails there, so the damage proves nothing")
