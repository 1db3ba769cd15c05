"""The extracted netlist's hash quoted in the Liberty headers (char.netlist.canonical_sha256) is taken over the
netlist's canonical form: Magic writes the same extraction with its capacitors in another order (and numbered in
that order) from run to run, and the hash must not change then; any changed value, node or device must change it."""
from char.netlist import canonical_sha256

NET = """* extracted
.subckt c A Z VGND VPWR
X0 Z A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.225
X1 Z A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.3
+ m=1
C0 VPWR A 0.02227f
C1 Z VGND 0.14732f
R0 Z.n1 Z 25.5
.ends
"""
REORDERED = """* extracted again
.subckt c A Z VGND VPWR
X0 Z A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.3 m=1
X1 Z A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.225

C0 Z VGND 0.14732f
C1 VPWR A   0.02227f
R0 Z.n1 Z 25.5
.ends
"""


def write(tmp_path, name, text):
    p = tmp_path / name
    p.write_text(text)
    return p


def test_same_extraction_in_another_order_has_the_same_hash(tmp_path):
    assert canonical_sha256(write(tmp_path, "a", NET)) == canonical_sha256(write(tmp_path, "b", REORDERED))


def test_changed_value_node_or_device_changes_the_hash(tmp_path):
    h = canonical_sha256(write(tmp_path, "a", NET))
    for i, (old, new) in enumerate([("0.02227f", "0.02228f"), ("R0 Z.n1 Z", "R0 Z.n1 A"),
                                    ("w=0.42 l=0.225", "w=0.42 l=0.23"), ("nfet_01v8 ", "nfet_01v8_lvt ")]):
        assert old in NET
        assert canonical_sha256(write(tmp_path, f"d{i}", NET.replace(old, new, 1))) != h, (old, new)
