"""A test bench of one copy of a cell, run through many points in one ngspice process.

The circuit holds one instance x0 of the cell: each input pin driven by its own PWL source v<pin>, each output
loaded by a capacitor c<pin>, VPWR and VPB on the supply source vp0 (so the supply charge and the leakage read
its current), VGND and VNB on ground. The netlist and models are read once; each point then sets the sources
(`alter @v<pin>[pwl]`) and loads (`alter c<pin>`), runs a transient, measures, and echoes its results as
`@@ key value` lines (char.run parses them) before the next point replaces the plot.

State nodes (state_nodes()): every node of the cell's netlist that drives a transistor gate, other than the
input and supply pins (their sources fix them): in a static CMOS cell these are the nodes that hold its state,
and each sits at a rail once the cell has settled. settle() measures them (and the outputs named) at an
instant; common.check_settled() fails the run when one of them is not within SETTLE_NODE_FRAC of VDD of a rail
there.
"""
import re
from pathlib import Path

from char import netlist, stim
from char.arcs.common import TRAN_MAX_STEP_PS

SUPPLY_PINS = ("VPWR", "VPB")
TRAN_TAIL_NS = 0.1      # Bench.tran runs this much past the last instant a point measures
GROUND_PINS = ("VGND", "VNB")


class Bench:
    def __init__(self, sp, corner_name, cell, netlist_path, title, leakage=False, out_elements=None, options=None):
        """out_elements: {output pin: element line template} to replace the default load capacitor, e.g. a
        voltage source; the template gets {node}. options: the deck's .option line instead of netlist.header's
        (char.netlist.OPTIONS_TRAN, or OPTIONS_LEAK with leakage)."""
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
        self.options = options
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
        self.settles = []          # (key, node expression, t_ns, tag) of every settle measurement
        self._state_nodes = None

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

    def tran(self, t_end_ns, step_ps, max_step_ps=TRAN_MAX_STEP_PS):
        """A transient to t_end_ns plus TRAN_TAIL_NS (a measurement at t_end_ns itself, the last settle check
        of a point, then lies inside the run, not on its last time point); print step step_ps, largest
        internal step max_step_ps."""
        self.ctl.append(f"tran {step_ps}p {t_end_ns + TRAN_TAIL_NS:.6g}n 0 {max_step_ps}p")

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

    # ---- settled state
    def state_nodes(self):
        """ngspice names of the nodes that drive a transistor gate inside the instance x0 (input and supply
        pins left out). A device card whose model is not a sky130 MOSFET is a NetlistError (a hierarchical or
        unknown netlist cannot be read this way)."""
        if self._state_nodes is None:
            self._state_nodes = gate_nodes(self.netlist_path, self.cell, self.pins, self.inputs, self.outputs,
                                           self.node)
        return self._state_nodes

    def settle(self, tag, t_ns, outputs=()):
        """Measure every state node, and each output pin in `outputs` (outputs driven by the cell at t_ns),
        at t_ns; common.check_settled() judges them."""
        exprs = [f"v({n})" for n in self.state_nodes()] + [self.v(o) for o in outputs]
        for i, e in enumerate(exprs):
            key = f"{tag}_s{i}"
            self.find(key, e, t_ns)
            self.settles.append((key, e, t_ns, tag))

    # ---- deck
    def deck(self, control=None):
        if self._point_keys:
            raise RuntimeError("end_point() not called for the last point")
        head = netlist.header(self.sp, self.corner, self.title, leakage=self.leakage, options=self.options).rstrip()
        ctl = control if control is not None else self.ctl
        return "\n".join([head, f".include {self.netlist_path}", *self.lines, ".control", *ctl,
                          ".endc", ".end", ""])


_FET = re.compile(r"^sky130_fd_pr__(special_)?[np]fet_\w+$", re.I)


def gate_nodes(path, cell, pins, inputs, outputs, outer):
    """Gate nodes of the MOSFETs of .subckt cell in path, as ngspice names seen from the bench: an internal node
    n becomes x0.<n>; an output pin its bench node; input and supply pins are left out."""
    lines = netlist.join_continuations(Path(path).read_text())
    inside, found = False, []
    for l in lines:
        t = l.split()
        if not t:
            continue
        k = t[0].lower()
        if k == ".subckt":
            inside = len(t) > 1 and t[1] == cell
            continue
        if not inside:
            continue
        if k.startswith(".ends"):
            break
        if k[0] == "m" or k[0] == "x":
            if len(t) < 6 or not _FET.match(t[5]):
                raise netlist.NetlistError(f"{path}: device card {t[0]} is not a sky130 MOSFET (d g s b model): "
                                           f"its gate node cannot be read")
            found.append(t[2])
    if not found:
        raise netlist.NetlistError(f"{path}: no MOSFET in .subckt {cell}")
    out = []
    for n in found:
        if n in pins:
            if n in inputs or n not in outputs:
                continue
            e = outer[n]
        else:
            e = f"x0.{n.lower()}"
        if e not in out:
            out.append(e)
    return out
