import math

import numpy as np
import pytest

from bazlc.phasenoise import (PhaseNoiseError, crossing_frequency, fm_term_dbc, inductance_from_admittance,
                              leeson_dbc, mean_between, noise_factor, power_sum_dbc, q_from_bandwidth,
                              q_from_phase_slope, rising_crossings, sensitivity, spectrum_at, state_fit)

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


def sampled_tone(frequency, stop=20e-9, offset=0.0):
    # uneven steps near 5 ps, as a transient takes them
    steps = 5e-12 * (1 + 0.3 * np.sin(np.arange(int(stop / 5e-12) + 10) * 0.7))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= stop]
    return time, 0.8 * np.sin(2 * np.pi * frequency * time + 0.3) + offset


def test_frequency_of_a_tone():
    for frequency in (4.6e9, 4.8e9, 5.0e9):
        time, values = sampled_tone(frequency)
        crossings = rising_crossings(time, values)
        assert crossings.size == pytest.approx(frequency * 20e-9, abs=1)
        assert crossing_frequency(crossings) == pytest.approx(frequency, rel=1e-6)


def test_frequency_needs_crossings():
    time = np.linspace(0, 20e-9, 4001)
    with pytest.raises(PhaseNoiseError, match="three crossings"):
        crossing_frequency(rising_crossings(time, np.full(time.size, 0.3)))
    with pytest.raises(PhaseNoiseError, match="rise"):
        crossing_frequency([1e-9, 3e-9, 2e-9])
    with pytest.raises(PhaseNoiseError, match="non-finite"):
        rising_crossings(time, np.where(time > 1e-8, np.nan, np.sin(1e9 * time)))
    with pytest.raises(PhaseNoiseError, match="rise"):
        rising_crossings(time[::-1], np.sin(1e9 * time))


def test_mean_between():
    time = np.linspace(0, 10e-9, 1001)
    assert mean_between(time, 0.2 + 3e7 * time, 2e-9, 8e-9) == pytest.approx(0.2 + 3e7 * 5e-9, rel=1e-12)
    time, values = sampled_tone(4.8e9, offset=0.6)
    crossings = rising_crossings(time, values)
    assert mean_between(time, values, crossings[3], crossings[60]) == pytest.approx(0.6, abs=1e-5)
    with pytest.raises(PhaseNoiseError, match="not inside"):
        mean_between(time, values, -1e-9, 5e-9)
    with pytest.raises(PhaseNoiseError, match="not inside"):
        mean_between(time, values, 5e-9, 5e-9)


def window(push, well, vbn, gain=4.2e9, well_gain=3.3e8, vbn_gain=-2e7):
    # frequency of a settled push, shifted by the well and vbn that have not settled yet
    frequency = 4.8e9 + gain * push + well_gain * (well - 0.6) + vbn_gain * (vbn - 1.037)
    return {"frequency": frequency, "push": push, "well": well, "vbn": vbn}


def test_sensitivity_takes_out_the_slow_states():
    up, down = window(100e-6, 0.5985, 1.0372), window(-100e-6, 0.6018, 1.0368)
    slopes = {"well": 3.3e8, "vbn": -2e7}
    assert sensitivity(up, down, slopes) == pytest.approx(4.2e9, rel=1e-9)
    assert sensitivity(down, up, slopes) == pytest.approx(4.2e9, rel=1e-9)
    # left in, the well's 3.3 mV takes 5.4e9 Hz/A off the push's own 4.2e9
    assert sensitivity(up, down) == pytest.approx(4.2e9 - 3.3e8 * 3.3e-3 / 200e-6 - 2e7 * 0.4e-3 / 200e-6, rel=1e-9)
    assert sensitivity(up, down, {"well": -3.3e8, "vbn": -2e7}) < 0


def test_sensitivity_of_a_negative_push():
    up, down = window(100e-6, 0.6, 1.037, gain=-7e9), window(-100e-6, 0.6, 1.037, gain=-7e9)
    assert sensitivity(up, down) == pytest.approx(-7e9, rel=1e-9)
    assert sensitivity(down, up) == pytest.approx(-7e9, rel=1e-9)


