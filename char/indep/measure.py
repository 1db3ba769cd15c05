"""Measurements of the independent bench on the waveforms of one probe (times in ns, volts, pF, pJ, nW).

Delays run from the input's crossing of the delay threshold (computed from the ramp that the bench wrote,
which is exact for a piecewise-linear source) to the output's crossing of the same fraction of VDD.
Transitions are the time between the output's crossings of the two slew thresholds. Supply current is the
current delivered by the probe's VPWR and VPB sources together; the sources' currents in the raw file are
positive into their + terminal, so the delivered current is their negative.
"""
from __future__ import annotations

from char.indep import spice
from char.indep.bench import Probe

NS = 1e-9


def input_cross(t_edge_ns: float, ramp_ns: float, rising: bool, frac: float) -> float:
    """Time (ns) at which a ramp starting at t_edge_ns crosses frac of VDD."""
    return t_edge_ns + ramp_ns * (frac if rising else 1.0 - frac)


def out_cross(raw, probe: Probe, pin: str, frac: float, vdd: float, rising: bool, after_ns: float,
              before_ns: float | None = None) -> float:
    t = raw.time
    v = raw[f"v({probe.node(pin)})"]
    tc = spice.crossing(t, v, frac * vdd, rising, after_ns * NS, None if before_ns is None else before_ns * NS)
    return tc / NS


def delay(raw, probe: Probe, t_edge_ns, ramp_ns, in_rising, pin, out_rising, vdd, frac=0.5) -> float:
    t_in = input_cross(t_edge_ns, ramp_ns, in_rising, frac)
    t_out = out_cross(raw, probe, pin, frac if out_rising else frac, vdd, out_rising, t_edge_ns)
    return t_out - t_in


def transition(raw, probe: Probe, t_after_ns, pin, out_rising, vdd, lo=0.2, hi=0.8) -> float:
    if out_rising:
        a = out_cross(raw, probe, pin, lo, vdd, True, t_after_ns)
        b = out_cross(raw, probe, pin, hi, vdd, True, a)
    else:
        a = out_cross(raw, probe, pin, hi, vdd, False, t_after_ns)
        b = out_cross(raw, probe, pin, lo, vdd, False, a)
    return b - a


def level(raw, probe: Probe, pin: str, at_ns: float) -> float:
    return spice.value_at(raw.time, raw[f"v({probe.node(pin)})"], at_ns * NS)


def supply_current(raw, probe: Probe, at_ns: float) -> float:
    """Current (A) delivered by VPWR and VPB at one time."""
    t = raw.time
    return -(spice.value_at(t, raw[f"i(vpwr_{probe.name})"], at_ns * NS)
             + spice.value_at(t, raw[f"i(vpb_{probe.name})"], at_ns * NS))


def supply_charge(raw, probe: Probe, t0_ns: float, t1_ns: float) -> float:
    """Charge (C) delivered by VPWR and VPB over [t0, t1]."""
    t = raw.time
    return -(spice.integral(t, raw[f"i(vpwr_{probe.name})"], t0_ns * NS, t1_ns * NS)
             + spice.integral(t, raw[f"i(vpb_{probe.name})"], t0_ns * NS, t1_ns * NS))


def input_charge(raw, probe: Probe, pin: str, t0_ns: float, t1_ns: float) -> float:
    """Charge (C) delivered into the cell by the source of an input pin over [t0, t1]."""
    t = raw.time
    return -spice.integral(t, raw[f"i(vin_{probe.name}_{pin.lower()})"], t0_ns * NS, t1_ns * NS)


def settled_leakage(raw, probe: Probe, t_end_ns: float, rel: float = 0.01, abs_a: float = 1e-14) -> float:
    """Supply current (A) at the end of a hold; SpiceError unless it equals the value at half of the hold
    within rel (or abs_a), i.e. the stack nodes have settled."""
    i_end = supply_current(raw, probe, t_end_ns)
    i_mid = supply_current(raw, probe, 0.5 * t_end_ns)
    if abs(i_end - i_mid) > max(rel * abs(i_end), abs_a):
        raise spice.SpiceError(f"probe {probe.name}: supply current not settled ({i_mid:.4g} A at half the "
                               f"hold, {i_end:.4g} A at its end)")
    return i_end
