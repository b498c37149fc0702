"""doc/datasheet.py: its readers fail on what they can't read, its arithmetic, and the model runs it makes."""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(datasheet)

PARAMS = ROOT / "model" / "bazlc_vco_tt.params"


def test_flicker_fit_passes_through_both_points():
    a, b = datasheet.flicker_fit(-85.0, -113.0)
    curve = datasheet.flicker_curve(a, b, np.array([1e5, 1e6]))
    assert curve == pytest.approx([-85.0, -113.0], abs=1e-9)


def test_flicker_fit_refuses_a_negative_term():
    # 30 dB a decade is all 1/f^3; a steeper fall needs a negative 1/f^2 term
    with pytest.raises(datasheet.DatasheetError, match="negative"):
        datasheet.flicker_fit(-80.0, -115.0)


def test_supply_density_adds_the_margin():
    k_mhz_per_v, l_dbc, offset = 25.0, -113.0, 1e6
    density = datasheet.supply_density(k_mhz_per_v, l_dbc, offset=offset, margin_db=1.0)
    fm = (k_mhz_per_v * 1e6) ** 2 * density ** 2 / (2 * offset ** 2)
    assert 10 * math.log10(1 + fm / 10 ** (l_dbc / 10)) == pytest.approx(1.0, abs=1e-9)


def test_kvco_is_the_slope_between_the_ends():
    assert datasheet.kvco({1.06: 4.90, 0.2: 4.80}) == pytest.approx(100 / 0.86)


def tune_text(codes=range(8)):
    lines = []
    for code in codes:
        bits = f"{code >> 2} {(code >> 1) & 1} {code & 1}"
        lines += [f"point {bits} 0.2 {4.9 - 0.05 * code:.3f}", f"point {bits} 1.0 {5.0 - 0.05 * code:.3f}"]
    return "\n".join(lines) + "\n"


def test_read_tune(tmp_path):
    path = tmp_path / "tune.txt"
    path.write_text(tune_text())
    points = datasheet.read_tune(path)
    assert points[5] == {0.2: pytest.approx(4.65), 1.0: pytest.approx(4.75)}


@pytest.mark.parametrize("text", [tune_text(range(7)), tune_text() + "point 0 0 x 0.2 4.9\n",
                                  tune_text() + "frequency 4.9\n"])
def test_read_tune_fails_on_what_it_cannot_read(tmp_path, text):
    path = tmp_path / "tune.txt"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_tune(path)


def test_parse_figures_fails_on_an_unparsed_or_repeated_line():
    assert datasheet.parse_figures("a_b = 1.5\n\nc = -2e-3\n", "log")[0] == {"a_b": 1.5, "c": -2e-3}
    with pytest.raises(datasheet.DatasheetError, match="unparsed"):
        datasheet.parse_figures("a = 1\nngspice stopped\n", "log")
    with pytest.raises(datasheet.DatasheetError, match="twice"):
        datasheet.parse_figures("a = 1\na = 2\n", "log")
    with pytest.raises(datasheet.DatasheetError, match="finite"):
        datasheet.parse_figures("a = nan\n", "log")


def test_deck_figures_fails_on_two_values_or_none(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Circuit: x\nmhz_per_v = 2.5e+01\nmhz_per_v = 2.5e+01\n")
    assert datasheet.deck_figures(path, ["mhz_per_v"]) == {"mhz_per_v": 25.0}
    path.write_text("mhz_per_v = 25\nmhz_per_v = 26\n")
    with pytest.raises(datasheet.DatasheetError, match="2 values"):
        datasheet.deck_figures(path, ["mhz_per_v"])
    path.write_text("Circuit: x\n")
    with pytest.raises(datasheet.DatasheetError, match="no mhz_per_v"):
        datasheet.deck_figures(path, ["mhz_per_v"])


def test_read_values_checks_its_header_and_lines(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ntyp_frequency,tt,4.8,GHz,schematic\n")
    assert datasheet.read_values(path)[0]["value"] == 4.8
    path.write_text("row,corner,value\ntyp_frequency,tt,4.8\n")
    with pytest.raises(datasheet.DatasheetError, match="header"):
        datasheet.read_values(path)
    path.write_text("row,where,value,unit,netlist\ntyp_frequency,tt,n/a,GHz,schematic\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(path)


def test_read_counts_of_the_control_logic():
    counts = datasheet.read_counts(datasheet.RTL, datasheet.CONSTRAINTS)
    assert counts["period_ns"] == 10.0
    assert counts["BIAS_CYCLES"] * counts["period_ns"] >= 54.5e3  # bias settling at ss, doc/readings.rst
    assert counts["TRIM_CYCLES"] >= counts["CHANGE_CYCLES"]


def test_model_sweep_and_envelope_in_icarus(tmp_path):
    sweep = datasheet.compile_model(tmp_path, datasheet.MODEL_TB)
    vtunes = np.linspace(0.2, 1.0, 3)
    curves = datasheet.model_sweep(sweep, PARAMS, 3, vtunes, tmp_path / "sweep")
    assert sorted(curves) == list(range(8))
    for code, points in curves.items():
        frequencies = [f for _, f in sorted(points)]
        assert 4.2 < frequencies[0] < frequencies[-1] < 5.6
    assert curves[0][0][1] > curves[7][0][1]

    envelope = datasheet.compile_model(tmp_path, datasheet.ENVELOPE_TB)
    times, amplitudes, final, t90 = datasheet.model_envelope(envelope, PARAMS, 3, 0.6, tmp_path / "envelope")
    assert amplitudes[0] < 0.1 * final
    assert 0 < t90 < times[-1]
    assert amplitudes[-1] == pytest.approx(final, rel=0.02)


def test_main_fails_loudly_without_a_run(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr("sys.argv", ["datasheet.py", str(tmp_path / "nothing"), "--out", str(tmp_path / "out")])
    assert datasheet.main() == 1
    assert "can't read" in capsys.readouterr().err
    assert not (tmp_path / "out" / "datasheet.md").exists()


def test_read_model_log_of_the_committed_fit(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("code 0 at 0.200 V: transistors 4.98349 GHz, model 4.99545 GHz, +0.240%\n"
                    "code 7 at 1.000 V: transistors 4.61217 GHz, model 4.61531 GHz, -0.068%\n"
                    "f_err_pct = 0.240\n")
    figures, checks = datasheet.read_model_log(path, ["f_err_pct"])
    assert figures == {"f_err_pct": 0.24}
    assert checks[1] == (7, 1.0, 4.61217, 4.61531, -0.068)
    with pytest.raises(datasheet.DatasheetError, match="t90_ns"):
        datasheet.read_model_log(path)
    path.write_text("code 0 at 0.200 V: transistors 4.98349 GHz, model 4.99545 GHz, +0.240%\n")
    with pytest.raises(datasheet.DatasheetError, match="f_err_pct"):
        datasheet.read_model_log(path, ["f_err_pct"])
