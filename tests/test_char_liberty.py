"""Liberty writer (char.liberty): round trip of every measured number, reproducibility, OpenSTA reads the
file, and failures on missing or garbled inputs. Run time: about 20 s.

The round trip reads the written file back with the small Liberty reader below (independent of the writer)
and finds each JSON number in its place. tests/cases/char_dlxz_1_tt_unique.json holds the structure of a
measurement JSON with position-unique made-up numbers, so a transposed table or a swapped rise/fall is caught;
the real JSON of build/char (made by `python -m char.characterise`) is checked the same way, and its absence
is a failure."""
import json
import re
import shutil
import subprocess

import pytest

from conftest import CASES, PY, ROOT, make_copy, run

CELL = "llsc__dlxz_1"
UNIQUE = CASES / "char_dlxz_1_tt_unique.json"


# ---------------------------------------------------------------- a small Liberty reader
def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S).replace("\\\n", " ")
    return re.findall(r'"[^"]*"|[{}();:,]|[^\s{}();:,"]+', text)


def parse(text):
    """Returns a tree: group = {"name": str, "args": [..], "attrs": {k: v}, "groups": [group]}."""
    toks = tokens(text)
    pos = 0

    def group(name, args):
        nonlocal pos
        g = {"name": name, "args": args, "attrs": {}, "groups": []}
        while toks[pos] != "}":
            key = toks[pos]
            pos += 1
            if toks[pos] == ":":
                val = toks[pos + 1].strip('"')
                pos += 2
                assert toks[pos] == ";", f"no ; after {key}"
                pos += 1
                g["attrs"][key] = val
            elif toks[pos] == "(":
                pos += 1
                a = []
                while toks[pos] != ")":
                    if toks[pos] != ",":
                        a.append(toks[pos].strip('"'))
                    pos += 1
                pos += 1
                if toks[pos] == "{":
                    pos += 1
                    g["groups"].append(group(key, a))
                    pos += 1
                else:
                    assert toks[pos] == ";", f"no ; after {key}(...)"
                    pos += 1
                    g["attrs"].setdefault(key, []).append(a)
            else:
                raise AssertionError(f"unexpected token {toks[pos]} after {key}")
        return g

    assert toks[0] == "library"
    pos = 0
    name = toks[pos]
    pos += 2
    args = []
    while toks[pos] != ")":
        args.append(toks[pos].strip('"'))
        pos += 1
    pos += 2
    return group(name, args)


def nums(s):
    return [float(x) for x in s.split(",")]


def table(g):
    vals = [nums(v) for v in g["attrs"]["values"][0]]
    return vals if "index_2" in g["attrs"] else vals[0]


def sub(g, name, **attrs):
    out = [x for x in g["groups"] if x["name"] == name and all(x["attrs"].get(k) == v for k, v in attrs.items())]
    return out


def close(a, b):
    if isinstance(a, list):
        return len(a) == len(b) and all(close(x, y) for x, y in zip(a, b))
    return abs(a - b) <= 1e-5 * max(abs(a), abs(b)) + 1e-12


# ---------------------------------------------------------------- the checks
def write_lib(tmp_path, jpath, corner="tt", area=10.0):
    jd = tmp_path / "json"
    jd.mkdir(parents=True, exist_ok=True)
    shutil.copy(jpath, jd / f"{corner}.json")
    od = tmp_path / "out"
    rc, out = run([PY, "-m", "char.liberty", "--cell", CELL, "--corners", corner, "--json-dir", str(jd),
                   "--out-dir", str(od), "--area", str(area)], timeout=300)
    return rc, out, od / f"{CELL}__{corner}.lib"


