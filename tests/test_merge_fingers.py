# ==========================================================================
# test_merge_fingers.py   parallel fingers of an extracted netlist
# ==========================================================================
import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "tools" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)


def merged_lines():
    text, groups = merge_fingers.merge((CASES / "fingers.spice").read_text())
    return text.splitlines(), groups


def test_fingers_either_way_round_are_one_device():
    lines, groups = merged_lines()
    nmos = [line for line in lines if "sg13_lv_nmos" in line]
    assert len(nmos) == 1
    assert nmos[0].endswith("m=3")


def test_flipped_areas_follow_the_channel_nets():
    lines, _ = merged_lines()
    pmos = [line for line in lines if "sg13_lv_pmos" in line]
    assert len(pmos) == 1
    assert pmos[0].split()[1:4] == ["b", "g", "vdd"]
    assert "ad=1.36p" in pmos[0] and "as=0.76p" in pmos[0] and pmos[0].endswith("m=2")


def test_other_elements_pass_unchanged():
    lines, groups = merged_lines()
    assert "X5 a b cap_cmim l=6u w=6u" in lines
    assert "Cw0 a vss 1.5e-16" in lines
    assert sum(groups.values()) == 5
    assert lines[1].startswith(".subckt pair") and lines[-1] == ".ends pair"
