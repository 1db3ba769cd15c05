"""The re-simulation gate's points (char/indep/resim.py table_points, tvalue, axis_at) and the committed
interpolation study reports/midpoints.md (char/indep/midpoints.py).

- The gate's fixed list: the corners of a table (the ends of a one-axis table) and one interior point half-way
  between grid points; the study's list: every half-way point and no grid point. Values at grid points are the
  entries themselves; at a half-way point the mean of the neighbours (bilinear in the cell's centre).
- The study report is current: it names the sha256 of every committed Liberty file of the logic cells at every
  Liberty corner of the spec (tt, ss, ffhot), and those must equal the files' hashes now (a Liberty changed
  after the study fails here); every table of those files has its row; no midpoint lies outside its band
  unless it is a listed miss, and every listed miss is still outside (a miss that now passes leaves the list).
- summarise() takes the worst point of a table as the greatest |interpolated - simulated| over the band's width:
  on unequal inputs in both orders.
Run time: under a second (no simulation).
"""
from __future__ import annotations

import hashlib
import re

import pytest

from char.indep import libread, midpoints, resim
from conftest import ROOT

REPORT = ROOT / "reports" / "midpoints.md"
CORNERS = tuple(midpoints.spice.load_spec()["corners"]["liberty_corners"])
# Midpoints outside their band that stay in as listed misses (NOT_MET.md): "<cell> <corner> <etype> <where>" start.
# At tt the 1-to-Z disable transition (90% to 10% of the output current, last crossings) drops between the
# 0.6 and 0.7 ns slews and rises again: at 0.65 ns the table interpolates 190 ps against 178 ps simulated
# (7%, band 5%; the study's run of 2026-12-19 01:57 to 02:09 UTC). The others: NOT_MET.md, listed misses.
STUDY_MISSES: list[str] = [
    "llsc__dlxz_1 tt three_state_disable fall_transition Z from TE, three_state_disable, point (9.5,)",
    "llsc__dlxz_1 ffhot three_state_disable fall_transition Z from TE, three_state_disable, point (3.5,)",
    "llsc__dlxz_1 ffhot three_state_enable cell_fall Z from TE, three_state_enable, point (3.5, 0)",
    "llsc__dlxz_1 ffhot three_state_enable cell_fall Z from TE, three_state_enable, point (3.5, 0.5)",
    "llsc__dlxz_4 tt three_state_enable cell_fall Z from TE, three_state_enable, point (2.5, 1.5)",
    "llsc__dlxz_4 tt three_state_enable cell_fall Z from TE, three_state_enable, point (3, 1.5)",
    "llsc__dlxz_4 tt three_state_enable cell_fall Z from TE, three_state_enable, point (3.5, 1.5)",
    "llsc__dlxz_4 tt three_state_enable cell_fall Z from TE, three_state_enable, point (4, 1.5)",
    "llsc__dlxz_4 tt three_state_enable fall_transition Z from TE, three_state_enable, point (3.5, 1.5)",
    "llsc__dlxz_4 tt three_state_enable fall_transition Z from TE, three_state_enable, point (4, 1.5)",
    "llsc__dlxz_4 ss three_state_enable cell_fall Z from TE, three_state_enable, point (3.5, 1.5)",
    "llsc__dlxz_4 ffhot three_state_enable cell_fall Z from TE, three_state_enable, point (1.5, 1.5)",
    "llsc__dlxz_4 ffhot three_state_enable cell_fall Z from TE, three_state_enable, point (2, 1.5)",
    "llsc__dlxz_4 ffhot three_state_enable cell_fall Z from TE, three_state_enable, point (2.5, 0.5)",
    "llsc__dlxz_4 ffhot three_state_enable cell_fall Z from TE, three_state_enable, point (2.5, 1.5)",
    "llsc__dlxz_4 ffhot three_state_enable cell_fall Z from TE, three_state_enable, point (3, 1.5)",
    "llsc__dlxz_4 ffhot three_state_enable cell_fall Z from TE, three_state_enable, point (3.5, 0)",
    "llsc__dlxz_4 ffhot three_state_enable cell_fall Z from TE, three_state_enable, point (3.5, 0.5)",
    "llsc__dlxz_4 ffhot three_state_enable cell_fall Z from TE, three_state_enable, point (3.5, 1)",
    "llsc__dlxz_4 ffhot three_state_enable cell_fall Z from TE, three_state_enable, point (3.5, 1.5)",
    "llsc__dlxz_4 ffhot three_state_enable cell_fall Z from TE, three_state_enable, point (3.5, 2.5)",
    "llsc__dlxz_4 ffhot three_state_enable cell_fall Z from TE, three_state_enable, point (4, 0.5)",
    "llsc__dlxz_4 ffhot three_state_enable cell_fall Z from TE, three_state_enable, point (4, 1.5)",
    "llsc__dlxz_4 ffhot three_state_enable cell_fall Z from TE, three_state_enable, point (4, 2.5)",
    "llsc__dlxz_4 ffhot three_state_enable fall_transition Z from TE, three_state_enable, point (3.5, 1.5)",
    "llsc__dlxz_4 ffhot three_state_enable fall_transition Z from TE, three_state_enable, point (4, 1.5)",
]


def tab(n, m=None):
    if m is None:
        return {"order": ["slew"], "slew": [0.1 * (k + 1) for k in range(n)], "values": [[float(k * k)] for k in range(n)]}
    return {"order": ["slew", "load"], "slew": [0.1 * (k + 1) for k in range(n)],
            "load": [0.01 * (k + 1) for k in range(m)],
            "values": [[float(10 * i + j * j) for j in range(m)] for i in range(n)]}