def check_round_trip(data, lib):
    cell = sub(lib, "cell")[0]
    res = data["results"]
    # leakage
    leak = {g["attrs"]["when"]: float(g["attrs"]["value"]) for g in sub(cell, "leakage_power")}
    states = res["leakage"]["states"]
    assert set(leak) == {s["when"] for s in states}
    for s in states:
        assert close(leak[s["when"]], s["power_nw"])
    assert close(float(cell["attrs"]["cell_leakage_power"]), sum(s["power_nw"] for s in states) / len(states))
    pins = {p["args"][0]: p for p in sub(cell, "pin")}
    # pin capacitance
    for p, c in res["pin_capacitance"]["pins"].items():
        for k in ("capacitance", "rise_capacitance", "fall_capacitance"):
            assert close(float(pins[p]["attrs"][k]), c[k]), (p, k)
    # timing arcs, with their internal power
    n = 0
    for name, r in res.items():
        if r["kind"] == "timing":
            t = sub(pins[r["pin"]], "timing", related_pin=r["related_pin"], timing_type=r["timing_type"])
            assert len(t) == 1, name
            assert t[0]["attrs"]["timing_sense"] == r["timing_sense"]
            for q in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                assert close(table(sub(t[0], q)[0]), r[q]), (name, q)
                n += 1
            if "rise_energy" in r:
                ip = sub(pins[r["pin"]], "internal_power", related_pin=r["related_pin"])
                assert len(ip) == 1, name
                assert close(table(sub(ip[0], "rise_power")[0]), r["rise_energy"]), name
                assert close(table(sub(ip[0], "fall_power")[0]), r["fall_energy"]), name
        elif r["kind"] == "constraint":
            t = sub(pins[r["pin"]], "timing", related_pin=r["related_pin"], timing_type=r["timing_type"])
            assert len(t) == 1, name
            q = f"{r['edge']}_constraint"
            assert close(table(sub(t[0], q)[0]), r[q]), name
            n += 1
    assert n == 4 * 4 + 4
    for p, ip in res["input_power"]["pins"].items():
        g = sub(pins[p], "internal_power")
        assert len(g) == 1
        assert g[0]["attrs"].get("when") == (ip["when"] or None)
        assert close(table(sub(g[0], "rise_power")[0]), ip["rise_power"])
        assert close(table(sub(g[0], "fall_power")[0]), ip["fall_power"])
    z = pins["Z"]["attrs"]
    assert z["function"] == "IQ" and z["three_state"] == "!TE"
    assert close(float(z["max_capacitance"]), expected_max_cap(data, "Z")), z["max_capacitance"]
    latch = sub(cell, "latch")[0]
    assert latch["args"] == ["IQ", "IQN"] and latch["attrs"]["enable"] == "GATE" and latch["attrs"]["data_in"] == "D"


def expected_max_cap(data, pin):
    """The least, over the pin's transition tables with a load axis and their rows, of the load where the row
    reaches the spec's max_transition (first crossing, linear between grid loads; the largest load if never)."""
    import yaml
    limit = yaml.safe_load((ROOT / "spec" / "library.yaml").read_text())["block"]["max_transition_ns"]
    least = None
    for r in data["results"].values():
        if r["kind"] != "timing" or r["pin"] != pin or r["index_2"] is None:
            continue
        loads = r["index_2"]
        for q in ("rise_transition", "fall_transition"):
            for row in r[q]:
                assert row[0] <= limit
                c = loads[-1]
                for (l0, t0), (l1, t1) in zip(zip(loads, row), zip(loads[1:], row[1:])):
                    if t1 > limit:
                        c = l0 + (limit - t0) / (t1 - t0) * (l1 - l0)
                        break
                least = c if least is None else min(least, c)
    return least


def test_max_capacitance_derived(tmp_path):
    """One row of the D->Z rise transitions reaches the limit between its second and third load (linear: at
    0.0075 pF on the grid 0.002, 0.005, 0.01, 0.02, 0.04 pF); every other row lies below the limit up to the
    largest load: the file says that load."""
    d = json.loads(UNIQUE.read_text())
    loads = d["results"]["delay_D_Z"]["index_2"]
    row = [0.5, 1.0, 2.0] + [4.0 + k for k in range(len(loads) - 3)]
    d["results"]["delay_D_Z"]["rise_transition"][1] = row
    want = loads[1] + (1.5 - 1.0) / (2.0 - 1.0) * (loads[2] - loads[1])
    j = tmp_path / "m.json"
    j.write_text(json.dumps(d))
    rc, out, p = write_lib(tmp_path, j)
    assert rc == 0, out
    z = {g["args"][0]: g for g in sub(sub(parse(p.read_text()), "cell")[0], "pin")}["Z"]
    assert close(float(z["attrs"]["max_capacitance"]), want)


def test_fails_when_smallest_load_exceeds_max_transition(tmp_path):
    d = json.loads(UNIQUE.read_text())
    n = len(d["results"]["edge_GATE_Z"]["index_2"])
    d["results"]["edge_GATE_Z"]["fall_transition"][2] = [1.6 + k for k in range(n)]
    j = tmp_path / "m.json"
    j.write_text(json.dumps(d))
    rc, out, _ = write_lib(tmp_path, j)
    assert rc != 0 and "smallest load" in out, out


def test_round_trip_unique_values(tmp_path):
    rc, out, p = write_lib(tmp_path, UNIQUE)
    assert rc == 0 and out.strip().splitlines()[-1].startswith("PASS"), out
    check_round_trip(json.loads(UNIQUE.read_text()), parse(p.read_text()))


def test_round_trip_detects_a_transposed_table(tmp_path):
    data = json.loads(UNIQUE.read_text())
    rc, out, p = write_lib(tmp_path, UNIQUE)
    assert rc == 0, out
    lib = parse(p.read_text())
    r = data["results"]["delay_D_Z"]
    r["cell_rise"] = [list(c) for c in zip(*r["cell_rise"])]
    with pytest.raises(AssertionError):
        check_round_trip(data, lib)


