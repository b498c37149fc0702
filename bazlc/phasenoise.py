"""Phase-noise estimate: the Leeson term and low-frequency noise turned into FM.

ngspice has no periodic noise analysis, so every figure here is an estimate
built from .noise densities and small-signal sensitivities.
"""

import argparse
import math
import sys

import numpy as np

from bazlc import rawfile

BOLTZMANN = 1.380649e-23


class PhaseNoiseError(Exception):
    """Inputs that give no defined phase-noise estimate."""


def _positive(**values):
    for name, value in values.items():
        if not (math.isfinite(value) and value > 0):
            raise PhaseNoiseError(f"{name} must be positive and finite, got {value}")


def _db(ratio):
    return 10 * math.log10(ratio)


def noise_factor(density, rp, temperature):
    """F = total tank noise current density (A^2/Hz) over 4kT/Rp."""
    _positive(density=density, rp=rp, temperature=temperature)
    return density / (4 * BOLTZMANN * temperature / rp)


def leeson_dbc(temperature, f, q, v0, rp, f0, offset):
    """The specification's Leeson form kTF/(2 Q^2 P_sig) (f0/df)^2, dBc/Hz.

    P_sig = V0^2/(2 Rp) is the power in the tank, with V0 the differential
    peak and Rp the differential parallel resistance.  Note that this form is
    6 dB above the simplified Leeson expression of "Oscillator phase noise"
    (M. Rodwell, UCSB ECE 145B / 218B notes), section "Our phase noise model
    compared to Leeson (1)", which has 8 Q^2 in place of 2 Q^2.
    """
    _positive(temperature=temperature, f=f, q=q, v0=v0, rp=rp, f0=f0, offset=offset)
    p_sig = v0**2 / (2 * rp)
    return _db(BOLTZMANN * temperature * f / (2 * q**2 * p_sig) * (f0 / offset) ** 2)


def fm_term_dbc(sensitivity, density, offset):
    """Narrowband FM from a slow noise source, K^2 S / (2 df^2), dBc/Hz.

    The sensitivity K is in Hz per unit of the source and the density S is
    one-sided in unit^2/Hz at the offset.  A source of rms x in 1 Hz gives a
    peak phase K x sqrt(2)/df, and each sideband is (theta/2)^2 of the
    carrier as in "Oscillator phase noise", section "Oscillator Phase
    Modulation Only".
    """
    _positive(density=density, offset=offset)
    if not (math.isfinite(sensitivity) and sensitivity != 0):
        raise PhaseNoiseError(f"sensitivity must be finite and non-zero, got {sensitivity}")
    return _db(sensitivity**2 * density / (2 * offset**2))


def power_sum_dbc(terms):
    """Power sum of terms given in dB."""
    terms = list(terms)
    if not terms:
        raise PhaseNoiseError("no terms to sum")
    if not all(math.isfinite(term) for term in terms):
        raise PhaseNoiseError(f"non-finite term among {terms}")
    return _db(sum(10 ** (term / 10) for term in terms))


def rising_crossings(time, values):
    """Times at which a sampled waveform crosses zero upwards, by linear interpolation."""
    time, values = _samples(time, values)
    rising = np.flatnonzero((values[:-1] < 0) & (values[1:] >= 0))
    slope = (values[rising + 1] - values[rising]) / (time[rising + 1] - time[rising])
    return time[rising] - values[rising] / slope


def crossing_frequency(crossings):
    """Frequency from a least-squares line through successive crossing times."""
    crossings = np.asarray(crossings, dtype=float)
    if crossings.ndim != 1 or crossings.size < 3:
        raise PhaseNoiseError("a frequency needs at least three crossings")
    if not (np.all(np.isfinite(crossings)) and np.all(np.diff(crossings) > 0)):
        raise PhaseNoiseError("crossing times must be finite and rise")
    period = np.polyfit(np.arange(crossings.size), crossings, 1)[0]
    return 1 / period


def mean_between(time, values, start, stop):
    """Time average of a sampled waveform from start to stop, interpolating at both ends."""
    time, values = _samples(time, values)
    if not time[0] <= start < stop <= time[-1]:
        raise PhaseNoiseError(f"{start:.4g} to {stop:.4g} s is not inside the record")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.trapezoid(v, t) / (stop - start))


