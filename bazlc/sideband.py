"""Tone sidebands of an oscillator, read from zero crossings and the envelope.

An FFT of a few tone periods leaks the carrier into the sideband bins when
the carrier falls between bins, so the phase is taken from interpolated
zero-crossing times and the amplitude from the peak of each half cycle, and
both are fitted at the tone frequency by least squares over a whole number
of tone periods.  The AM and PM decomposition follows "Oscillator phase
noise" (M. Rodwell, UCSB ECE 145B / 218B notes), section "Oscillator
Amplitude and Phase Modulation".
"""

import argparse
import math
import re
import sys
from dataclasses import dataclass

import numpy as np

from bazlc import rawfile

MIN_TONE_PERIODS = 2
MIN_CARRIER_CYCLES = 50


class SidebandError(Exception):
    """A record that cannot give a decided sideband."""


@dataclass
class Tone:
    """x(t) = cosine * cos(2 pi fm t) + sine * sin(2 pi fm t), t as in the record."""

    cosine: float
    sine: float

    @property
    def amplitude(self):
        return math.hypot(self.cosine, self.sine)


@dataclass
class Sidebands:
    """Carrier frequency and the phase and relative amplitude at the tone.

    With v(t) = V (1 + A(t)) cos(2 pi f0 t + theta(t)), A = Ac cos + As sin and
    theta = thc cos + ths sin at the tone, the spectrum normalized to the
    carrier has

        C_amplitude = Ac/2 + j As/2     C_phase = -ths/2 + j thc/2
        C_upper = C_amplitude + C_phase
        C_lower = conj(C_amplitude) - conj(C_phase)

    so C_phase = (C_upper - conj(C_lower))/2 and
    C_amplitude = (C_upper + conj(C_lower))/2.  Phases refer to the record's
    own time origin.
    """

    frequency: float
    theta: Tone
    envelope: Tone
    cycles: int
    tone_periods: int

    @property
    def c_amplitude(self):
        return complex(self.envelope.cosine, self.envelope.sine) / 2

    @property
    def c_phase(self):
        return complex(-self.theta.sine, self.theta.cosine) / 2

    @property
    def upper(self):
        return self.c_amplitude + self.c_phase

    @property
    def lower(self):
        return self.c_amplitude.conjugate() - self.c_phase.conjugate()

    @property
    def pm_dbc(self):
        """Each PM sideband against the carrier, (theta_p/2)^2 in dB."""
        return _dbc(abs((self.upper - self.lower.conjugate()) / 2), "phase")

    @property
    def am_dbc(self):
        """Each AM sideband against the carrier, (m/2)^2 in dB."""
        return _dbc(abs((self.upper + self.lower.conjugate()) / 2), "amplitude")


def _dbc(ratio, kind):
    if not ratio > 0:
        raise SidebandError(f"no {kind} modulation found at the tone")
    return 20 * math.log10(ratio)


def window(t, tone, settle):
    """Start, stop and count of the whole tone periods after settle."""
    period = 1 / tone
    start = max(settle, t[0])
    count = math.floor((t[-1] - start) / period + 1e-9)
    if count < MIN_TONE_PERIODS:
        raise SidebandError(f"{(t[-1] - start) / period:.2f} tone periods after settling, "
                            f"at least {MIN_TONE_PERIODS} are needed")
    return start, start + count * period, count


