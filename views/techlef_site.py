"""The SITE block of the project's placement site, and a technology LEF with it added.

site_block(spec) is the LEF SITE of spec template.site (name, SYMMETRY, CLASS, SIZE).
well_layers() are the nwell and pwell MASTERSLICE layers that the cell LEFs' VPB and VNB ports use (the
sky130A cell technology LEFs define them the same way); a technology LEF that lacks them gets them inserted
before its first LAYER.

Usage: python -m views.techlef_site --site-only              prints the SITE block
       python -m views.techlef_site IN.tlef OUT.tlef          writes IN with the SITE (and well layers) added
A technology LEF that already defines a SITE of that name, or has no LAYER at all, is an error.
"""
from __future__ import annotations

import argparse
import re
from pathlib import Path

from views.common import ROOT, ViewError, exit_with, load_spec, run_verdict


def _um(v) -> str:
    return f"{float(v):.3f}"


def site_block(spec: dict) -> str:
    s = spec["template"]["site"]
    for k in ("name", "width", "height", "symmetry", "class"):
        if k not in s:
            raise ViewError(f"spec template.site lacks '{k}'")
    if abs(float(s["height"]) - float(spec["template"]["height"])) > 1e-9:
        raise ViewError("spec template.site.height differs from template.height")
    return (f"SITE {s['name']}\n"
            f"  SYMMETRY {s['symmetry']} ;\n"
            f"  CLASS {s['class']} ;\n"
            f"  SIZE {_um(s['width'])} BY {_um(s['height'])} ;\n"
            f"END {s['name']}\n")


def well_layers() -> str:
    return ("LAYER nwell\n  TYPE MASTERSLICE ;\n  PROPERTY LEF58_TYPE \"TYPE NWELL ;\" ;\nEND nwell\n\n"
            "LAYER pwell\n  TYPE MASTERSLICE ;\n  PROPERTY LEF58_TYPE \"TYPE PWELL ;\" ;\nEND pwell\n")


def add_site(tlef_text: str, spec: dict) -> str:
    """Technology LEF text with the project's SITE (and the nwell/pwell layers if missing) inserted
    before the first LAYER statement."""
    name = spec["template"]["site"]["name"]
    if re.search(rf"^\s*SITE\s+{re.escape(name)}\s*$", tlef_text, re.M):
        raise ViewError(f"the technology LEF already defines SITE {name}")
    m = re.search(r"^LAYER\s+\S+\s*$", tlef_text, re.M)
    if not m:
        raise ViewError("the technology LEF has no LAYER statement")
    ins = site_block(spec) + "\n"
    has_nwell = re.search(r"^LAYER\s+nwell\s*$", tlef_text, re.M)
    has_pwell = re.search(r"^LAYER\s+pwell\s*$", tlef_text, re.M)
    if bool(has_nwell) != bool(has_pwell):
        raise ViewError("the technology LEF defines only one of nwell and pwell")
    if not has_nwell:
        if "LEF58_TYPE" not in tlef_text:
            raise ViewError("the technology LEF does not define the LEF58_TYPE layer property")
        ins += well_layers() + "\n"
    return tlef_text[:m.start()] + ins + tlef_text[m.start():]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("files", nargs="*")
    ap.add_argument("--site-only", action="store_true")
    ap.add_argument("--spec")
    a = ap.parse_args(argv)
    if a.site_only:
        try:
            print(site_block(load_spec(ROOT, a.spec)), end="")
            return 0
        except ViewError as e:
            print(f"FAIL techlef-site: {e}")
            return 1
    if len(a.files) != 2:
        print("FAIL techlef-site: give IN.tlef OUT.tlef (or --site-only)")
        return 2

    def job():
        src, dst = Path(a.files[0]), Path(a.files[1])
        if not src.is_file():
            raise ViewError(f"technology LEF missing: {src}")
        out = add_site(src.read_text(), load_spec(ROOT, a.spec))
        dst.parent.mkdir(parents=True, exist_ok=True)
        dst.write_text(out)
        return f"wrote {dst}"
    return run_verdict("techlef-site", a.files[1], job)


if __name__ == "__main__":
    exit_with(main())