def state_fit(samples, slow):
    """Each state's frequency with its slow states taken out, and the slopes against them.

    samples are short windows, each a dict with the state it belongs to, its
    frequency and the mean of every slow state named in slow.  Within a state
    the push is fixed and only the slow states move (the well filter relaxing
    after a step of the tank's common mode), so the model is a frequency of its
    own for every state plus one slope for each slow state, fitted by least
    squares.
    Returns the states' frequencies at zero slow states, the slopes, and the
    rms residual in Hz.
    """
    states = sorted({sample["state"] for sample in samples})
    if len(samples) < len(states) + len(slow) + 2:
        raise PhaseNoiseError(f"{len(samples)} windows are too few for {len(states)} states and {len(slow)} slopes")
    matrix = np.zeros((len(samples), len(states) + len(slow)))
    frequency = np.empty(len(samples))
    for row, sample in enumerate(samples):
        matrix[row, states.index(sample["state"])] = 1
        matrix[row, len(states):] = [sample[name] for name in slow]
        frequency[row] = sample["frequency"]
    if not (np.all(np.isfinite(matrix)) and np.all(np.isfinite(frequency))):
        raise PhaseNoiseError("windows hold non-finite values")
    # each slope needs its slow state to move within states, and apart from the others
    if slow:
        values = matrix[:, len(states):]
        means = matrix[:, :len(states)] @ np.linalg.lstsq(matrix[:, :len(states)], values, rcond=None)[0]
        spread = values - means
        scale = np.sqrt(np.mean(spread**2, axis=0))
        if np.any(scale <= 1e-9 * np.abs(values).max(axis=0)) or np.linalg.matrix_rank(spread / scale) < len(slow):
            raise PhaseNoiseError("the slow states do not move within states apart enough to give their slopes")
    solution, *_ = np.linalg.lstsq(matrix, frequency, rcond=None)
    residual = frequency - matrix @ solution
    return (dict(zip(states, solution[:len(states)].tolist())), dict(zip(slow, solution[len(states):].tolist())),
            float(np.sqrt(np.mean(residual**2))))


def sensitivity(up, down, slopes=None):
    """Frequency per unit of push from two pushed windows, with slow states taken out.

    up and down hold each window's frequency, push and the slow states named
    in slopes.  A slow state that settles to the same value whatever the push
    has its difference between the windows times its slope (Hz per unit of
    that state) taken out.
    """
    slopes = slopes or {}
    names = ["frequency", "push", *slopes]
    values = [up[name] for name in names] + [down[name] for name in names] + list(slopes.values())
    if not all(math.isfinite(value) for value in values):
        raise PhaseNoiseError(f"non-finite value among {values}")
    if up["push"] == down["push"]:
        raise PhaseNoiseError("the two windows have the same push")
    shift = up["frequency"] - down["frequency"]
    for name, slope in slopes.items():
        shift -= slope * (up[name] - down[name])
    return shift / (up["push"] - down["push"])


def inductance_from_admittance(frequency, admittance):
    """Tank inductance from a least-squares fit of w Im(Y) = w^2 C - 1/L over a sweep."""
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    frequency, _ = _sweep(frequency, np.abs(admittance))
    omega = 2 * math.pi * frequency
    slope, intercept = np.polyfit(omega**2, omega * admittance.imag, 1)
    if not (slope > 0 and intercept < 0):
        raise PhaseNoiseError("the sweep does not look like a parallel LC tank")
    return -1 / intercept


def spectrum_at(axis, values, frequency):
    """A density at one frequency of its sweep, which must hold that frequency as a point."""
    axis, values = _samples(axis, values)
    found = np.flatnonzero(np.isclose(axis, frequency, rtol=1e-6, atol=0))
    if found.size != 1:
        raise PhaseNoiseError(f"the sweep has no point at {frequency:.4g} Hz")
    return float(values[found[0]])


def q_from_bandwidth(frequency, magnitude):
    """Resonance and Q = f0 / (3 dB bandwidth) of a sampled |Z|(f)."""
    frequency, magnitude = _sweep(frequency, magnitude)
    peak = int(np.argmax(magnitude))
    if peak in (0, len(frequency) - 1):
        raise PhaseNoiseError("the |Z| peak lies at the end of the sweep")
    level = magnitude[peak] / math.sqrt(2)
    below = np.flatnonzero(magnitude[:peak] < level)
    above = peak + np.flatnonzero(magnitude[peak:] < level)
    if below.size == 0 or above.size == 0:
        raise PhaseNoiseError("the sweep does not reach both 3 dB points")
    low, high = below[-1], above[0]
    f_low = np.interp(level, magnitude[low:low + 2], frequency[low:low + 2])
    f_high = np.interp(level, magnitude[high - 1:high + 1][::-1], frequency[high - 1:high + 1][::-1])
    f0 = math.sqrt(f_low * f_high)
    return f0, f0 / (f_high - f_low)


