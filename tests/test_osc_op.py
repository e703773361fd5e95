"""The osc bench's guess of the operating point: the node table read from an ngspice log, and its .nodeset lines."""
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import osc  # noqa: E402

# the head of an ngspice 45 batch log as the sweep decks write it (values cut from a run at tt)
LOG = """Note: No compatibility mode selected!

Circuit: * osc: vco band 8

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        1.2
outp                                      0.75
outn                                      0.45
xbias.xs                              0.463952
xbias.vsu                              1.15385
xvco.vvf                              0.967686
vctrl                                     0.45
l.xcoil.ls1#branch                   0.0746269
vddv#branch                        -0.00600742


No. of Data Rows : 887
Initial Transient Solution
--------------------------
vdd                                        9.9
"""


def test_op_table_reads_first_table():
    t = osc.op_table(LOG)
    assert t == {"vdd": 1.2, "outp": 0.75, "outn": 0.45, "xbias.xs": 0.463952, "xbias.vsu": 1.15385,
                 "xvco.vvf": 0.967686, "vctrl": 0.45}


def test_op_table_empty_without_table():
    assert osc.op_table("Note: nothing here\n") == {}


def test_nodeset_lines_leave_ic_nodes_out():
    text = osc.nodeset_lines(osc.op_table(LOG), per_line=2)
    lines = text.splitlines()
    assert all(ln.startswith(".nodeset ") for ln in lines)
    terms = " ".join(ln[len(".nodeset "):] for ln in lines).split()
    assert terms == ["v(vdd)=1.2", "v(xbias.vsu)=1.15385", "v(xvco.vvf)=0.967686", "v(vctrl)=0.45"]
    assert len(lines) == 2
