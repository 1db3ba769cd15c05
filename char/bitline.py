"""Reach of a cell's load index: the last point of the cell's load index (spec characterisation.cell_loads_pf,
else loads_pf) must be at least the capacitance of the read bit-line the cell drives (spec
characterisation.bitline_reach.<cell>), so that a macro on that bit-line never reads the cell's tables by
extrapolation.

The bit-line: `drivers` disabled copies of the cell (TE low) plus `drivers` x bitline_wire.um_per_driver of met2
at bitline_wire.af_per_um. Z's capacitance to ground of one disabled copy comes from a transient on the cell's
netlist (the extracted one with --pex, as make all runs it): Z is driven by a voltage source ramping from 0 to
VDD in RAMP_NS, and the charge the source delivers from the ramp's start until SETTLE_NS after its end,
divided by VDD, is the capacitance (device junctions from the models, wiring from the extraction). It is taken
with the latch holding 0 and holding 1 (D held, GATE high, TE low) at every Liberty corner; the greatest of
these is the one copy's figure.

Usage: python -m char.bitline --cell llsc__dlxz_4 [--netlist PATH | --pex] [--corners tt ss ffhot] [--jobs N]
Prints one line starting PASS or FAIL (the figures and the limit); nonzero exit on failure. A cell without a
bitline_reach entry fails (nothing to check is not a pass).
"""
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from char import netlist
from char.bench import Bench
from char.run import CharError, parse_results, run_deck
from signoff.common import cell_loads_pf

T_RAMP0_NS = 5.0      # ramp start (inputs settled from t = 0)
RAMP_NS = 1.0
SETTLE_NS = 4.0       # charge still flowing into Z after the ramp's end is counted up to here


def reach_spec(sp, cell):
    """(drivers, um per driver, aF per um) of the cell's bit-line; NetlistError when the spec lacks them."""
    ch = sp["characterisation"]
    r = (ch.get("bitline_reach") or {}).get(cell)
    w = ch.get("bitline_wire")
    if not isinstance(r, dict) or "drivers" not in r:
        raise netlist.NetlistError(f"spec characterisation.bitline_reach.{cell}.drivers missing")
    if not isinstance(w, dict) or "um_per_driver" not in w or "af_per_um" not in w:
        raise netlist.NetlistError("spec characterisation.bitline_wire {um_per_driver, af_per_um} missing")
    n, um, af = int(r["drivers"]), float(w["um_per_driver"]), float(w["af_per_um"])
    if n < 1 or not um > 0 or not af > 0:
        raise netlist.NetlistError(f"bit-line figures must be positive: drivers {n}, um {um}, aF/um {af}")
    return n, um, af


def bitline_pf(z_caps_pf, drivers, um_per_driver, af_per_um):
    """Bit-line capacitance in pF: drivers x the greatest of the one-copy Z capacitances, plus the wire."""
    if not z_caps_pf:
        raise netlist.NetlistError("no Z capacitance measured")
    return drivers * max(z_caps_pf) + drivers * um_per_driver * af_per_um * 1e-6


def judge(last_load_pf, bitline_cap_pf):
    """True when the load index reaches the bit-line (its last point at least the bit-line capacitance)."""
    return float(last_load_pf) >= float(bitline_cap_pf)


def deck(sp, corner, cell, net):
    """One deck at one corner: both stored values, the Z charge of each."""
    te = sp["cells"][cell]["three_state"]["enable"]
    z = sp["cells"][cell]["three_state"]["pin"]
    ins = sp["cells"][cell]["inputs"]
    data = [p for p in ins if p not in (te,)]
    b = Bench(sp, corner, cell, net, f"{cell} disabled Z capacitance {corner}",
              out_elements={z: "vz_src {node} 0 pwl(0 0 1 0)"})
    t_end = T_RAMP0_NS + RAMP_NS + SETTLE_NS
    for d in (0, 1):
        for p in data:
            # D takes the stored value; every other data-side input (GATE) is held high: transparent
            b.drive(p, d if p == data[0] else 1, 0.1)
        b.drive(te, 0, 0.1)
        b.ctl.append(f"alter @vz_src[pwl] = [ 0 0 {T_RAMP0_NS * 1e-9:.6g} 0 "
                     f"{(T_RAMP0_NS + RAMP_NS) * 1e-9:.6g} {b.vdd:.6g} ]")
        b.tran(t_end, 10)
        b.integ(f"q{d}", "i(vz_src)", T_RAMP0_NS, t_end)
        b.end_point()
    return b


def z_caps(sp, cell, net, corners, jobs=2, root=netlist.ROOT):
    """{corner: [C with 0 stored, C with 1 stored]} in pF."""
    def one(c):
        b = deck(sp, c, cell, net)
        log = run_deck(netlist.run_dir(cell, c, "bitline_zcap", root), b.deck())
        r = parse_results(log, b.keys)
        # the source's current flows into its + node from outside: charging Z gives a negative integral
        return c, [-r[f"q{d}"] / b.vdd * 1e12 for d in (0, 1)]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        return dict(ex.map(one, corners))


def check(sp, cell, net, corners, jobs=2, root=netlist.ROOT):
    """(ok, message)."""
    n, um, af = reach_spec(sp, cell)
    caps = z_caps(sp, cell, net, corners, jobs, root)
    flat = [v for vs in caps.values() for v in vs]
    if any(not v > 0 for v in flat):
        raise CharError(f"Z capacitance not positive: {caps}")
    cb = bitline_pf(flat, n, um, af)
    last = float(cell_loads_pf(sp, cell, netlist.NetlistError)[-1])
    worst = max(caps, key=lambda c: max(caps[c]))
    msg = (f"{cell}: load index ends at {last:g} pF; bit-line of {n} disabled drivers = {n} x {max(flat) * 1e3:.4g} fF "
           f"(greatest Z capacitance, at {worst}; " +
           ", ".join(f"{c} {min(v) * 1e3:.4g}..{max(v) * 1e3:.4g} fF" for c, v in caps.items()) +
           f") + wire {n} x {um:g} um x {af:g} aF/um = {cb:.4g} pF")
    return judge(last, cb), msg, cb


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cell", required=True)
    ap.add_argument("--netlist", default=None)
    ap.add_argument("--pex", action="store_true", help="use build/pex/<cell>.spice")
    ap.add_argument("--corners", nargs="*", default=None)
    ap.add_argument("--jobs", type=int, default=2)
    a = ap.parse_args(argv)
    try:
        sp = netlist.spec()
        if a.cell not in sp["cells"]:
            raise netlist.NetlistError(f"{a.cell} not in spec cells")
        net = Path(a.netlist) if a.netlist else (netlist.pex_netlist(a.cell) if a.pex else netlist.default_netlist(a.cell))
        corners = a.corners or sp["corners"]["liberty_corners"]
        ok, msg, _ = check(sp, a.cell, net, corners, a.jobs)
    except (CharError, netlist.NetlistError, KeyError, TypeError, ValueError, OSError) as e:
        print(f"FAIL bitline {a.cell}: {type(e).__name__}: {e}")
        return 1
    print(f"{'PASS' if ok else 'FAIL'} bitline {msg}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