def fit_tone(times, values, tone, weights=None):
    """Least-squares fit of c0 + c1 t + A cos(2 pi fm t) + B sin(2 pi fm t)."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    angle = 2 * np.pi * tone * times
    columns = np.vstack([np.ones_like(times), (times - times.mean()) * tone,
                         np.cos(angle), np.sin(angle)]).T
    if weights is not None:
        root = np.sqrt(weights)
        columns, values = columns * root[:, None], values * root
    solution, _, rank, _ = np.linalg.lstsq(columns, values, rcond=None)
    if rank < 4:
        raise SidebandError("samples do not determine the tone")
    return Tone(float(solution[2]), float(solution[3]))


def crossings(t, v, rising=True):
    """Zero-crossing times, from a cubic through the four nearest samples."""
    below = v < 0
    if rising:
        index = np.flatnonzero(below[:-1] & ~below[1:])
    else:
        index = np.flatnonzero(~below[:-1] & below[1:])
    index = index[(index >= 1) & (index <= len(t) - 3)]

    step = t[index + 1] - t[index]
    linear = -v[index] / (v[index + 1] - v[index])

    # local cubic in the step-normalized time s, root by newton from the linear guess
    s = (t[index[:, None] + np.arange(-1, 3)] - t[index, None]) / step[:, None]
    vandermonde = s[:, :, None] ** np.arange(4)
    coefficients = np.linalg.solve(vandermonde, v[index[:, None] + np.arange(-1, 3), None])[:, :, 0]
    root = linear.copy()
    for _ in range(4):
        value = ((coefficients[:, 3] * root + coefficients[:, 2]) * root + coefficients[:, 1]) * root \
            + coefficients[:, 0]
        slope = (3 * coefficients[:, 3] * root + 2 * coefficients[:, 2]) * root + coefficients[:, 1]
        root = root - np.divide(value, slope, out=np.zeros_like(value), where=slope != 0)

    # a root that wanders off its own step is noise, so the linear point is kept
    good = np.isfinite(root) & (root >= 0) & (root <= 1)
    root = np.where(good, root, linear)
    return t[index] + root * step


def _peaks(t, v, edges):
    times, values = [], []
    magnitude = np.abs(v)
    bounds = np.searchsorted(t, edges)
    for first, last in zip(bounds[:-1], bounds[1:]):
        if last - first < 3:
            raise SidebandError("fewer than three samples in a half cycle")
        j = first + int(np.argmax(magnitude[first:last]))
        y0, y1, y2 = magnitude[j - 1:j + 2]
        d0, d2 = t[j - 1] - t[j], t[j + 1] - t[j]
        curvature = ((y2 - y1) / d2 - (y0 - y1) / d0) / (d2 - d0)
        slope = (y0 - y1) / d0 - curvature * d0
        offset = -slope / (2 * curvature) if curvature < 0 else 0.0
        if not d0 <= offset <= d2:
            offset = 0.0
        times.append(t[j] + offset)
        values.append(y1 + slope * offset + curvature * offset**2)
    return np.array(times), np.array(values)


def read_sidebands(t, v, tone, settle):
    """Sidebands of v(t) at the tone, over whole tone periods after settle."""
    t, v = _checked(t, v)
    start, stop, periods = window(t, tone, settle)

    # remove the differential offset, which would turn AM into crossing-time shifts
    inside = (t >= start) & (t <= stop)
    v = v - _mean(t[inside], v[inside])

    rising = crossings(t, v, rising=True)
    rising = rising[(rising >= start) & (rising <= stop)]
    if rising.size < MIN_CARRIER_CYCLES:
        raise SidebandError(f"{rising.size} carrier cycles in the window, "
                            f"at least {MIN_CARRIER_CYCLES} are needed")
    k = np.arange(rising.size)
    period, origin = np.polyfit(k, rising, 1)
    if not np.all(np.abs(np.diff(rising) / period - 1) < 0.25):
        raise SidebandError("irregular zero crossings, a cycle is missing or doubled")
    theta = -2 * np.pi / period * (rising - k * period - origin)

    edges = np.sort(np.concatenate([rising, crossings(t, v, rising=False)]))
    edges = edges[(edges >= start - period) & (edges <= stop + period)]
    peak_times, peaks = _peaks(t, v, edges)
    keep = (peak_times >= start) & (peak_times <= stop)
    peak_times, peaks = peak_times[keep], peaks[keep]
    envelope = peaks / peaks.mean() - 1

    return Sidebands(1 / period, fit_tone(rising, theta, tone),
                     fit_tone(peak_times, envelope, tone), int(rising.size), periods)


def _mean(t, v):
    area = np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2
    return area / (t[-1] - t[0])


def tone_of(t, x, tone, settle):
    """Tone part of a slow signal over whole tone periods after settle."""
    t, x = _checked(t, x)
    start, stop, periods = window(t, tone, settle)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 8 * periods:
        raise SidebandError(f"only {np.count_nonzero(inside)} samples over {periods} tone periods")
    times = t[inside]
    weights = np.gradient(times)
    return fit_tone(times, x[inside], tone, weights)


def _checked(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise SidebandError(f"time and signal differ in shape ({t.shape}, {v.shape})")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise SidebandError("record holds non-finite values")
    if np.any(np.diff(t) < 0):
        raise SidebandError("time runs backwards in the record")
    distinct = np.concatenate([[True], np.diff(t) > 0])
    return t[distinct], v[distinct]


class _InOrder(argparse.Action):
    def __call__(self, parser, namespace, values, option_string=None):
        items = getattr(namespace, "items", None) or []
        items.append((self.dest, values))
        namespace.items = items


def _groups(items):
    groups, current = [], {}
    for key, value in items:
        if key in current:
            raise SidebandError(f"--{key.replace('_', '-')} given twice before --name")
        current[key] = value
        if key != "name":
            continue
        if not re.fullmatch(r"[A-Za-z0-9_]+", value):
            raise SidebandError(f"--name {value!r} must be letters, digits and underscores")
        if "tone_of" in current and "plus" not in current:
            groups.append(current)
        elif "plus" in current and "minus" in current and "tone_of" not in current:
            groups.append(current)
        else:
            raise SidebandError(f"--name {value} needs --plus and --minus, or --tone-of")
        current = {}
    if current:
        raise SidebandError("options after the last --name")
    if not groups:
        raise SidebandError("nothing to read, give --plus/--minus/--name or --tone-of/--name")
    names = [group["name"] for group in groups]
    if len(set(names)) != len(names):
        raise SidebandError("a --name is used twice")
    return groups


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bazlc.sideband", description=__doc__.splitlines()[0])
    parser.add_argument("raw")
    parser.add_argument("--tone", type=float, required=True, help="tone frequency, Hz")
    parser.add_argument("--settle", type=float, required=True, help="start of the window, s")
    parser.add_argument("--plus", action=_InOrder, help="positive side of a carrier")
    parser.add_argument("--minus", action=_InOrder, help="negative side of a carrier or of a --tone-of")
    parser.add_argument("--tone-of", action=_InOrder, help="slow signal whose tone part is wanted")
    parser.add_argument("--name", action=_InOrder, help="closes a group of the options above")
    parser.add_argument("--reject", nargs=2, metavar=("REFERENCE", "SUBJECT"),
                        help="also print rejection_db = sb_REFERENCE - sb_SUBJECT")
    args = parser.parse_args(argv)

    try:
        if not args.tone > 0:
            raise SidebandError("--tone must be positive")
        groups = _groups(getattr(args, "items", None) or [])
        names = sorted({group[key] for group in groups for key in ("plus", "minus", "tone_of") if key in group})
        plot = rawfile.read(args.raw, names)
        if plot.axis_name.lower() != "time":
            raise SidebandError(f"{args.raw}: plot {plot.name!r} is not a transient")

        label = f"{args.tone / 1e6:g}mhz".replace(".", "p")
        figures, pm = [], {}
        for group in groups:
            name = group["name"]
            if "tone_of" in group:
                signal = plot[group["tone_of"]] - (plot[group["minus"]] if "minus" in group else 0)
                part = tone_of(plot.axis, signal, args.tone, args.settle)
                figures.append((f"{name}_{label}_mv", 1e3 * part.amplitude))
                continue
            result = read_sidebands(plot.axis, plot[group["plus"]] - plot[group["minus"]],
                                    args.tone, args.settle)
            pm[name] = result.pm_dbc
            figures += [(f"sb_{name}_dbc", result.pm_dbc), (f"am_{name}_dbc", result.am_dbc),
                        (f"f_{name}_ghz", result.frequency / 1e9)]

        if args.reject:
            reference, subject = args.reject
            missing = [name for name in args.reject if name not in pm]
            if missing:
                raise SidebandError(f"--reject names {', '.join(missing)}, which are not carriers read here")
            figures.append(("rejection_db", pm[reference] - pm[subject]))
    except (rawfile.RawFileError, SidebandError) as error:
        print(f"bazlc.sideband: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
