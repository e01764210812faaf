import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import merge_extracted  # noqa: E402

NETLIST = """* test netlist
.subckt cell a b vdd vss
X0 a b vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.58 w=2 l=8
X1 vss b a vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.58 ps=4.58 w=2 l=8
X2 a b vss vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=0.87 ps=6.58 w=2 l=8
X3 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=163.9 ps=1.28972k w=2 l=8
X4 a b vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=1 l=8
X5 vdd a vdd vdd sky130_fd_pr__pfet_01v8 ad=0.17 pd=1.78 as=0 ps=0 w=0.6 l=0.45
X6 a vss sky130_fd_pr__cap_mim_m3_1 l=5 w=5
Cw0 a b 1.3e-16
.ends cell
"""


def merged(text):
    lines, counts = merge_extracted.merge(text.splitlines(keepends=True))
    return [line for line in lines if line.startswith(("X", "C"))], counts


def test_parallel_fingers_become_one_group():
    lines, (fingers, instances, dummies) = merged(NETLIST)
    assert (fingers, instances, dummies) == (6, 3, 1)
    group = [line for line in lines if "m=3 mult=3" in line]
    assert len(group) == 1
    words = dict(word.split("=") for word in group[0].split()[6:])
    # drain and source of X1 are exchanged, so its junctions swap before averaging
    assert float(words["ad"]) == pytest.approx((0.58 + 0.58 + 1.16) / 3)
    assert float(words["as"]) == pytest.approx((0.29 + 0.29 + 0.87) / 3)
    assert float(words["pd"]) == pytest.approx((4.58 + 4.58 + 8.58) / 3)


def test_other_widths_capacitors_and_mos_capacitors_are_kept():
    lines, _ = merged(NETLIST)
    assert any(line.startswith("X4 ") and "w=1 " in line and "m=" not in line for line in lines)
    assert any(line.startswith("X5 ") for line in lines)
    assert "X6 a vss sky130_fd_pr__cap_mim_m3_1 l=5 w=5" in lines
    assert "Cw0 a b 1.3e-16" in lines
    assert not any(line.startswith("X3 ") for line in lines)


def test_suffixes():
    assert merge_extracted.value("1.28972k") == pytest.approx(1289.72)
    assert merge_extracted.value("2meg") == pytest.approx(2e6)
    assert merge_extracted.value("4.5f") == pytest.approx(4.5e-15)


def test_garbled_or_missing_input_fails(tmp_path, capsys):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(NETLIST.replace("ad=0.58 pd=4.58 as=0.29", "ad=0.58 pd=x4 as=0.29"))
    assert merge_extracted.main([str(garbled), str(tmp_path / "out.spice")]) == 1
    assert merge_extracted.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    open_ended = tmp_path / "open.spice"
    open_ended.write_text(NETLIST.replace(".ends cell\n", ""))
    assert merge_extracted.main([str(open_ended), str(tmp_path / "out.spice")]) == 1
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt cell a\nCw0 a 0 1f\n.ends cell\n")
    assert merge_extracted.main([str(empty), str(tmp_path / "out.spice")]) == 1
