import re
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT

SCRIPT = ROOT / "layout" / "rules.py"

LAYERS = {
    "activ": (1, 0),
    "psd": (14, 0),
    "nwell": (31, 0),
    "metal1": (8, 0),
    "metal2": (10, 0),
    "topmetal2": (134, 0),
}

SUMMARY = re.compile(r"(\S+) (\S+): (.*)")


def write_gds(path, boxes, dbu=0.001):
    layout = db.Layout()
    layout.dbu = dbu
    top = layout.create_cell("top")
    for layer, (left, bottom, right, top_edge) in boxes:
        index = layout.layer(*LAYERS[layer])
        top.shapes(index).insert(db.DBox(left, bottom, right, top_edge))
    layout.write(str(path))
    return path


def run_rules(*paths, layers=None):
    arguments = [sys.executable, str(SCRIPT), *map(str, paths)]
    if layers is not None:
        arguments += ["--layers", str(layers)]
    result = subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True)
    summaries = {}
    places = []
    for line in result.stdout.splitlines():
        match = SUMMARY.fullmatch(line)
        assert match, f"unparsed line {line!r}"
        if match.group(3).startswith("violation at "):
            places.append(line)
        else:
            summaries[match.group(2)] = match.group(3)
    return result, summaries, places


def figure(text, unit="um"):
    numbers = re.findall(rf"(\d+\.\d+) {unit}", text)
    assert numbers, text
    return float(numbers[0])


def violations(text):
    return int(re.match(r"(\d+) violations?\b", text).group(1))


# tie at x 0 to 1, so an N+ box ending at x 20 has its far side 19 um away
def tie():
    return [("activ", (0, 0, 1, 1)), ("psd", (-0.5, -0.5, 1.5, 1.5))]


def nplus(right):
    return [("activ", (right - 2, 0, right, 1))]


def test_nplus_within_reach(tmp_path):
    gds = write_gds(tmp_path / "near.gds", tie() + nplus(20))
    result, summaries, places = run_rules(gds)
    assert result.returncode == 0, result.stdout + result.stderr
    assert violations(summaries["LU.b"]) == 0
    assert figure(summaries["LU.b"]) == pytest.approx(19.0, abs=0.005)
    assert places == []


def test_nplus_beyond_reach(tmp_path):
    gds = write_gds(tmp_path / "far.gds", tie() + nplus(22))
    result, summaries, places = run_rules(gds)
    assert result.returncode == 1
    assert violations(summaries["LU.b"]) == 1
    assert figure(summaries["LU.b"]) == pytest.approx(21.0, abs=0.005)
    assert len(places) == 1
    assert "x 21.000 to 22.000" in places[0]


def test_nplus_in_nwell_not_counted(tmp_path):
    boxes = tie() + nplus(20) + [("activ", (60, 0, 62, 1)), ("nwell", (59, -1, 63, 2))]
    result, summaries, _ = run_rules(write_gds(tmp_path / "well.gds", boxes))
    assert result.returncode == 0, result.stdout
    assert figure(summaries["LU.b"]) == pytest.approx(19.0, abs=0.005)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_distance_in_both_orders(tmp_path, order):
    boxes = tie() + [nplus(22)[0], ("activ", (0, -25, 1, -23))][::order]
    result, summaries, places = run_rules(write_gds(tmp_path / "two.gds", boxes))
    assert result.returncode == 1
    assert figure(summaries["LU.b"]) == pytest.approx(25.0, abs=0.005)
    assert violations(summaries["LU.b"]) == 2
    assert len(places) == 2


@pytest.mark.parametrize("order", [1, -1])
def test_largest_distance_in_both_orders_within_reach(tmp_path, order):
    boxes = tie() + [nplus(15)[0], nplus(18)[0]][::order]
    result, summaries, _ = run_rules(write_gds(tmp_path / "two.gds", boxes))
    assert result.returncode == 0
    assert figure(summaries["LU.b"]) == pytest.approx(17.0, abs=0.005)