def q_from_phase_slope(frequency, phase):
    """Resonance and Q = (f0/2) |d phase/d f| at the zero of the phase of Z(f), phase in radians."""
    frequency, phase = _sweep(frequency, phase)
    positive = phase >= 0
    zeros = np.flatnonzero(positive[:-1] != positive[1:])
    if zeros.size != 1:
        raise PhaseNoiseError(f"the phase crosses zero {zeros.size} times, exactly once is needed")
    j = zeros[0]
    slope = (phase[j + 1] - phase[j]) / (frequency[j + 1] - frequency[j])
    f0 = frequency[j] - phase[j] / slope
    return f0, f0 / 2 * abs(slope)


def _samples(axis, values, least=2, what="samples"):
    axis = np.asarray(axis, dtype=float)
    values = np.asarray(values, dtype=float)
    if axis.ndim != 1 or axis.shape != values.shape or axis.size < least:
        raise PhaseNoiseError(f"{what} need at least {least} points, with axis and values of equal length")
    if not (np.all(np.isfinite(axis)) and np.all(np.isfinite(values))):
        raise PhaseNoiseError(f"{what} hold non-finite values")
    if not np.all(np.diff(axis) > 0):
        raise PhaseNoiseError(f"the axis of {what} must rise")
    return axis, values


def _sweep(frequency, values):
    return _samples(frequency, values, least=5, what="sweeps")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bazlc.phasenoise", description=__doc__.splitlines()[0])
    parser.add_argument("--name", required=True, help="figure prefix, for example 1mhz")
    parser.add_argument("--f0", type=float, required=True, help="oscillation frequency, Hz")
    parser.add_argument("--offset", type=float, required=True, help="offset from the carrier, Hz")
    parser.add_argument("--temp-c", type=float, required=True, help="temperature, degrees C")
    parser.add_argument("--v0", type=float, required=True, help="differential peak amplitude, V")
    parser.add_argument("--rp", type=float, required=True, help="differential parallel resistance, ohms")
    quality = parser.add_mutually_exclusive_group(required=True)
    quality.add_argument("--q", type=float, help="tank quality factor")
    quality.add_argument("--impedance", metavar="RAW",
                         help="ac raw file of the tank driven by 1 A differentially, Q from the phase slope")
    parser.add_argument("--plus", default=None, help="positive tank node in the ac raw file")
    parser.add_argument("--minus", default=None, help="negative tank node in the ac raw file")
    factor = parser.add_mutually_exclusive_group(required=True)
    factor.add_argument("--noise-factor", type=float)
    factor.add_argument("--noise-density", type=float, help="total tank noise current density, A^2/Hz")
    parser.add_argument("--fm", nargs=2, type=float, action="append", default=[], metavar=("K", "S"),
                        help="FM source: sensitivity in Hz per unit and one-sided density in unit^2/Hz")
    args = parser.parse_args(argv)

    try:
        temperature = args.temp_c + 273.15
        if args.q is not None:
            q = args.q
        else:
            if not (args.plus and args.minus):
                parser.error("--impedance needs --plus and --minus")
            plot = rawfile.read(args.impedance, [args.plus, args.minus], keep_complex=True)
            z = plot[args.plus] - plot[args.minus]
            _, q = q_from_phase_slope(plot.axis.real, np.unwrap(np.angle(z)))
        if args.noise_factor is not None:
            f = args.noise_factor
        else:
            f = noise_factor(args.noise_density, args.rp, temperature)

        leeson = leeson_dbc(temperature, f, q, args.v0, args.rp, args.f0, args.offset)
        figures = [(f"l_{args.name}_leeson_dbc", leeson)]
        terms = [leeson]
        if args.fm:
            fm = power_sum_dbc(fm_term_dbc(k, s, args.offset) for k, s in args.fm)
            figures.append((f"l_{args.name}_fm_dbc", fm))
            terms.append(fm)
        figures = [(f"l_{args.name}_dbc", power_sum_dbc(terms))] + figures + [("q", q), ("f_noise", f)]
    except (rawfile.RawFileError, PhaseNoiseError) as error:
        print(f"bazlc.phasenoise: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
