import math

import numpy as np
import pytest

from bazlc.phasenoise import (PhaseNoiseError, fm_term_dbc, leeson_dbc, noise_factor, power_sum_dbc,
                              q_from_bandwidth, q_from_phase_slope)

BOLTZMANN = 1.380649e-23


def test_leeson_by_hand():
    # T 300 K, F 2.5, Q 8.5, V0 0.85 V, Rp 257 ohm, f0 4.8 GHz, df 1 MHz
    p_sig = 0.85**2 / (2 * 257)
    by_hand = 10 * math.log10(BOLTZMANN * 300 * 2.5 / (2 * 8.5**2 * p_sig) * (4.8e9 / 1e6) ** 2)
    assert by_hand == pytest.approx(-119.301, abs=1e-3)
    assert leeson_dbc(300, 2.5, 8.5, 0.85, 257, 4.8e9, 1e6) == pytest.approx(by_hand, abs=1e-9)


def test_leeson_scaling():
    base = leeson_dbc(300, 2.5, 8.5, 0.85, 257, 4.8e9, 1e6)
    assert leeson_dbc(300, 2.5, 17.0, 0.85, 257, 4.8e9, 1e6) == pytest.approx(base - 6.0206, abs=1e-3)
    assert leeson_dbc(300, 2.5, 8.5, 1.70, 257, 4.8e9, 1e6) == pytest.approx(base - 6.0206, abs=1e-3)
    assert leeson_dbc(300, 2.5, 8.5, 0.85, 257, 4.8e9, 1e7) == pytest.approx(base - 20, abs=1e-9)
    assert leeson_dbc(300, 5.0, 8.5, 0.85, 257, 4.8e9, 1e6) == pytest.approx(base + 3.0103, abs=1e-3)


def test_fm_term_by_hand():
    # 360 MHz/V on 1e-17 V^2/Hz at 1 MHz: 1.296e17 x 1e-17 / 2e12 = 6.48e-13
    assert fm_term_dbc(3.6e8, 1e-17, 1e6) == pytest.approx(10 * math.log10(6.48e-13), abs=1e-9)
    assert fm_term_dbc(3.6e8, 1e-17, 1e6) == pytest.approx(-121.884, abs=1e-3)
    assert fm_term_dbc(-3.6e8, 1e-17, 1e6) == fm_term_dbc(3.6e8, 1e-17, 1e6)
    assert fm_term_dbc(7.2e8, 1e-17, 1e6) == pytest.approx(-121.884 + 6.0206, abs=1e-3)


def test_fm_term_matches_a_tone():
    # a source of rms x in 1 Hz is a tone of peak x sqrt(2), whose PM sidebands are (theta/2)^2
    k, density, offset = 3.6e8, 1e-17, 1e6
    theta = k * math.sqrt(2 * density) / offset
    assert fm_term_dbc(k, density, offset) == pytest.approx(20 * math.log10(theta / 2), abs=1e-9)


def test_power_sum():
    assert power_sum_dbc([-120.0, -120.0]) == pytest.approx(-120.0 + 3.0103, abs=1e-4)
    assert power_sum_dbc([-120.0, -130.0]) == pytest.approx(-119.586, abs=1e-3)
    assert power_sum_dbc([-117.0]) == -117.0
    with pytest.raises(PhaseNoiseError):
        power_sum_dbc([])
    with pytest.raises(PhaseNoiseError):
        power_sum_dbc([-120.0, float("nan")])


def test_noise_factor():
    rp, temperature = 257, 300
    assert noise_factor(2.5 * 4 * BOLTZMANN * temperature / rp, rp, temperature) == pytest.approx(2.5)
    with pytest.raises(PhaseNoiseError):
        noise_factor(0.0, rp, temperature)


def tank(resistance, frequency):
    inductance, capacitance = 1e-9, 1.0994052e-12
    omega = 2 * np.pi * frequency
    return 1 / (1 / resistance + 1 / (1j * omega * inductance) + 1j * omega * capacitance)


def test_q_of_a_parallel_tank():
    frequency = np.linspace(4.0e9, 5.6e9, 3201)
    expected = 257 / (2 * math.pi * 4.8e9 * 1e-9)
    assert expected == pytest.approx(8.5214, abs=1e-4)

    f0, q = q_from_bandwidth(frequency, np.abs(tank(257, frequency)))
    assert f0 == pytest.approx(4.8e9, rel=1e-4)
    assert q == pytest.approx(expected, rel=1e-3)

    f0, q = q_from_phase_slope(frequency, np.angle(tank(257, frequency)))
    assert f0 == pytest.approx(4.8e9, rel=1e-4)
    assert q == pytest.approx(expected, rel=1e-3)