def test_round_trip_detects_swapped_rise_fall(tmp_path):
    data = json.loads(UNIQUE.read_text())
    rc, out, p = write_lib(tmp_path, UNIQUE)
    assert rc == 0, out
    lib = parse(p.read_text())
    r = data["results"]["setup_rise_D_GATE"]
    data["results"]["setup_rise_D_GATE"], data["results"]["setup_fall_D_GATE"] = (
        {**data["results"]["setup_fall_D_GATE"], "edge": "rise", "rise_constraint":
            data["results"]["setup_fall_D_GATE"]["fall_constraint"]},
        {**r, "edge": "fall", "fall_constraint": r["rise_constraint"]})
    with pytest.raises(AssertionError):
        check_round_trip(data, lib)


@pytest.mark.parametrize("corner", ["tt", "ss", "ffhot"])
def test_round_trip_measured(tmp_path, corner):
    j = ROOT / "build" / "char" / CELL / f"{corner}.json"
    assert j.is_file(), f"{j} missing: run python -m char.characterise --cell {CELL} first"
    rc, out, p = write_lib(tmp_path, j, corner)
    assert rc == 0, out
    check_round_trip(json.loads(j.read_text()), parse(p.read_text()))


def test_reproducible(tmp_path):
    rc1, _, p1 = write_lib(tmp_path / "a", UNIQUE)
    rc2, _, p2 = write_lib(tmp_path / "b", UNIQUE)
    assert rc1 == rc2 == 0 and p1.read_bytes() == p2.read_bytes()


def test_opensta_reads_it(tmp_path):
    assert shutil.which("sta"), "OpenSTA (sta) not on PATH"
    rc, out, p = write_lib(tmp_path, UNIQUE)
    assert rc == 0, out
    tcl = tmp_path / "r.tcl"
    tcl.write_text(f"read_liberty {p}\nreport_lib_cell {CELL}__tt/{CELL}\nexit\n")
    r = subprocess.run(["sta", "-no_init", "-exit", str(tcl)], capture_output=True, text=True, timeout=120)
    text = r.stdout + r.stderr
    assert r.returncode == 0, text
    assert "Warning" not in text and "Error" not in text, text
    assert "tristate disable" in text and "tristate enable" in text and "setup" in text and "hold" in text, text


def test_fails_on_missing_json(tmp_path):
    rc, out = run([PY, "-m", "char.liberty", "--cell", CELL, "--corners", "tt", "--json-dir", str(tmp_path),
                   "--out-dir", str(tmp_path), "--area", "10"], timeout=120)
    assert rc != 0 and out.strip().splitlines()[-1].startswith("FAIL") and f"missing {tmp_path / 'tt.json'}" in out, out


def test_fails_on_garbled_json(tmp_path):
    bad = tmp_path / "bad.json"
    bad.write_text(UNIQUE.read_text()[:-200])
    rc, out, _ = write_lib(tmp_path, bad)
    assert rc != 0 and "not JSON" in out, out


def test_fails_on_missing_result(tmp_path):
    d = json.loads(UNIQUE.read_text())
    del d["results"]["hold_fall_D_GATE"]
    bad = tmp_path / "m.json"
    bad.write_text(json.dumps(d))
    rc, out, _ = write_lib(tmp_path, bad)
    assert rc != 0 and "hold_fall_D_GATE" in out, out


def test_fails_on_other_grid(tmp_path):
    d = json.loads(UNIQUE.read_text())
    d["characterisation"]["loads_pf"] = [0.001, 0.01, 0.04]
    bad = tmp_path / "g.json"
    bad.write_text(json.dumps(d))
    rc, out, _ = write_lib(tmp_path, bad)
    assert rc != 0 and "grid" in out, out


def test_fails_on_other_corner_values(tmp_path):
    d = json.loads(UNIQUE.read_text())
    d["temp"] = 125
    bad = tmp_path / "c.json"
    bad.write_text(json.dumps(d))
    rc, out, _ = write_lib(tmp_path, bad)
    assert rc != 0 and "differs" in out, out


def test_fails_without_area_source(tmp_path):
    repo = make_copy(tmp_path / "repo")
    (repo / "cells" / CELL / f"{CELL}.lef").unlink(missing_ok=True)
    jd = repo / "build" / "char" / CELL
    jd.mkdir(parents=True)
    shutil.copy(UNIQUE, jd / "tt.json")
    rc, out = run([PY, "-m", "char.liberty", "--cell", CELL, "--corners", "tt", "--out-dir", str(tmp_path)],
                  cwd=repo, timeout=120)
    assert rc != 0 and "LEF" in out, out
