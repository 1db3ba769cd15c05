"""Writes tests/cases/char_dlxz_1_tt_unique.json, the input of tests/test_char_liberty.py: the structure of the
measurement JSON that char.characterise wrote (build/char/llsc__dlxz_1/tt.json) with every measured number
replaced by a position-unique made-up value, so that a transposed or misplaced table entry is caught.

    .venv/bin/python tests/cases/make_unique_json.py [--source build/char/llsc__dlxz_1/tt.json]

Indices, grid and descriptions are kept; the measured numbers (timing, energy, constraint and input-power
tables, pin capacitances, state leakages) become 0.01, 0.011, 0.012, ... with a small position-dependent part.
"""
from __future__ import annotations

import argparse
import json
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
OUT = ROOT / "tests" / "cases" / "char_dlxz_1_tt_unique.json"
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_energy", "fall_energy",
          "rise_constraint", "fall_constraint", "rise_power", "fall_power")
NOTE = ("Test input written by the project for tests/test_char_liberty.py (by tests/cases/make_unique_json.py): "
        "the structure of a measurement JSON of char.characterise, with every measured number replaced by a "
        "position-unique made-up value (not a measurement), so that a transposed or misplaced table entry is "
        "caught.")


class Seq:
    def __init__(self):
        self.k = 0

    def next(self) -> float:
        v = float(f"{0.01 + 0.001 * self.k + 1e-7 * self.k * self.k:.7g}")
        self.k += 1
        return v


def fill(x, seq: Seq):
    if isinstance(x, list):
        return [fill(v, seq) for v in x]
    return seq.next()


def make(src: dict) -> dict:
    d = json.loads(json.dumps(src))
    seq = Seq()
    for name in sorted(d["results"]):
        r = d["results"][name]
        for q in TABLES:
            if q in r and r[q] is not None:
                r[q] = fill(r[q], seq)
        if r.get("kind") == "input_power":
            for p in sorted(r["pins"]):
                for q in ("rise_power", "fall_power"):
                    r["pins"][p][q] = fill(r["pins"][p][q], seq)
        if name == "pin_capacitance":
            for p in sorted(r["pins"]):
                for q in ("capacitance", "rise_capacitance", "fall_capacitance"):
                    if q in r["pins"][p]:
                        r["pins"][p][q] = seq.next()
        if name == "leakage":
            for s in r["states"]:
                s["power_nw"] = seq.next()
    d["note"] = NOTE
    d["jobs"] = {k: {"seconds": 0.0} for k in d.get("jobs", {})}
    d["date"] = "2000-01-01"
    return d


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--source", type=Path, default=ROOT / "build" / "char" / "llsc__dlxz_1" / "tt.json")
    a = ap.parse_args(argv)
    OUT.write_text(json.dumps(make(json.loads(a.source.read_text())), indent=1, sort_keys=True) + "\n")
    print(f"wrote {OUT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