def test_half_the_resistance_halves_q():
    frequency = np.linspace(4.0e9, 5.6e9, 3201)
    full = q_from_phase_slope(frequency, np.angle(tank(257, frequency)))[1]
    half = q_from_phase_slope(frequency, np.angle(tank(128.5, frequency)))[1]
    assert full / half == pytest.approx(2.0, rel=1e-3)
    full = q_from_bandwidth(frequency, np.abs(tank(257, frequency)))[1]
    half = q_from_bandwidth(frequency, np.abs(tank(128.5, frequency)))[1]
    assert full / half == pytest.approx(2.0, rel=1e-3)


def test_sweeps_that_miss_the_resonance():
    frequency = np.linspace(4.0e9, 4.6e9, 601)
    with pytest.raises(PhaseNoiseError, match="end of the sweep"):
        q_from_bandwidth(frequency, np.abs(tank(257, frequency)))
    with pytest.raises(PhaseNoiseError, match="crosses zero 0 times"):
        q_from_phase_slope(frequency, np.angle(tank(257, frequency)))
    frequency = np.linspace(4.7e9, 4.9e9, 201)
    with pytest.raises(PhaseNoiseError, match="3 dB points"):
        q_from_bandwidth(frequency, np.abs(tank(257, frequency)))
    with pytest.raises(PhaseNoiseError, match="rise"):
        q_from_phase_slope(frequency[::-1], np.angle(tank(257, frequency)))


def test_inputs_that_fail():
    with pytest.raises(PhaseNoiseError):
        leeson_dbc(300, 2.5, 0.0, 0.85, 257, 4.8e9, 1e6)
    with pytest.raises(PhaseNoiseError):
        leeson_dbc(300, 2.5, 8.5, float("nan"), 257, 4.8e9, 1e6)
    with pytest.raises(PhaseNoiseError):
        fm_term_dbc(0.0, 1e-17, 1e6)
    with pytest.raises(PhaseNoiseError):
        fm_term_dbc(3.6e8, -1e-17, 1e6)


def test_command_with_numbers(command):
    result = command("phasenoise", "--name", "1mhz", "--f0", "4.8e9", "--offset", "1e6", "--temp-c", "26.85",
                     "--v0", "0.85", "--rp", "257", "--q", "8.5", "--noise-factor", "2.5",
                     "--fm", "3.6e8", "1e-17")
    assert result.returncode == 0, result.stderr
    figures = result.figures
    assert list(figures) == ["l_1mhz_dbc", "l_1mhz_leeson_dbc", "l_1mhz_fm_dbc", "q", "f_noise"]
    assert figures["l_1mhz_leeson_dbc"] == pytest.approx(-119.301, abs=1e-3)
    assert figures["l_1mhz_fm_dbc"] == pytest.approx(-121.884, abs=1e-3)
    # -119.301 and -121.884 dBc/Hz add to -117.393 dBc/Hz
    assert figures["l_1mhz_dbc"] == pytest.approx(-117.393, abs=1e-3)


def test_command_with_an_impedance_sweep(tank_folder, command):
    density = 2.5 * 4 * BOLTZMANN * 300.0 / 257
    result = command("phasenoise", "--name", "1mhz", "--f0", "4.8e9", "--offset", "1e6", "--temp-c", "26.85",
                     "--v0", "0.85", "--rp", "257", "--impedance", tank_folder / "tank.raw",
                     "--plus", "v(tp)", "--minus", "v(tn)", "--noise-density", density)
    assert result.returncode == 0, result.stderr
    figures = result.figures
    assert figures["q"] == pytest.approx(8.5214, rel=2e-3)
    assert figures["f_noise"] == pytest.approx(2.5, rel=1e-6)
    assert "l_1mhz_fm_dbc" not in figures
    assert figures["l_1mhz_dbc"] == figures["l_1mhz_leeson_dbc"]


def test_command_without_raw_file(tmp_path, command):
    result = command("phasenoise", "--name", "1mhz", "--f0", "4.8e9", "--offset", "1e6", "--temp-c", "27",
                     "--v0", "0.85", "--rp", "257", "--impedance", tmp_path / "absent.raw",
                     "--plus", "v(tp)", "--minus", "v(tn)", "--noise-factor", "2.5")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no such raw file" in result.stderr
