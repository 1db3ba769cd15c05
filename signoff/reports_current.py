"""Gate: every committed report describes the product as it lands.

Each report in reports/ ends with its Inputs section (signoff/provenance.py): every netlist, file and spec value
its writer read, with the sha256 of each when the report was made. The gate recomputes each of them from the
tree as it is now (the committed files, the spec, and the build's extracted netlists, merged Liberty and routed
block: run it after `make all`'s steps that make them) and fails on the first report whose input differs.

FAIL, also, when the spec is missing or does not read (it is read first, as every gate reads it), when the
reports folder holds no report, when a report has no Inputs section or more than one, a
line of it does not parse, it has no rows, or an input it names cannot be read (missing file, spec that does
not parse). Every report is checked and every difference named before the one verdict line.

Usage: python -m signoff.reports_current [--root DIR]
"""
from __future__ import annotations

import argparse
from pathlib import Path

from signoff import provenance
from signoff.common import ROOT, GateError, main_exit, read_spec, verdict

GATE = "reports_current"


def check(root: Path) -> str:
    # the spec first, through the gates' checked reader (missing, not YAML, not a mapping, a top-level key gone)
    read_spec(Path(root) / "spec" / "library.yaml", ("library", "cells", "devices", "corners", "characterisation"))
    reports = sorted((Path(root) / "reports").glob("*.md"))
    if not reports:
        raise GateError(f"no report in {Path(root) / 'reports'}")
    faults, n_inputs, specs = [], 0, {}
    for rep in reports:
        name = rep.relative_to(root)
        try:
            rows = provenance.parse(rep.read_text())
        except provenance.ProvenanceError as e:
            faults.append(f"{name}: {e}")
            continue
        for kind, inp, sha, used in rows:
            n_inputs += 1
            try:
                now = provenance.current_sha256(kind, inp, root, specs)
            except provenance.ProvenanceError as e:
                faults.append(f"{name}: {kind} {inp} cannot be read: {e}")
                continue
            if now != sha:
                faults.append(f"{name}: {kind} {inp} is not what the report was made from "
                              f"(report {sha[:16]}, now {now[:16]}; rows: {used}): make the report again")
    for f in faults:
        print(f"  {f}")
    if faults:
        raise GateError(f"{len(faults)} faults in {len(reports)} reports (listed above)")
    return f"{len(reports)} reports, {n_inputs} inputs, each as its report names it"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--root", type=Path, default=ROOT, help="repository (default: this one)")
    a = ap.parse_args(argv)
    return verdict(GATE, "(reports/*.md against their inputs)", lambda: check(a.root))


if __name__ == "__main__":
    main_exit(main())
