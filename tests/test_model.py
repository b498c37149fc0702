import importlib.util
import math
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
model = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(model)

SWINGS = [0.4, 0.6, 0.8, 1.0, 1.2, 1.4]
TUNES = [0.0, 0.3, 0.6, 0.9, 1.2]


# result files

def test_rows_reads_tagged_lines(tmp_path):
    path = tmp_path / "active.txt"
    path.write_text("off 1.15\nswing 0.4 -0.007 2.4e-13 0.64 0.0046\nswing 0.6 -0.005 2.4e-13 0.68 0.0046\n")
    assert model.rows(path, "swing", 5) == [[0.4, -0.007, 2.4e-13, 0.64, 0.0046],
                                            [0.6, -0.005, 2.4e-13, 0.68, 0.0046]]
    assert model.rows(path, "off", 1) == [[1.15]]


def test_rows_fails_on_missing_tag(tmp_path):
    path = tmp_path / "active.txt"
    path.write_text("off 1.15\n")
    with pytest.raises(model.FitError):
        model.rows(path, "noise", 1)


@pytest.mark.parametrize("line", ["noise", "noise 1e-22 2e-22", "noise nan", "noise 1.0e-22x"])
def test_rows_fails_on_garbled_line(tmp_path, line):
    path = tmp_path / "active.txt"
    path.write_text(line + "\n")
    with pytest.raises(model.FitError):
        model.rows(path, "noise", 1)


def test_wire_capacitance_in_series(tmp_path):
    path = tmp_path / "top.spice"
    path.write_text("cwtp tp vss 30f    $ rail\ncwtn tn vss 60f    $ rail\ncwct ct vss 10f\n")
    assert model.wire_capacitance(path) == pytest.approx(20e-15)


def test_wire_capacitance_needs_both_rails(tmp_path):
    path = tmp_path / "top.spice"
    path.write_text("cwtp tp vss 30f    $ rail\n")
    with pytest.raises(model.FitError):
        model.wire_capacitance(path)


# harmonic balance

class Linear:
    """Blocks whose conductances are straight lines in swing, so the balance has a known answer."""

    inductance = 1e-9
    resistance = 2.0

    def __init__(self, slope):
        self.slope = slope

    def active_at(self, trim, a):
        return -0.006 + self.slope * a, 200e-15

    def bank_at(self, code, a):
        return 1e-4 * code, 100e-15 + 50e-15 * code

    def varactor_at(self, vtune, a):
        return 2e-4, 500e-15 - 100e-15 * vtune


def test_solve_finds_the_balance():
    blocks = Linear(0.004)
    a, f, c, g_loss = model.solve(blocks, 10e-15, 3, 3, 0.5)
    c_expected = 10e-15 + 200e-15 + 250e-15 + 450e-15
    omega = math.sqrt(1 / (1e-9 * c_expected) - (2.0 / 1e-9) ** 2)
    g_coil = 2.0 / (4.0 + (omega * 1e-9) ** 2)
    assert c == pytest.approx(c_expected)
    assert f == pytest.approx(omega / (2 * math.pi), rel=1e-9)
    assert g_loss == pytest.approx(3e-4 + 2e-4 + g_coil)
    assert a == pytest.approx((0.006 - g_loss) / 0.004, rel=1e-6)


def test_solve_fails_without_a_crossing():
    with pytest.raises(model.FitError):
        model.solve(Linear(0.0), 10e-15, 3, 3, 0.5)


# growth after enable

def enable_rows(net, period=10e-12, stop=30e-9):
    """Conductance of each cycle after enable, for a net conductance net(t) against a 4 mS loss."""
    return [[k * period, net(k * period) - 4e-3] for k in range(round(stop / period))]


def test_turn_on_gives_back_a_first_order_rise():
    rows = enable_rows(lambda t: -5e-3 * (1 - math.exp(-t / 2e-9)))
    tau, t90 = model.turn_on(rows, -9e-3, 4e-3, 5e-9)
    assert tau == pytest.approx(2e-9, rel=0.01)
    assert t90 - tau * (1 - math.exp(-t90 / tau)) == pytest.approx(5e-9, rel=0.01)


def test_turn_on_counts_net_loss_as_no_growth():
    # 1 ns of net loss, then the settled core, delays t90 by 1 ns
    rows = enable_rows(lambda t: 3e-3 if t < 1e-9 else -5e-3)
    tau, t90 = model.turn_on(rows, -9e-3, 4e-3, 5e-9)
    assert t90 == pytest.approx(6e-9, abs=20e-12)
    assert tau * (1 - math.exp(-t90 / tau)) == pytest.approx(1e-9, abs=20e-12)


def test_turn_on_fails_on_a_short_run():
    rows = enable_rows(lambda t: -5e-3 * (1 - math.exp(-t / 2e-9)), stop=5e-9)
    with pytest.raises(model.FitError):
        model.turn_on(rows, -9e-3, 4e-3, 5e-9)


# the model in Icarus

