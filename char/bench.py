"""A test bench of one copy of a cell, run through many points in one ngspice process.

The circuit holds one instance x0 of the cell: each input pin driven by its own PWL source v<pin>, each output
loaded by a capacitor c<pin>, VPWR and VPB on the supply source vp0 (so the supply charge and the leakage read
its current), VGND and VNB on ground. The netlist and models are read once; each point then sets the sources
(`alter @v<pin>[pwl]`) and loads (`alter c<pin>`), runs a transient, measures, and echoes its results as
`@@ key value` lines (char.run parses them) before the next point replaces the plot.
"""
from pathlib import Path

from char import netlist, stim

SUPPLY_PINS = ("VPWR", "VPB")
GROUND_PINS = ("VGND", "VNB")


class Bench:
    def __init__(self, sp, corner_name, cell, netlist_path, title, leakage=False, out_elements=None):
        """out_elements: {output pin: element line template} to replace the default load capacitor, e.g. a
        voltage source; the template gets {node}."""
        self.sp = sp
        self.corner = corner_name
        self.c = netlist.corner(sp, corner_name)
        self.vdd = float(self.c["vdd"])
        self.cell = cell
        self.pins = netlist.read_subckt(netlist_path, cell, sp)
        self.inputs = list(sp["cells"][cell]["inputs"])
        self.outputs = list(sp["cells"][cell]["outputs"])
        self.netlist_path = Path(netlist_path).resolve()
        self.title = title
        self.leakage = leakage
        self.node = {p: p.lower() for p in self.inputs + self.outputs}
        self.lines = []
        for p in self.inputs:
            self.lines.append(f"v{p.lower()} {self.node[p]} 0 pwl(0 0 1 0)")
        for p in self.outputs:
            if out_elements and p in out_elements:
                self.lines.append(out_elements[p].format(node=self.node[p]))
            else:
                self.lines.append(f"c{p.lower()} {self.node[p]} 0 1f")
        conn = []
        for p in self.pins:
            conn.append("vp0" if p in SUPPLY_PINS else "0" if p in GROUND_PINS else self.node[p])
        self.lines.append(f"vp0 vp0 0 {self.vdd:.6g}")
        self.lines.append(f"x0 {' '.join(conn)} {cell}")
        self.ctl = []
        self.keys = []
        self._point_keys = []
        self.checks = []

    # ---- one point
    def drive(self, pin, how, ramp_ns):
        """how: 0/1 (a level) or (initial level, [(t_ns, level), ...]) with ramp_ns edges."""
        if isinstance(how, (tuple, list)):
            pts = stim.steps_points(how[1], how[0], ramp_ns, self.vdd)
        else:
            pts = [(0.0, self.vdd if how else 0.0)]
        self.pwl(pin, pts)

    def pwl(self, pin, pts):
        """pts: [(t_ns, volts), ...]; a single point gives a constant."""
        if len(pts) == 1:
            pts = [pts[0], (pts[0][0] + 1.0, pts[0][1])]
        vec = " ".join(f"{t * 1e-9:.6g} {v:.6g}" for t, v in pts)
        self.ctl.append(f"alter @v{pin.lower()}[pwl] = [ {vec} ]")

    def load(self, pin, pf):
        self.ctl.append(f"alter c{pin.lower()} = {pf * 1e-12:.6g}")

    def tran(self, t_end_ns, step_ps):
        self.ctl.append(f"tran {step_ps}p {t_end_ns:.6g}n 0 {step_ps}p")

    def tran_raw(self, cmd):
        self.ctl.append(cmd)

    def meas(self, key, body):
        """body: the part after 'meas tran <key>'."""
        self.ctl.append(f"meas tran {key} {body}")
        self._point_keys.append(key)

    def when(self, key, pin, frac, edge, after_ns):
        self.meas(key, f"when v({self.node[pin]})={frac * self.vdd:.6g} {edge}=1 td={after_ns:.6g}n")

    def find(self, key, expr, t_ns):
        self.meas(key, f"find {expr} at={t_ns:.6g}n")

    def integ(self, key, expr, t0_ns, t1_ns):
        self.meas(key, f"integ {expr} from={t0_ns:.6g}n to={t1_ns:.6g}n")

    def end_point(self):
        self.ctl += [f'echo "@@ {k} $&{k}"' for k in self._point_keys]
        self.ctl.append("destroy")
        self.keys += self._point_keys
        self._point_keys = []

    def v(self, pin):
        return f"v({self.node[pin]})"

    # ---- deck
    def deck(self, control=None):
        if self._point_keys:
            raise RuntimeError("end_point() not called for the last point")
        head = netlist.header(self.sp, self.corner, self.title, leakage=self.leakage).rstrip()
        ctl = control if control is not None else self.ctl
        return "\n".join([head, f".include {self.netlist_path}", *self.lines, ".control", *ctl,
                          ".endc", ".end", ""])
