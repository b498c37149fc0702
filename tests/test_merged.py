import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("merged", Path(__file__).parents[1] / "layout" / "merged.py")
merged = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merged)

NETLIST = """* cell, extracted by Magic
.subckt cell a b g vss
X0 a g b vss sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=5u l=1u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=10p pd=20u as=30p ps=40u w=5u l=1u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=5u l=1u pre_layout=0
X3 a b b vss sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=5u l=1u pre_layout=0
X4 a g b vss sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=5u l=0.13u pre_layout=0
C0 a b 1.5f
.ends cell
"""


def devices(lines):
    return [merged.device(line) for line in lines if line.startswith("Xm")]


def test_parallel_fingers_become_one_device():
    out, count = merged.merge(NETLIST.splitlines())
    assert count == 3
    found = {(d[1], d[2], d[3], d[6]["l"]): d[6] for d in devices(out)}
    main = found[("a", "g", "b", "1e-06")]
    assert merged.value(main["w"]) == pytest.approx(15e-6)
    assert main["ng"] == "3"
    # the swapped finger gives its source area to the drain side
    assert merged.value(main["ad"]) == pytest.approx(1e-12 + 30e-12 + 1e-12)
    assert merged.value(main["as"]) == pytest.approx(3e-12 + 10e-12 + 3e-12)
    assert merged.value(main["pd"]) == pytest.approx(2e-6 + 40e-6 + 2e-6)
    assert merged.value(main["ps"]) == pytest.approx(4e-6 + 20e-6 + 4e-6)


def test_other_gate_or_length_stays_apart():
    out, _ = merged.merge(NETLIST.splitlines())
    keys = {(d[1], d[2], d[3], d[6]["l"]) for d in devices(out)}
    assert ("a", "b", "b", "1e-06") in keys
    assert ("a", "g", "b", "1.3e-07") in keys


def test_other_lines_kept_in_place():
    out, _ = merged.merge(NETLIST.splitlines())
    assert out[0] == "* cell, extracted by Magic"
    assert out[1].startswith(".subckt cell")
    assert "C0 a b 1.5f" in out
    assert out[-1] == ".ends cell"


def test_continuation_lines_are_joined():
    lines = [".subckt c a g b vss", "X0 a g b vss sg13_lv_nmos w=1u", "+ l=1u", ".ends c"]
    out, count = merged.merge(lines)
    assert count == 1
    assert merged.value(devices(out)[0][6]["w"]) == pytest.approx(1e-6)


@pytest.mark.parametrize("line", [
    "X0 a g b vss sg13_lv_nmos w=1u l",
    "X0 a g b vss sg13_lv_nmos w=1x l=1u",
    "X0 a g b vss sg13_lv_nmos l=1u",
])
def test_garbled_device_fails(line):
    with pytest.raises(merged.NetlistError):
        merged.merge([".subckt c a g b vss", line, ".ends c"])


def test_areas_on_some_fingers_only_fail():
    lines = [".subckt c a g b vss",
             "X0 a g b vss sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=5u l=1u",
             "X1 a g b vss sg13_lv_nmos w=5u l=1u",
             ".ends c"]
    with pytest.raises(merged.NetlistError):
        merged.merge(lines)


def test_missing_or_empty_file_fails(tmp_path, capsys):
    assert merged.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing here\n")
    assert merged.main([str(empty), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_writes_the_merged_netlist(tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text(NETLIST)
    target = tmp_path / "out.spice"
    assert merged.main([str(source), str(target)]) == 0
    text = target.read_text()
    assert text.startswith("* written by layout/merged.py")
    assert text.count("sg13_lv_nmos") == 3
