import math

import numpy as np
import pytest

from bazlc.fit import FitError, amplitude, fit_cubic, rp_from_log

A0, A1, A2, A3 = 1e-5, -0.02, 0.003, 0.01


def core_current(v, a2=A2):
    return A0 + A1 * v + a2 * v**2 + A3 * v**3


def sweep(a2=A2, noise=1e-12):
    v = np.linspace(-1.2, 1.2, 241)
    rng = np.random.default_rng(11)
    return v, core_current(v, a2) + noise * rng.standard_normal(v.size)


def test_known_polynomial():
    fit = fit_cubic(*sweep(), vmax=0.8)
    for fitted, true in ((fit.a0, A0), (fit.a1, A1), (fit.a2, A2), (fit.a3, A3)):
        assert fitted == pytest.approx(true, rel=1e-6)
    assert fit.a2_a1 == pytest.approx(A2 / A1, rel=1e-6)
    assert fit.points == 161


def test_window_leaves_out_the_rest():
    v, i = sweep()
    i = np.where(np.abs(v) > 0.8, i + 0.05 * v**5, i)
    fit = fit_cubic(v, i, vmax=0.8)
    assert fit.a3 == pytest.approx(A3, rel=1e-6)
    assert fit_cubic(v, i, vmax=1.2).a3 != pytest.approx(A3, rel=1e-2)


def test_a2_sign():
    v, i = sweep(a2=-A2)
    fit = fit_cubic(v, i, vmax=0.8)
    assert fit.a2 == pytest.approx(-A2, rel=1e-6)
    assert fit.a2_a1 > 0
    assert fit_cubic(*sweep(), vmax=0.8).a2_a1 < 0


def test_amplitude_by_hand():
    # a1 + 1/Rp = -0.02 + 0.0038911 = -0.0161089 S, 4 x 0.0161089 / 0.03 = 2.147860, root 1.465558 V
    assert amplitude(-0.02, 0.01, 257) == pytest.approx(1.465558, rel=1e-6)


def test_amplitude_balances_the_fundamental():
    rp = 257
    v0 = amplitude(A1, A3, rp)
    phase = np.linspace(0, 2 * np.pi, 4096, endpoint=False)

    def fundamental(peak):
        v = peak * np.cos(phase)
        total = core_current(v) - A0 + v / rp
        return 2 * np.mean(total * np.cos(phase))

    assert abs(fundamental(v0)) < 1e-12
    assert abs(fundamental(2 * v0)) > 1e-3
    assert abs(fundamental(v0 / 2)) > 1e-3


def test_no_start_up():
    with pytest.raises(FitError, match="does not start"):
        amplitude(-0.003, 0.01, 257)
    with pytest.raises(FitError, match="does not start"):
        amplitude(-1 / 257, 0.01, 257)


def test_a3_must_limit():
    with pytest.raises(FitError, match="does not limit"):
        amplitude(-0.02, -0.01, 257)
    with pytest.raises(FitError, match="does not limit"):
        amplitude(-0.02, 0.0, 257)


def test_bad_sweeps():
    v, i = sweep()
    with pytest.raises(FitError, match="distinct"):
        fit_cubic(v[:5], i[:5], vmax=0.8)
    with pytest.raises(FitError, match="short of"):
        fit_cubic(v[v > -0.1], i[v > -0.1], vmax=0.8)
    i[100] = np.nan
    with pytest.raises(FitError, match="non-finite"):
        fit_cubic(v, i, vmax=0.8)
    with pytest.raises(FitError, match="shape"):
        fit_cubic(v, i[:-1], vmax=0.8)


def test_rp_from_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: tank\nrp_ohm = 2.570000e+02\nNo. of Data Rows : 1\n")
    assert rp_from_log(log) == 257.0

    log.write_text("Circuit: tank\n")
    with pytest.raises(FitError, match="no 'rp_ohm = ' line"):
        rp_from_log(log)
    log.write_text("rp_ohm = 2.57x+02\n")
    with pytest.raises(FitError, match="garbled"):
        rp_from_log(log)
    log.write_text("rp_ohm = 257\nrp_ohm = 185\n")
    with pytest.raises(FitError, match="different values"):
        rp_from_log(log)
    with pytest.raises(FitError, match="cannot read"):
        rp_from_log(tmp_path / "absent.log")


def test_command_on_a_simulated_sweep(cubic_folder, command):
    result = command("fit", cubic_folder / "cubic.raw", "--drive", "v-sweep", "--current", "i(vtp)",
                     "--sign", "-1", "--rp-log", cubic_folder / "cubic_dc.log", "--vmax", "0.8")
    assert result.returncode == 0, result.stderr
    figures = result.figures
    assert list(figures) == ["a1", "a2", "a3", "a2_a1", "v0_pred_v"]
    assert figures["a1"] == pytest.approx(A1, rel=1e-3)
    assert figures["a2"] == pytest.approx(A2, rel=1e-3)
    assert figures["a3"] == pytest.approx(A3, rel=1e-3)
    assert figures["a2_a1"] == pytest.approx(A2 / A1, rel=2e-3)
    expected = math.sqrt(-4 * (figures["a1"] + 1 / 257) / (3 * figures["a3"]))
    assert figures["v0_pred_v"] == pytest.approx(expected, rel=1e-5)


def test_command_with_the_wrong_sign(cubic_folder, command):
    result = command("fit", cubic_folder / "cubic.raw", "--drive", "v-sweep", "--current", "i(vtp)",
                     "--sign", "1", "--rp", "257", "--vmax", "0.8")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "does not start" in result.stderr


@pytest.mark.parametrize("change", [
    {"raw": "absent.raw"},
    {"--current": "i(vtn)"},
    {"--rp-log": "absent.log"},
])
def test_command_inputs_that_fail(cubic_folder, command, change):
    arguments = {"raw": cubic_folder / "cubic.raw", "--drive": "v-sweep", "--current": "i(vtp)",
                 "--sign": "-1", "--rp-log": cubic_folder / "cubic_dc.log", "--vmax": "0.8"}
    arguments.update({key: cubic_folder / value if key in ("raw", "--rp-log") else value
                      for key, value in change.items()})
    flat = [arguments.pop("raw")] + [item for pair in arguments.items() for item in pair]
    result = command("fit", *flat)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.strip()
