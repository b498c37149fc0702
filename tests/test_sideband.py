import cmath
import math

import numpy as np
import pytest

from bazlc.sideband import SidebandError, read_sidebands, tone_of

# a 400 ns record has 2.5 MHz bins, so the carrier sits half a bin off one
CARRIER = 4.8e9 + 1.25e6
TONE = 20e6
SETTLE = 40e-9


def record(length=400e-9, seed=3):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(1e-12, 3e-12, int(length / 1e-12))
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t[t <= length]


def carrier(t, theta=0.0, m=0.0, modulation=np.sin, harmonics=False, offset=0.0, frequency=CARRIER):
    phase = 2 * np.pi * frequency * t + theta * modulation(2 * np.pi * TONE * t)
    wave = np.sin(phase)
    if harmonics:
        wave = wave + 0.15 * np.sin(3 * phase + 0.3) + 0.04 * np.cos(2 * phase)
    return 0.42 * (1 + m * modulation(2 * np.pi * TONE * t)) * wave + offset


def dbc(ratio):
    return 20 * math.log10(ratio)


def test_small_pm():
    t = record()
    result = read_sidebands(t, carrier(t, theta=1e-3), TONE, SETTLE)
    assert dbc(1e-3 / 2) == pytest.approx(-66.02, abs=0.01)
    assert result.pm_dbc == pytest.approx(dbc(1e-3 / 2), abs=1.0)
    assert result.tone_periods == 7
    assert result.cycles > 1600


def test_larger_pm():
    t = record()
    result = read_sidebands(t, carrier(t, theta=1e-2), TONE, SETTLE)
    assert result.pm_dbc == pytest.approx(dbc(1e-2 / 2), abs=0.2)
    assert result.am_dbc < result.pm_dbc - 40


def test_twice_the_phase_reads_6_db_more():
    t = record()
    single = read_sidebands(t, carrier(t, theta=1e-3), TONE, SETTLE).pm_dbc
    double = read_sidebands(t, carrier(t, theta=2e-3), TONE, SETTLE).pm_dbc
    assert double - single == pytest.approx(6.02, abs=0.2)


def test_pure_am_reads_no_pm():
    t = record()
    result = read_sidebands(t, carrier(t, m=1e-2), TONE, SETTLE)
    assert result.am_dbc == pytest.approx(dbc(1e-2 / 2), abs=0.2)
    assert result.pm_dbc < result.am_dbc - 40


def test_frequency():
    t = record()
    assert read_sidebands(t, carrier(t, theta=1e-3), TONE, SETTLE).frequency == pytest.approx(CARRIER, abs=1e4)


def test_harmonics_and_offset():
    t = record()
    wave = carrier(t, theta=1e-3, m=3e-3, harmonics=True, offset=0.02)
    result = read_sidebands(t, wave, TONE, SETTLE)
    assert result.pm_dbc == pytest.approx(dbc(1e-3 / 2), abs=0.5)
    assert result.am_dbc == pytest.approx(dbc(3e-3 / 2), abs=0.5)


def test_sideband_phases():
    t = record()
    theta = 1e-2

    # theta cos: C_phase = j theta/2, skew-hermitian sidebands
    result = read_sidebands(t, carrier(t, theta=theta, modulation=np.cos), TONE, SETTLE)
    assert cmath.phase(result.c_phase) == pytest.approx(math.pi / 2, abs=0.02)
    assert abs(result.upper - 1j * theta / 2) < 0.02 * theta
    assert abs(result.lower - 1j * theta / 2) < 0.02 * theta

    # theta sin: C_phase = -theta/2
    result = read_sidebands(t, carrier(t, theta=theta, modulation=np.sin), TONE, SETTLE)
    assert abs(result.c_phase + theta / 2) < 0.02 * theta
    assert abs(result.upper + theta / 2) < 0.02 * theta
    assert abs(result.lower - theta / 2) < 0.02 * theta

    # m cos: C_amplitude = m/2, hermitian sidebands
    result = read_sidebands(t, carrier(t, m=theta, modulation=np.cos), TONE, SETTLE)
    assert abs(result.upper - theta / 2) < 0.02 * theta
    assert abs(result.lower - theta / 2) < 0.02 * theta
    assert result.c_phase == pytest.approx((result.upper - result.lower.conjugate()) / 2)
    assert result.c_amplitude == pytest.approx((result.upper + result.lower.conjugate()) / 2)