def test_nplus_without_tie(tmp_path):
    result, summaries, places = run_rules(write_gds(tmp_path / "notie.gds", nplus(5)))
    assert result.returncode == 1
    assert "no substrate tie" in summaries["LU.b"]
    assert len(places) == 1


def test_no_nplus_reported(tmp_path):
    result, summaries, _ = run_rules(write_gds(tmp_path / "metal.gds", [("metal1", (0, 0, 1, 5))]))
    assert result.returncode == 0
    assert summaries["LU.b"] == "no N+ area outside a well"
    assert summaries["M2.e"] == "no line wider than 0.39 um"
    assert summaries["TM2.bR"] == "no line wider than 5 um"


# wide Metal1 line 1 um by 5 um with a 0.2 um neighbour to its right
def metal1_pair(space, run, bottom=0.0):
    return [("metal1", (0, bottom, 1, bottom + 5)),
            ("metal1", (1 + space, bottom + 5 - run, 1.2 + space, bottom + 8))]


def test_metal1_space_too_small(tmp_path):
    result, summaries, places = run_rules(write_gds(tmp_path / "m1.gds", metal1_pair(0.21, 2)))
    assert result.returncode == 1
    assert violations(summaries["M1.e"]) == 1
    assert "smallest space 0.210 um" in summaries["M1.e"]
    assert len(places) == 1 and "space 0.210 um" in places[0]
    assert summaries["M1.f"] == "no line wider than 10 um"


def test_metal1_space_enough(tmp_path):
    result, summaries, places = run_rules(write_gds(tmp_path / "m1.gds", metal1_pair(0.23, 2)))
    assert result.returncode == 0, result.stdout
    assert violations(summaries["M1.e"]) == 0
    assert "0.230 um" in summaries["M1.e"]
    assert places == []


def test_metal1_short_run_not_counted(tmp_path):
    result, summaries, _ = run_rules(write_gds(tmp_path / "m1.gds", metal1_pair(0.21, 0.9)))
    assert result.returncode == 0, result.stdout
    assert violations(summaries["M1.e"]) == 0
    assert "no neighbour" in summaries["M1.e"]


def test_metal1_line_at_threshold_is_not_wide(tmp_path):
    boxes = [("metal1", (0, 0, 0.3, 5)), ("metal1", (0.5, 0, 0.7, 5))]
    result, summaries, _ = run_rules(write_gds(tmp_path / "m1.gds", boxes))
    assert result.returncode == 0
    assert summaries["M1.e"] == "no line wider than 0.3 um"


@pytest.mark.parametrize("order", [1, -1])
def test_smallest_space_in_both_orders(tmp_path, order):
    boxes = metal1_pair(0.21, 2) + metal1_pair(0.2, 2, bottom=20)
    if order < 0:
        boxes = boxes[2:] + boxes[:2]
    result, summaries, places = run_rules(write_gds(tmp_path / "m1.gds", boxes))
    assert result.returncode == 1
    assert violations(summaries["M1.e"]) == 2
    assert "smallest space 0.200 um" in summaries["M1.e"]
    assert [place.rsplit("space ", 1)[1] for place in places] == ["0.210 um", "0.200 um"]


# wide Metal2 line 11 um square with an 11 um long neighbour
def metal2_pair(space):
    return [("metal2", (0, 0, 11, 11)), ("metal2", (11 + space, 0, 11.5 + space, 11))]


def test_metal2_wide_space_too_small(tmp_path):
    result, summaries, _ = run_rules(write_gds(tmp_path / "m2.gds", metal2_pair(0.5)))
    assert result.returncode == 1
    assert violations(summaries["M2.f"]) == 1
    assert "smallest space 0.500 um" in summaries["M2.f"]
    assert violations(summaries["M2.e"]) == 0


def test_metal2_wide_space_enough(tmp_path):
    result, summaries, _ = run_rules(write_gds(tmp_path / "m2.gds", metal2_pair(0.61)))
    assert result.returncode == 0, result.stdout
    assert violations(summaries["M2.f"]) == 0
    assert "0.610 um" in summaries["M2.f"]


