import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import merge_fingers as mf  # noqa: E402

NET = """* ring, extracted
.subckt ring vdd vss a b
X0 a g s vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1 as=0.1 ps=2 w=1 l=0.15
X1 s g a vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=3 as=0.4 ps=4 w=1 l=0.15
X2 a g s vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1 as=0.1 ps=2 w=2 l=0.15
X3 b g s vss sky130_fd_pr__nfet_01v8 ad=1k pd=1 as=0.1 ps=2 w=1 l=0.15
R0 a b sky130_fd_pr__res_xhigh_po_0p35 l=20
C0 a vss 1.5f
.ends ring
"""


def device(text, name):
    line = next(x for x in text.splitlines() if x.startswith(name + " "))
    tokens = line.split()
    return tokens[1:6], {k: v for k, v in (t.split("=") for t in tokens[6:])}


def test_alternating_fingers_merge_with_their_junctions_per_net():
    text, fingers, devices = mf.merge(NET)
    assert (fingers, devices) == (4, 3)
    nodes, p = device(text, "X0")
    assert nodes == ["a", "g", "s", "vss", "sky130_fd_pr__nfet_01v8"]
    assert p["m"] == "2"
    # net a: 0.2 (X0's drain) + 0.4 (X1's source), shared by two copies
    assert float(p["ad"]) == pytest.approx(0.3)
    assert float(p["as"]) == pytest.approx(0.2)
    assert float(p["pd"]) == pytest.approx(2.5)
    assert float(p["ps"]) == pytest.approx(2.5)
    assert "X1 " not in text


def test_other_width_or_other_nets_stay_apart():
    text, _, _ = mf.merge(NET)
    _, p2 = device(text, "X2")
    _, p3 = device(text, "X3")
    assert "m" not in p2 and p2["w"] == "2"
    assert "m" not in p3 and float(p3["ad"]) == pytest.approx(1000)


def test_resistors_and_capacitors_pass_through():
    text, _, _ = mf.merge(NET)
    assert "R0 a b sky130_fd_pr__res_xhigh_po_0p35 l=20" in text
    assert "C0 a vss 1.5f" in text and text.rstrip().endswith(".ends ring")


def test_garbled_or_multiplied_instance_fails():
    with pytest.raises(mf.MergeError):
        mf.merge(NET.replace("ad=0.3", "ad=x"))
    with pytest.raises(mf.MergeError):
        mf.merge(NET.replace("w=2 l=0.15", "w=2 l=0.15 m=2"))
    with pytest.raises(mf.MergeError):
        mf.merge(NET.replace("pd=3 ", "pd3 "))


def test_command_fails_on_missing_or_empty_netlist(tmp_path):
    script = ROOT / "tools" / "merge_fingers.py"
    missing = subprocess.run([sys.executable, script, tmp_path / "none.spice", tmp_path / "o"],
                             capture_output=True, text=True)
    assert missing.returncode != 0 and "no netlist" in missing.stderr
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt ring a b\nC0 a b 1f\n.ends\n")
    result = subprocess.run([sys.executable, script, empty, tmp_path / "o"],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "no transistor" in result.stderr