def test_fewer_than_two_tone_periods():
    t = record(length=90e-9)
    with pytest.raises(SidebandError, match="tone periods"):
        read_sidebands(t, carrier(t, theta=1e-3), TONE, 0.0)
    t = record()
    with pytest.raises(SidebandError, match="tone periods"):
        read_sidebands(t, carrier(t, theta=1e-3), TONE, 320e-9)


def test_fewer_than_50_carrier_cycles():
    t = record(length=110e-9)
    with pytest.raises(SidebandError, match="carrier cycles"):
        read_sidebands(t, carrier(t, theta=1e-3, frequency=240e6), TONE, 0.0)


def test_missing_cycle():
    t = record()
    wave = carrier(t, theta=1e-3)
    gap = (t > 200e-9) & (t < 200e-9 + 1 / CARRIER)
    wave[gap] = 0.42
    with pytest.raises(SidebandError, match="irregular"):
        read_sidebands(t, wave, TONE, SETTLE)


def test_garbled_records():
    t = record()
    wave = carrier(t, theta=1e-3)
    wave[1000] = np.nan
    with pytest.raises(SidebandError, match="non-finite"):
        read_sidebands(t, wave, TONE, SETTLE)
    wave = carrier(t, theta=1e-3)
    with pytest.raises(SidebandError, match="backwards"):
        read_sidebands(t[::-1], wave, TONE, SETTLE)
    with pytest.raises(SidebandError, match="shape"):
        read_sidebands(t, wave[:-1], TONE, SETTLE)


def test_tone_of_a_slow_node():
    t = record()
    slow = 0.7 + 2e3 * t + 3e-3 * np.cos(2 * np.pi * TONE * t - 0.4)
    part = tone_of(t, slow, TONE, SETTLE)
    assert part.amplitude == pytest.approx(3e-3, rel=1e-4)
    assert part.cosine == pytest.approx(3e-3 * math.cos(0.4), rel=1e-3)
    assert part.sine == pytest.approx(3e-3 * math.sin(0.4), rel=1e-3)


def test_command(tone_folder, command):
    result = command("sideband", tone_folder / "tone.raw",
                     "--plus", "v(tp)", "--minus", "v(tn)", "--name", "core",
                     "--plus", "v(rp)", "--minus", "v(rn)", "--name", "ref",
                     "--tone-of", "v(ct)", "--name", "ct",
                     "--tone", "20e6", "--settle", "40e-9", "--reject", "ref", "core")
    assert result.returncode == 0, result.stderr
    figures = result.figures
    assert list(figures) == ["sb_core_dbc", "am_core_dbc", "f_core_ghz", "sb_ref_dbc", "am_ref_dbc",
                             "f_ref_ghz", "ct_20mhz_mv", "rejection_db"]
    assert figures["sb_core_dbc"] == pytest.approx(dbc(1e-3 / 2), abs=0.2)
    assert figures["sb_ref_dbc"] == pytest.approx(dbc(1e-2 / 2), abs=0.2)
    assert figures["am_core_dbc"] < figures["sb_core_dbc"] - 40
    assert figures["rejection_db"] == pytest.approx(20.0, abs=0.3)
    assert figures["f_core_ghz"] == pytest.approx(4.80125, abs=1e-5)
    assert figures["ct_20mhz_mv"] == pytest.approx(3.0, rel=1e-3)


@pytest.mark.parametrize("arguments", [
    ["--plus", "v(tp)", "--minus", "v(xx)", "--name", "core"],
    ["--plus", "v(tp)", "--minus", "v(tn)"],
    ["--plus", "v(tp)", "--name", "core"],
    ["--plus", "v(tp)", "--minus", "v(tn)", "--name", "core", "--reject", "ref", "core"],
    ["--plus", "v(tp)", "--minus", "v(tn)", "--name", "core", "--settle", "330e-9"],
    ["--plus", "v(tp)", "--minus", "v(tn)", "--name", "core", "--tone", "0"],
    ["--plus", "v(tp)", "--minus", "v(tn)", "--name", "core", "--plus", "v(rp)", "--minus", "v(rn)",
     "--name", "core"],
])
def test_command_inputs_that_fail(tone_folder, command, arguments):
    result = command("sideband", tone_folder / "tone.raw", "--tone", "20e6", "--settle", "40e-9", *arguments)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.strip()


def test_command_without_raw_file(tmp_path, command):
    result = command("sideband", tmp_path / "absent.raw", "--tone", "20e6", "--settle", "40e-9",
                     "--plus", "v(tp)", "--minus", "v(tn)", "--name", "core")
    assert result.returncode != 0
    assert "no such raw file" in result.stderr