# Two wide Metal2 plates, 10.17 um square, one above the other, as the bank's unit MIM plates on Metal5.
# Each is a wide line beside another wide line; with a spine joining them they are one polygon with a notch.
def metal2_plates(space, spine):
    boxes = [("metal2", (2, 0, 12.17, 10.17)), ("metal2", (2, 10.17 + space, 12.17, 20.34 + space))]
    return boxes + ([("metal2", (0, 0, 2, 20.34 + space))] if spine else [])


@pytest.mark.parametrize("spine", [False, True])
@pytest.mark.parametrize("space, count", [(0.4, 1), (0.6, 0)])
def test_metal2_wide_beside_wide(tmp_path, spine, space, count):
    result, summaries, places = run_rules(write_gds(tmp_path / "m2.gds", metal2_plates(space, spine)))
    assert result.returncode == count, result.stdout
    assert violations(summaries["M2.f"]) == count
    assert f"smallest space {space:.3f} um" in summaries["M2.f"]
    assert [place.rsplit(", y ", 1)[1] for place in places] == \
        ["10.170 to 10.570 um, space 0.400 um"] * count


# TopMetal2 line 6 um wide with a 2 um neighbour
@pytest.mark.parametrize("space, run, count", [(4.9, 60, 1), (5.1, 60, 0), (4.9, 49, 0)])
def test_topmetal2(tmp_path, space, run, count):
    boxes = [("topmetal2", (0, 0, 6, 60)), ("topmetal2", (6 + space, 60 - run, 8 + space, 70))]
    result, summaries, _ = run_rules(write_gds(tmp_path / "tm2.gds", boxes))
    assert result.returncode == (1 if count else 0), result.stdout
    assert violations(summaries["TM2.bR"]) == count


def test_other_database_unit(tmp_path):
    gds = write_gds(tmp_path / "m1.gds", metal1_pair(0.21, 2), dbu=0.0005)
    result, summaries, _ = run_rules(gds)
    assert result.returncode == 1
    assert "0.210 um" in summaries["M1.e"]


def test_missing_file(tmp_path):
    good = write_gds(tmp_path / "good.gds", tie() + nplus(20))
    result, summaries, _ = run_rules(good, tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "no such file" in result.stderr
    assert violations(summaries["LU.b"]) == 0


def test_garbled_files(tmp_path):
    text = tmp_path / "text.gds"
    text.write_text("this is not a stream\n")
    cut = tmp_path / "cut.gds"
    whole = write_gds(tmp_path / "whole.gds", tie() + nplus(20)).read_bytes()
    cut.write_bytes(whole[: len(whole) // 2])
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    for path in (text, cut, empty):
        result, summaries, _ = run_rules(path)
        assert result.returncode == 2, path
        assert summaries == {}
        assert "error" in result.stderr


def test_empty_top_cell(tmp_path):
    layout = db.Layout()
    layout.create_cell("top")
    layout.write(str(tmp_path / "blank.gds"))
    result, _, _ = run_rules(tmp_path / "blank.gds")
    assert result.returncode == 2
    assert "is empty" in result.stderr


def test_two_top_cells(tmp_path):
    layout = db.Layout()
    for name in ("one", "two"):
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 100, 100))
    layout.write(str(tmp_path / "two.gds"))
    result, _, _ = run_rules(tmp_path / "two.gds")
    assert result.returncode == 2
    assert "one top cell" in result.stderr


def test_layer_map_that_cannot_apply(tmp_path):
    gds = write_gds(tmp_path / "near.gds", tie() + nplus(20))
    partial = tmp_path / "partial.lyp"
    partial.write_text("<layer-properties><properties><name>Activ.drawing</name>"
                       "<source>1/0</source></properties></layer-properties>")
    broken = tmp_path / "broken.lyp"
    broken.write_text("<layer-properties><properties>")
    for layers in (partial, broken, tmp_path / "absent.lyp"):
        result, summaries, _ = run_rules(gds, layers=layers)
        assert result.returncode == 2, layers
        assert summaries == {}
        assert "layer map" in result.stderr