def test_fixed_points_are_corners_and_one_interior_point():
    assert resim.table_points(tab(5, 5), "fixed") == [(0, 0), (0, 4), (4, 0), (4, 4), (2.5, 2.5)]
    assert resim.table_points(tab(3, 5), "fixed") == [(0, 0), (0, 4), (2, 0), (2, 4), (1.5, 2.5)]
    assert resim.table_points(tab(12), "fixed") == [(0,), (11,), (5.5,)]
    assert resim.table_points(tab(3), "fixed") == [(0,), (2,), (1.5,)]


def test_midpoints_are_every_half_way_point_and_no_grid_point():
    pts = resim.table_points(tab(3, 3), "midpoints")
    assert len(pts) == 2 * 3 + 3 * 2 + 2 * 2
    assert all(any(isinstance(x, float) for x in p) for p in pts)
    assert (0.5, 0) in pts and (0, 0.5) in pts and (1.5, 1.5) in pts and (1, 1) not in pts
    assert resim.table_points(tab(4), "midpoints") == [(0.5,), (1.5,), (2.5,)]
    with pytest.raises(resim.ResimError):
        resim.table_points(tab(3), "everywhere")


def test_values_and_axes_between_grid_points():
    t = tab(3, 3)
    assert resim.tvalue(t, (1, 2)) == t["values"][1][2]
    assert resim.tvalue(t, (0.5, 0)) == pytest.approx((t["values"][0][0] + t["values"][1][0]) / 2)
    assert resim.tvalue(t, (0.5, 1.5)) == pytest.approx(
        (t["values"][0][1] + t["values"][0][2] + t["values"][1][1] + t["values"][1][2]) / 4)
    assert resim.axis_at(t, (0.5, 2), "slew") == pytest.approx(0.15)
    assert resim.axis_at(t, (0.5, 1.5), "load") == pytest.approx(0.025)
    assert resim.axis_at(tab(3), (1,), "load", 7.0) == 7.0          # a one-axis table has no load axis
    one = tab(4)
    assert resim.tvalue(one, (2.5,)) == pytest.approx((4.0 + 9.0) / 2)
    assert resim.axis_at(one, (2.5,), "slew") == pytest.approx(0.35)


def _check(where, lib, mine, ok=True):
    return {"table": "T", "where": f"Z from A, combinational, point {where} (slew 1 ns, load 1 pF)", "lib": lib,
            "mine": mine, "band": [0.05, 0.002], "ok": ok, "etype": "cell_rise"}


@pytest.mark.parametrize("order", ["small-first", "large-first"])
def test_worst_point_is_the_greatest_ratio_in_both_orders(order):
    small = _check("(0.5, 0)", 1.01, 1.0)          # 0.01 / 0.05 = 0.2 of the band
    large = _check("(1.5, 0)", 1.04, 1.0)          # 0.8 of the band
    checks = [small, large] if order == "small-first" else [large, small]
    rows = midpoints.summarise({"tables": [{"table": "T", "points": 2}], "checks": checks})
    assert rows[0]["worst"][1] is large
    assert rows[0]["worst"][0] == pytest.approx(0.8)
    assert rows[0]["checked"] == 2 and rows[0]["within"] == 2


# ------------------------------------------------------------------------------------------ the committed study
def report_text() -> str:
    assert REPORT.is_file(), f"{REPORT} missing: run python -m char.indep.midpoints"
    return REPORT.read_text()


def studied_cells():
    return midpoints.logic_cells(midpoints.spice.load_spec())


def test_report_studied_the_committed_liberty_files():
    text = report_text()
    listed = dict(re.findall(r"^- `(cells/\S+\.lib)` ([0-9a-f]{64})$", text, re.M))
    for cell in studied_cells():
        for corner in CORNERS:
            rel = f"cells/{cell}/{cell}__{corner}.lib"
            assert rel in listed, f"the study does not name {rel}"
            now = hashlib.sha256((ROOT / rel).read_bytes()).hexdigest()
            assert listed[rel] == now, f"{rel} changed after the study (re-run python -m char.indep.midpoints)"


def test_report_has_a_row_for_every_table_with_every_midpoint_checked():
    text = report_text()
    for cell in studied_cells():
        for corner in CORNERS:
            sec = re.search(rf"^## {re.escape(cell)} at {corner}\n(.*?)(?=^## |\Z)", text, re.M | re.S)
            assert sec, f"no section for {cell} at {corner}"
            body = sec.group(1)
            assert "did not complete" not in body, body[:400]
            lib = libread.parse(ROOT / "cells" / cell / f"{cell}__{corner}.lib")
            n_tables = sum(len(g.groups) for c in lib.sub("cell") for p in c.sub("pin")
                           for g in p.sub("timing") + p.sub("internal_power"))
            rows = re.findall(r"^\| (?!table |---)(.+?) \| (\d+) \| (\d+) \| (.*) \|$", body, re.M)
            assert len(rows) == n_tables, (cell, corner, len(rows), n_tables)
            for name, n, within, _ in rows:
                assert int(n) > 0, name


def test_no_midpoint_outside_its_band_but_listed_misses():
    text = report_text()
    sec = text.split("## Midpoints outside their band", 1)
    assert len(sec) == 2, "the report has no section 'Midpoints outside their band'"
    outside = [l[2:] for l in sec[1].splitlines() if l.startswith("- ")]
    if not outside:
        assert "None." in sec[1]
    unlisted = [o for o in outside if not any(o.startswith(m) for m in STUDY_MISSES)]
    assert not unlisted, "\n".join(unlisted)
    gone = [m for m in STUDY_MISSES if not any(o.startswith(m) for o in outside)]
    assert not gone, "listed misses the report no longer shows outside (take them off the list):\n" + "\n".join(gone)
