# ==============================================================================
# test_layout_netlists.py -- merged fingers and probes into an extracted cell
# ==============================================================================
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT / "benches"))

import merge_fingers                      # noqa: E402
import run_deck                           # noqa: E402

CASE = ROOT / "tests" / "cases" / "extracted_core.spice"


def devices(lines):
    return [line.split() for line in lines if line[:1] == "X" and "sg13_lv" in line]


def test_parallel_fingers_merge_either_way_round():
    lines, before, after = merge_fingers.merge(CASE.read_text().splitlines())
    assert (before, after) == (7, 5)
    table = {tuple(fields[1:6]): dict(f.split("=") for f in fields[6:]) for fields in devices(lines)}
    p1 = table[("LX", "xpsw_gp1", "xpsw_mid", "VOUT", "sg13_lv_pmos")]
    assert float(p1["w"]) == pytest.approx(20e-6)
    assert p1["ng"] == "2"
    p2 = table[("xpsw_mid", "xpsw_gp2", "VOUT", "VOUT", "sg13_lv_pmos")]
    assert float(p2["as"]) == pytest.approx(5.3e-12)
    assert float(p2["ps"]) == pytest.approx(31.06e-6)


def test_other_lengths_gates_and_lines_are_kept():
    lines, _, _ = merge_fingers.merge(CASE.read_text().splitlines())
    nmos = [fields for fields in devices(lines) if fields[5] == "sg13_lv_nmos"]
    assert sorted(f.split("=")[1] for fields in nmos for f in fields if f.startswith("l=")) == ["0.13u", "0.5u"]
    assert not any(f.startswith("ng=") for fields in nmos for f in fields)
    assert any(line.startswith("Cw0 xpsw_gp2 VSS 1.5e-15") for line in lines)
    assert any(" rhigh " in line for line in lines)


def test_unreadable_device_fails():
    broken = ["X9 a b c d sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.3x l=0.13u"]
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(broken)
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(["X9 a b c d sg13_lv_nmos l=0.13u"])
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(["X9 a b c d sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.3u l=0.13u ng=2"])


def test_probes_follow_schematic_and_flat_cells(tmp_path):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt core LX VOUT VDD VSS PON\nXPSW LX VOUT PON psw\n.ends core\n"
                         ".subckt psw LX VOUT PON\nX1 gp2 PON VSS VSS\n+ sg13_lv_nmos w=1u l=1u\n.ends psw\n")
    deck = ["XCORE lx vout vdd 0 pon core", "save v(xcore.xpsw.gp2) v(xcore.vh) i(v.xcore.vzd)"]
    assert run_deck.map_probes(deck, schematic)[1] == deck[1]
    assert run_deck.map_probes(deck, CASE)[1] == "save v(xcore.xpsw_gp2) v(xcore.vh) i(v.xcore.vzd)"
