"""Cubic fit of the core's DC I-V curve and the amplitude it predicts.

The model is the cubic negative-conductance oscillator of "Oscillator phase
noise" (M. Rodwell, UCSB ECE 145B / 218B notes), section "Oscillator model:
idealized", with the tank loss 1/Rp added to a1.
"""

import argparse
import math
import re
import sys
from dataclasses import dataclass

import numpy as np

from bazlc import rawfile


class FitError(Exception):
    """A fit that cannot be made or that predicts no oscillation."""


@dataclass
class CoreFit:
    a0: float
    a1: float
    a2: float
    a3: float
    points: int

    @property
    def a2_a1(self):
        return self.a2 / self.a1


def fit_cubic(v, i, vmax):
    """Least-squares fit of i = a0 + a1 v + a2 v^2 + a3 v^3 over |v| <= vmax."""
    v = np.asarray(v, dtype=float)
    i = np.asarray(i, dtype=float)
    if v.shape != i.shape or v.ndim != 1:
        raise FitError(f"drive and current differ in shape ({v.shape}, {i.shape})")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(i))):
        raise FitError("drive or current holds non-finite values")
    if not vmax > 0:
        raise FitError(f"fit window vmax must be positive, got {vmax}")

    inside = np.abs(v) <= vmax
    v, i = v[inside], i[inside]
    if np.unique(v).size < 8:
        raise FitError(f"only {np.unique(v).size} distinct drive points within |v| <= {vmax} V")
    if not (v.min() < -vmax / 2 and v.max() > vmax / 2):
        raise FitError(f"drive spans {v.min():.3g} to {v.max():.3g} V, short of +-{vmax / 2:.3g} V")

    # normalize the drive so that the columns are of equal size
    x = v / vmax
    columns = np.vstack([x**0, x, x**2, x**3]).T
    coefficients, _, rank, _ = np.linalg.lstsq(columns, i, rcond=None)
    if rank < 4:
        raise FitError("drive points do not determine a cubic")
    a0, a1, a2, a3 = coefficients / vmax ** np.arange(4)
    if a1 == 0:
        raise FitError("a1 is exactly zero, a2/a1 is undefined")
    return CoreFit(float(a0), float(a1), float(a2), float(a3), int(v.size))


def amplitude(a1, a3, rp):
    """Differential peak amplitude V0 = sqrt(-4 (a1 + 1/Rp) / (3 a3))."""
    if not rp > 0:
        raise FitError(f"Rp must be positive, got {rp}")
    net = a1 + 1 / rp
    if net >= 0:
        raise FitError(f"a1 + 1/Rp = {net:.4g} S is not negative, the core does not start")
    if not a3 > 0:
        raise FitError(f"a3 = {a3:.4g} A/V^3 is not positive, the cubic model does not limit")
    return math.sqrt(-4 * net / (3 * a3))


_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def rp_from_log(path, name="rp_ohm"):
    """The single value of a 'name = number' line of a log."""
    try:
        text = open(path, encoding="utf-8", errors="replace").read()
    except OSError as error:
        raise FitError(f"cannot read {path} ({error})") from error
    lines = [line for line in text.splitlines() if re.match(rf"\s*{name}\s*=", line)]
    if not lines:
        raise FitError(f"{path}: no '{name} = ' line")
    values = set()
    for line in lines:
        match = re.fullmatch(rf"\s*{name}\s*=\s*({_NUMBER})\s*", line)
        if not match:
            raise FitError(f"{path}: garbled line {line.strip()!r}")
        values.add(float(match.group(1)))
    if len(values) != 1:
        raise FitError(f"{path}: {name} is given {len(values)} different values")
    return values.pop()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bazlc.fit", description=__doc__.splitlines()[0])
    parser.add_argument("raw")
    parser.add_argument("--drive", required=True, help="differential drive vector, volts")
    parser.add_argument("--current", required=True, help="current vector, amps")
    parser.add_argument("--sign", type=float, required=True, choices=(1.0, -1.0),
                        help="factor that turns the current into the current drawn by the core")
    parser.add_argument("--vmax", type=float, required=True, help="fit window |v| <= vmax, volts")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--rp", type=float, help="differential tank parallel resistance, ohms")
    source.add_argument("--rp-log", help="log holding a line 'rp_ohm = NUMBER'")
    args = parser.parse_args(argv)

    try:
        plot = rawfile.read(args.raw, [args.drive, args.current])
        rp = args.rp if args.rp is not None else rp_from_log(args.rp_log)
        fit = fit_cubic(plot[args.drive], args.sign * plot[args.current], args.vmax)
        v0 = amplitude(fit.a1, fit.a3, rp)
    except (rawfile.RawFileError, FitError) as error:
        print(f"bazlc.fit: {error}", file=sys.stderr)
        return 1

    for name, value in (("a1", fit.a1), ("a2", fit.a2), ("a3", fit.a3),
                        ("a2_a1", fit.a2_a1), ("v0_pred_v", v0)):
        print(f"{name} = {value:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
