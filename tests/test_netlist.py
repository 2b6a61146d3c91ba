import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from nipox import netlist

ROOT = Path(__file__).resolve().parent.parent

TEXT = """
* two levels
.subckt inner a b vss
XM1 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xm2 mid a
+ b vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
xr1 mid b vss sky130_fd_pr__res_high_po w=1 l=10
.ends inner
.subckt outer in out VSS
x1 in out VSS inner
x2 out in 0 inner
X3 in n9 VSS VSS sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends outer
"""


def test_devices_with_ngspice_names():
    found = netlist.devices(netlist.read_subcircuits(TEXT), "outer", "xdut", ["p", "q", "0"])
    assert ("xdut.x1.xm1", "thin", "p", "q", "0") in found
    assert ("xdut.x1.xm2", "thick", "xdut.x1.mid", "p", "q") in found
    assert ("xdut.x2.xm1", "thin", "q", "p", "0") in found
    assert ("xdut.x3", "thin", "p", "xdut.n9", "0") in found
    assert len(found) == 5


@pytest.mark.parametrize("text, top, nodes", [
    (TEXT, "missing", ["p", "q", "0"]),
    (TEXT, "outer", ["p", "q"]),
    (TEXT.replace("inner\n.subckt outer", "inner\n.subckt outer").replace("x2 out in 0 inner", "x2 out in 0 unknown"), "outer", ["p", "q", "0"]),
])
def test_bad_hierarchy_fails(text, top, nodes):
    with pytest.raises(netlist.NetlistError):
        netlist.devices(netlist.read_subcircuits(text), top, "xdut", nodes)


def test_unterminated_subcircuit_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.read_subcircuits(".subckt lone a b\nr1 a b 1k\n")


SCHEMATIC = """* core
.subckt unit a b
xc a b sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ends unit
.subckt core VSS DP DN
x1 DP DN unit
xm1 DP g VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends core
"""

CELLS = """* the cells
.subckt core VSS DP DN
Xm0 DP g VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 DP VSS 1f
.ends core
.subckt unit a b
.ends unit
.subckt other x y
r1 x y 1k
.ends other
"""

WIRES = """* wire loads
.subckt core_wires VSS DP g
cw0 VSS DP 100f
cw1 DP g 5f
.ends core_wires
"""


def test_schematic_takes_the_place_of_the_extraction():
    text = netlist.with_schematic(CELLS, SCHEMATIC, WIRES, "core")
    found = netlist.read_subcircuits(text)
    assert sorted(found) == ["core", "core_wires", "other", "unit"]
    assert [element[0] for element in found["core"][1]] == ["x1", "xm1", "xwires"]
    assert found["core"][1][2] == ("xwires", ["vss", "dp", "g"], "core_wires")
    assert found["unit"][1] == [("xc", ["a", "b"], "sky130_fd_pr__cap_mim_m3_1")]
    assert "C0 DP VSS 1f" not in text
    assert text.count(".subckt unit") == 1


@pytest.mark.parametrize("cells, schematic, wires", [
    (CELLS, SCHEMATIC, WIRES.replace("DP g", "DP gate")),
    (CELLS, SCHEMATIC.replace("core", "shell"), WIRES),
    (CELLS.replace("core", "shell"), SCHEMATIC, WIRES),
    (CELLS, SCHEMATIC, WIRES + WIRES.replace("core_wires", "more_wires")),
    (CELLS, SCHEMATIC.replace(".ends core\n", ""), WIRES),
])
def test_mismatched_views_fail(cells, schematic, wires):
    with pytest.raises(netlist.NetlistError):
        netlist.with_schematic(cells, schematic, wires, "core")


def test_read_raw_of_a_real_run(tmp_path):
    (tmp_path / "rc.sp").write_text("rc step\nv1 a 0 pwl(0 0 1n 1)\nr1 a b 1k\nc1 b 0 1p\n.tran 10p 5n\n"
                                    ".control\nset num_threads=1\nrun\nwrite rc.raw\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path, check=True, capture_output=True)
    voltages = netlist.node_voltages(netlist.read_raw(tmp_path / "rc.raw"))
    assert voltages["a"][-1] == pytest.approx(1.0)
    assert voltages["b"][-1] == pytest.approx(1 - np.exp(-4), abs=0.02)
    assert not voltages["0"].any()


def test_cut_raw_fails(tmp_path):
    broken = tmp_path / "cut.raw"
    broken.write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 10\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nBinary:\n" + bytes(16))
    with pytest.raises(netlist.NetlistError):
        netlist.read_raw(broken)
    with pytest.raises(netlist.NetlistError):
        netlist.read_raw(tmp_path / "absent.raw")


# the kit scales mismatch by 1/sqrt(l w mult), and an instance's m leaves mult at 1
KIT_DEVICE = re.compile(r"^x\S*\s.*\bsky130_fd_pr__\w+", re.I)


def multipliers(line):
    words = dict(word.lower().split("=", 1) for word in line.split() if "=" in word)
    return words.get("m"), words.get("mult")


def test_every_multiplied_kit_device_carries_mult():
    lines = [line.split("$")[0] for path in sorted((ROOT / "circuits").glob("*.spice"))
             for line in path.read_text().splitlines() if KIT_DEVICE.match(line)]
    multiplied = [line for line in lines if multipliers(line)[0] is not None]
    assert len(multiplied) > 40
    for line in multiplied:
        m, mult = multipliers(line)
        assert mult == m, line


def test_merged_fingers_carry_mult(tmp_path):
    source = tmp_path / "flat.spice"
    source.write_text(".subckt core d g s\n"
                      + "".join(f"X{i} d g s s sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.15\n" for i in range(3))
                      + "X9 d g s s sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.15 m=2\n.ends\n")
    target = tmp_path / "merged.spice"
    subprocess.run([sys.executable, str(ROOT / "layout" / "merge_fingers.py"), str(source), str(target)], check=True)
    devices = [line for line in target.read_text().splitlines() if KIT_DEVICE.match(line)]
    assert len(devices) == 1
    assert multipliers(devices[0]) == ("5", "5")