def test_sensitivity_inputs_that_fail():
    up = window(100e-6, 0.6, 1.037)
    with pytest.raises(PhaseNoiseError, match="same push"):
        sensitivity(up, dict(up))
    with pytest.raises(PhaseNoiseError, match="non-finite"):
        sensitivity(up, window(-100e-6, float("nan"), 1.037), {"well": 3.3e8})
    with pytest.raises(KeyError):
        sensitivity(up, {"frequency": 4.8e9, "push": 0.0}, {"well": 3.3e8})


def relaxing_states(shifts, well_slope=3.3e8, nbias_slope=3.6e8, points=8):
    # after each step the well and the mirror gate relax with their own time constants
    samples = []
    for state, shift in shifts.items():
        for index in range(points):
            time = 7.5e-9 + 2.5e-9 * index
            well = 0.6 + (0.004 if state % 2 else -0.003) * math.exp(-time / 37e-9)
            nbias = 0.3138 - (0.0004 if state % 3 else -0.0002) * math.exp(-time / 12e-9)
            frequency = 4.8e9 + shift + well_slope * (well - 0.6) + nbias_slope * (nbias - 0.3138)
            samples.append({"state": state, "frequency": frequency, "well": well, "nbias": nbias})
    return samples


def test_state_fit_takes_out_relaxing_states():
    shifts = {0: 0.0, 1: 1.05e6, 2: -1.05e6, 3: 1.2e5, 4: -1.3e5}
    settled, slopes, rms = state_fit(relaxing_states(shifts), ["well", "nbias"])
    assert slopes["well"] == pytest.approx(3.3e8, rel=1e-6)
    assert slopes["nbias"] == pytest.approx(3.6e8, rel=1e-6)
    assert rms < 1e-3
    for state, shift in shifts.items():
        assert settled[state] + 3.3e8 * 0.6 + 3.6e8 * 0.3138 == pytest.approx(4.8e9 + shift, abs=10)
    # a pair's settled shift, where the windows alone read the relaxation as well
    assert (settled[1] - settled[2]) / 200e-6 == pytest.approx(1.05e10, rel=1e-9)
    _, slopes, _ = state_fit(relaxing_states(shifts, well_slope=-3.3e8), ["well", "nbias"])
    assert slopes["well"] == pytest.approx(-3.3e8, rel=1e-6)


def test_state_fit_that_fails():
    samples = relaxing_states({0: 0.0, 1: 1e6})
    for sample in samples:
        sample["still"] = 1.037
    with pytest.raises(PhaseNoiseError, match="apart enough"):
        state_fit(samples, ["well", "still"])
    for sample in samples:
        sample["twin"] = 2 * sample["well"]
    with pytest.raises(PhaseNoiseError, match="apart enough"):
        state_fit(samples, ["well", "twin"])
    with pytest.raises(PhaseNoiseError, match="too few"):
        state_fit(samples[:3], ["well", "nbias"])
    samples[4]["frequency"] = float("nan")
    with pytest.raises(PhaseNoiseError, match="non-finite"):
        state_fit(samples, ["well", "nbias"])
    with pytest.raises(KeyError):
        state_fit([{"state": 0, "frequency": 4.8e9}] * 5, ["well"])


def test_inductance_of_a_tank():
    frequency = np.linspace(4e9, 6e9, 201)
    for inductance in (1e-9, 2e-9):
        omega = 2 * np.pi * frequency
        admittance = 1 / 300 + 1j * omega * 0.55e-12 / inductance * 1e-9 + 1 / (1j * omega * inductance)
        assert inductance_from_admittance(frequency, admittance) == pytest.approx(inductance, rel=1e-9)
    with pytest.raises(PhaseNoiseError, match="LC tank"):
        inductance_from_admittance(frequency, np.full(frequency.size, 1 / 300 + 0j))
    with pytest.raises(PhaseNoiseError, match="rise"):
        inductance_from_admittance(frequency[::-1], 1 / (1j * 2 * np.pi * frequency * 1e-9))


def test_spectrum_at_a_point_of_the_sweep():
    axis, values = np.array([1e5, 1e6]), np.array([3.4e-20, 3.5e-21])
    assert spectrum_at(axis, values, 1e5) == 3.4e-20
    assert spectrum_at(axis, values, 1e6) == 3.5e-21
    with pytest.raises(PhaseNoiseError, match="no point"):
        spectrum_at(axis, values, 3e5)
    with pytest.raises(PhaseNoiseError):
        spectrum_at(axis, values[:1], 1e5)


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
