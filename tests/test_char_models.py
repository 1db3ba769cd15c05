"""The model subset (char/models.py): the gate holds it identical to the kit library, and fails on a wrong
subset, a missing input or a device the subset does not hold."""
import os
import shutil

import pytest

from char import models, netlist
from char.run import CharError, run_deck
from conftest import PY, ROOT, apply_patch, make_copy, record_damage, run

PEX = ROOT / "build" / "pex" / "llsc__dlxz_1.spice"


def test_subset_holds_only_the_spec_devices():
    sp = netlist.spec()
    lib = models.subset_lib(sp)
    fets = (lib.parent / "fets.spice").read_text()
    names = {l.split()[1] for l in fets.splitlines() if l.lower().startswith(".subckt")}
    assert names == {sp["devices"]["nfet"], sp["devices"]["pfet"]}
    text = lib.read_text()
    procs = {c["process"] for c in sp["corners"].values() if isinstance(c, dict)}
    for p in procs:
        assert f".lib {p}\n" in text and f".endl {p}\n" in text
        sec = text.split(f".lib {p}\n")[1].split(f".endl {p}")[0]
        assert f"parameters_fet_{p}.spice" in sec and sec.count("parameters_fet_") == 1


def test_subckt_blocks_missing_or_twice():
    text = ".subckt a d g s b\nm1 d g s b n\n.ends\n.subckt b d g s b\n.ends\n"
    assert models.subckt_blocks(text, ["a"]).startswith(".subckt a")
    with pytest.raises(CharError, match="found"):
        models.subckt_blocks(text, ["a", "c"])
    with pytest.raises(CharError, match="found"):
        models.subckt_blocks(text + text, ["a"])


def test_kit_section_missing():
    with pytest.raises(CharError, match="no section"):
        models.kit_section(".lib tt\n.endl tt\n", "ss")


def test_subset_needs_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(CharError, match="PDK_ROOT"):
        models.kit_lib(netlist.spec())


def test_wrong_kit_name():
    sp = netlist.spec()
    sp["library"]["process"] = "nokit"
    with pytest.raises(CharError, match="not found"):
        models.kit_lib(sp)


def test_device_outside_the_subset_fails(tmp_path):
    """A netlist with a kit device the subset does not hold fails in ngspice (never a silent zero)."""
    sp = netlist.spec()
    deck = "\n".join(["* lvt", f'.lib "{models.subset_lib(sp)}" tt', "vd d 0 1.8",
                      "x1 d d 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15", ".control", "op",
                      'echo "@@ i $&i(vd)"', ".endc", ".end", ""])
    with pytest.raises(CharError):
        run_deck(tmp_path / "lvt", deck)


def test_gate_passes_on_the_product():
    assert PEX.is_file(), "build/pex/llsc__dlxz_1.spice missing: run make all first"
    rc, out = run([PY, "-m", "char.models", "--check"], cwd=ROOT, timeout=600)
    assert rc == 0 and out.strip().splitlines()[-1].startswith("PASS models:"), out[-2000:]


def test_gate_fails_without_the_latch_netlist(tmp_path):
    rc, out = run([PY, "-m", "char.models", "--check", "--latch", str(tmp_path / "none.spice")], cwd=ROOT)
    assert rc != 0 and out.strip().splitlines()[-1].startswith("FAIL models: netlist not found"), out[-1500:]


def test_gate_fails_without_pdk_root():
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    rc, out = run(f"env -u PDK_ROOT {PY} -m char.models --check", cwd=ROOT, env=env)
    assert rc != 0 and "FAIL models: PDK_ROOT is not set" in out, out[-1500:]


def test_gate_catches_a_wrong_corner_parameter_file(tmp_path):
    """Deliberate bug: the ss section of the subset reads the tt parameter file. The gate must fail at ss and
    name it, while tt and ff agree."""
    copy = make_copy(tmp_path / "repo", with_build=["pex/llsc__dlxz_1.spice"])
    apply_patch(copy, "models_ss_reads_tt.patch")
    rc, out = run([PY, "-m", "char.models", "--check"], cwd=copy, timeout=600)
    last = out.strip().splitlines()[-1]
    ok = rc != 0 and last.startswith("FAIL models: the subset differs") and "'ss: " in last \
        and "'tt: " not in last and "'ff: " not in last
    record_damage("models_ss_reads_tt", "char.models --check", ok, last)
    assert ok, out[-2000:]
    shutil.rmtree(copy, ignore_errors=True)