def params_text(drop=None, extra=""):
    lines = ["inductance 1e-09", "resistance 2.0", "c_wire 1e-14", "growth_tau 5e-10", "turn_on_tau 1e-09",
             "ring_tau 6e-10",
             "amplitude_start 1e-4", "well_tau 3e-08", "well_kick -0.4", "period_jitter 0"]
    lines += [f"swing {i} {s}" for i, s in enumerate(SWINGS)]
    lines += [f"tune {k} {v}" for k, v in enumerate(TUNES)]
    lines += [f"amplitude_band {code} 0.9" for code in range(8)]
    lines += [f"c_active {trim} {i} 2e-13" for trim in range(4) for i in range(len(SWINGS))]
    lines += [f"c_bank {code} {i} {100e-15 + 50e-15 * code:.6g}" for code in range(8) for i in range(len(SWINGS))]
    lines += [f"c_varactor {i} {k} {500e-15 - 100e-15 * v:.6g}" for i in range(len(SWINGS))
              for k, v in enumerate(TUNES)]
    if drop is not None:
        lines = [line for line in lines if not line.startswith(drop)]
    return "\n".join(lines) + "\n" + extra


def run_model(folder, params, points):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not on PATH")
    (folder / "model.params").write_text(params)
    return model.icarus(folder, folder / "model.params", points)


def expected(code, vtune):
    c = 10e-15 + 200e-15 + 100e-15 + 50e-15 * code + 500e-15 - 100e-15 * vtune
    return math.sqrt(1 / (1e-9 * c) - (2.0 / 1e-9) ** 2) / (2 * math.pi)


def test_model_frequency_follows_the_tank(tmp_path):
    points = [(1, 3, 0.45), (4, 3, 0.45), (7, 3, 1.05)]
    results = run_model(tmp_path, params_text(), points)
    for code, trim, vtune in points:
        assert results[(code, trim, round(vtune, 3))] == pytest.approx(expected(code, vtune), rel=1e-4)
    assert results[(1, 3, 0.45)] > results[(4, 3, 0.45)] * 1.05


def test_model_start_up_time(tmp_path):
    # from 1e-4 V to 90% of 0.9 V at tau = 0.5 ns with the rate rising as 1 - exp(-t/ton), ton = 1 ns,
    # t90 - ton (1 - exp(-t90/ton)) = tau/2 ln((Af^2/A0^2 - 1)/(1/0.81 - 1)),
    # read up to one half period late because the amplitude is updated once a half period
    results = run_model(tmp_path, params_text(), [(4, 3, 0.6)])
    settled = 0.25e-9 * math.log((0.9 ** 2 / 1e-8 - 1) / (1 / 0.81 - 1))
    t90 = settled
    for _ in range(100):
        t90 = settled + 1e-9 * (1 - math.exp(-t90 / 1e-9))
    assert t90 <= results[("t90", 4, 3, 0.6)] < t90 + 0.5 / expected(4, 0.6)


def test_model_fails_without_turn_on(tmp_path):
    with pytest.raises(model.FitError):
        run_model(tmp_path, params_text(drop="turn_on_tau"), [(4, 3, 0.6)])


def test_model_fails_on_missing_parameter(tmp_path):
    with pytest.raises(model.FitError):
        run_model(tmp_path, params_text(drop="c_bank 5 "), [(4, 3, 0.6)])


def test_model_fails_on_garbled_line(tmp_path):
    with pytest.raises(model.FitError):
        run_model(tmp_path, params_text(extra="c_bank 5 two 1e-13\n"), [(4, 3, 0.6)])


# a committed fit against the check runs

def test_fitted_corner_reads_the_first_line(tmp_path):
    path = tmp_path / "model.params"
    path.write_text("# generated by benches/model.py, fitted from block runs at ss\n" + params_text())
    assert model.fitted_corner(path) == "ss"


def test_fitted_corner_fails_without_the_line(tmp_path):
    path = tmp_path / "model.params"
    path.write_text(params_text())
    with pytest.raises(model.FitError):
        model.fitted_corner(path)


def check_runs(folder, scale):
    points = [("low", 0.2, 0, 7), ("high", 1.0, 0, 7), ("mid", 0.6, 4, 5)]
    for name, vtune, first, second in points:
        run = folder / f"check_{name}"
        run.mkdir()
        first_f = expected(first, vtune) * scale.get((first, vtune), 1.0)
        second_f = expected(second, vtune) * scale.get((second, vtune), 1.0)
        (run / "check.txt").write_text(f"window 265 {first_f:.9e}\nwindow 290 {second_f:.9e}\n")
    return points


def test_compare_gives_the_largest_error_with_its_sign(tmp_path, capsys):
    # transistors 2% below the model at code 7 and 1.0 V, 1% above it at code 4
    points = check_runs(tmp_path, {(7, 1.0): 0.98, (4, 0.6): 1.01})
    (tmp_path / "model.params").write_text(params_text())
    worst, _ = model.compare(tmp_path, points, tmp_path / "model.params")
    assert worst == pytest.approx(100 * (1 / 0.98 - 1), abs=0.01)
    printed = capsys.readouterr().out
    assert "code 7 at 1.000 V" in printed and "+2.04" in printed
    assert "code 4 at 0.600 V" in printed and "-0.99" in printed


def test_compare_fails_on_a_missing_window(tmp_path):
    points = check_runs(tmp_path, {})
    (tmp_path / "check_mid" / "check.txt").write_text(f"window 265 {expected(4, 0.6):.9e}\n")
    (tmp_path / "model.params").write_text(params_text())
    with pytest.raises(model.FitError):
        model.compare(tmp_path, points, tmp_path / "model.params")
