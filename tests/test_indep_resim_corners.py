"""Every Liberty corner the library ships is re-simulated by the independent bench (issue 21: the ffhot files
were characterised and shipped, and nothing re-simulated them).

- `make all` runs `char.indep.resim --corner all` for every logic cell ($(LOGIC) of the Makefile), and `all` is
  the spec's corners.liberty_corners: a spec listing no corner fails the gate, never runs nothing.
- Damaged copies (the issue's case tests/fixtures/c-ffhot-supply/bench.patch: the ffhot benches at 1.80 V
  instead of 1.95 V; tests/cases/char_bench_ffhot_temp_27.patch: at 27 C instead of 125 C): in a copy holding
  the NAND2's extracted netlist, the NAND2's ffhot characterisation and Liberty are made again with the damaged
  bench, as a developer would after such a change, and `char.indep.resim --cell llsc__nand2_1 --corner all`
  runs. Each must fail on ffhot alone (tt and ss pass in the same run), its first value outside the band one of
  the named arc (Y from A, cell_rise). Each damaged copy's verdict goes to the damage list.
Run time: about 60 s on 2 cores (two ffhot characterisations of the NAND2 and two re-simulations at three
corners)."""
import os
import re
import subprocess

import pytest
import yaml

from conftest import PY, ROOT, apply_patch, make_copy, record_damage, run

CELL = "llsc__nand2_1"
JOBS = str(max(1, min(2, os.cpu_count() or 1)))
FIXTURE_PATCH = ROOT / "tests" / "fixtures" / "c-ffhot-supply" / "bench.patch"
SPEC = yaml.safe_load((ROOT / "spec" / "library.yaml").read_text())


def make_var(name):
    mk = (ROOT / "Makefile").read_text()
    m = re.search(rf"^{name}\s*:=\s*(.+)$", mk, flags=re.M)
    assert m, f"Makefile variable {name} not found"
    return m.group(1).split()


def expand(words):
    """Makefile words with $(VAR) replaced by that variable's words."""
    out = []
    for w in words:
        m = re.fullmatch(r"\$\((\w+)\)", w)
        out += expand(make_var(m.group(1))) if m else [w]
    return out


def test_makefile_resimulates_every_logic_cell_at_every_liberty_corner():
    mk = (ROOT / "Makefile").read_text()
    steps = re.findall(r"\$\(call each,(resim-[\w-]+),([^,]+),\$\(PY\) -m char\.indep\.resim (.*)\)$", mk, flags=re.M)
    assert steps, "no re-simulation step in the Makefile"
    covered = []
    for name, cells, args in steps:
        assert "--corner all" in args, f"step {name} runs {args!r}, not every Liberty corner"
        covered += expand(cells.split())
    assert sorted(covered) == sorted(expand(make_var("LOGIC"))), (covered, make_var("LOGIC"))


def test_all_is_the_specs_liberty_corners():
    from char.indep import resim
    assert resim.liberty_corners() == SPEC["corners"]["liberty_corners"] == ["tt", "ss", "ffhot"]


@pytest.mark.parametrize("value", ["[]", "null", "[tt, '']"])
def test_no_corner_list_fails(tmp_path, value):
    repo = make_copy(tmp_path / "repo")
    y = repo / "spec" / "library.yaml"
    y.write_text(re.sub(r"^  liberty_corners: .*$", f"  liberty_corners: {value}", y.read_text(), flags=re.M))
    rc, out = run([PY, "-m", "char.indep.resim", "--cell", CELL, "--corner", "all", "--jobs", "1"], cwd=repo,
                  timeout=300)
    lines = out.strip().splitlines()
    assert rc != 0 and lines and lines[-1].startswith(f"FAIL resim {CELL} all: spec corners.liberty_corners"), out
    assert "PASS" not in out, out


def damaged_ffhot_run(tmp_path, patch):
    """A copy with the NAND2's extracted netlist, patched; the ffhot characterisation and Liberty made with the
    patched bench; then the gate at every corner. Returns the gate's output and exit code."""
    pex = ROOT / "build" / "pex" / f"{CELL}.spice"
    assert pex.is_file(), f"missing input {pex} (run make all)"
    repo = make_copy(tmp_path / "repo", with_build=(f"pex/{CELL}.spice",))
    if patch == "c-ffhot-supply":
        r = subprocess.run(["patch", "-p1", "--forward", "--batch", "-i", str(FIXTURE_PATCH)], cwd=repo,
                           capture_output=True, text=True)
        assert r.returncode == 0, r.stdout + r.stderr
    else:
        apply_patch(repo, f"{patch}.patch")
    rc, out = run([PY, "-m", "char.characterise", "--cell", CELL, "--pex", "--corners", "ffhot", "--jobs", JOBS,
                   "--quiet"], cwd=repo, timeout=1200)
    assert rc == 0, out
    rc, out = run([PY, "-m", "char.liberty", "--cell", CELL, "--corners", "ffhot", "--out-dir", f"cells/{CELL}"],
                  cwd=repo, timeout=300)
    assert rc == 0, out
    lib = (repo / "cells" / CELL / f"{CELL}__ffhot.lib").read_text()
    assert lib != (ROOT / "cells" / CELL / f"{CELL}__ffhot.lib").read_text(), "the damaged bench changed nothing"
    return run([PY, "-m", "char.indep.resim", "--cell", CELL, "--corner", "all", "--jobs", JOBS, "--quiet"],
               cwd=repo, timeout=1800)


@pytest.mark.parametrize("patch", ["c-ffhot-supply", "char_bench_ffhot_temp_27"])
def test_one_corner_characterised_wrongly_fails_that_corner_alone(tmp_path, patch):
    rc, out = damaged_ffhot_run(tmp_path, patch)
    lines = out.strip().splitlines()
    caught = (rc != 0 and any(ln.startswith(f"PASS resim {CELL} tt:") for ln in lines)
              and any(ln.startswith(f"PASS resim {CELL} ss:") for ln in lines)
              and any(ln.startswith(f"FAIL resim {CELL} ffhot:") and "outside their band" in ln
                      and "first: cell_rise Y from A" in ln for ln in lines)
              and lines[-1].startswith(f"FAIL resim {CELL} all: 1 of 3 Liberty corners failed: ffhot"))
    what = "ffhot benches at 1.80 V" if patch == "c-ffhot-supply" else "ffhot benches at 27 C"
    record_damage(f"{patch}: {what}", "char.indep.resim", caught, lines[-1][:200] if lines else "no output")
    assert caught, out
