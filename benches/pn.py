#!/usr/bin/env python3
"""Estimated phase noise of bazlc at 1 MHz offset, code 4 and mid tuning voltage.

ngspice has no periodic noise analysis and its devices are silent in
transient, so every figure here is an estimate.  The noise factor is taken
from .noise at the quiescent operating point, where the core's gain is above
its average over a cycle, and slow noise at the well, the tail and vbn is
turned into FM through sensitivities measured in transients.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from bazlc import phasenoise, rawfile

HERE = Path(__file__).resolve().parent
OFFSET = 1e6
COIL_INDUCTANCE = 1e-9
WINDOW = (25e-9, 40e-9)
TAIL_STEP = 50e-6
MIN_CYCLES = 50

# The quiescent circuit resonates away from f0, so the carrier noise current must
# agree within 10 % at 50 MHz either side before it is used.
NEAR_CARRIER = 50e6
CARRIER_SPREAD = 0.1

NGSPICE_ERROR = re.compile(
    r"^\s*(error|fatal)\b|error:|aborted|timestep too small|no such (vector|plot|command|parameter)|"
    r"not a valid|undefined parameter|unable to open|cannot|no writable vector|has no ac value|transient op",
    re.IGNORECASE | re.MULTILINE)


class BenchError(Exception):
    pass


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set, so this bench runs only under signoff")
    paths = [Path(os.environ[name]) for name in names[:3]]
    for path in paths[1:]:
        if not path.is_file() or not path.read_text().strip():
            raise BenchError(f"{path} is missing or empty")
    try:
        temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError as error:
        raise BenchError(f"corner setting is not a number ({error})") from None
    return *paths, temperature, vdd


def simulate(template, folder, header, netlist):
    title, body = (HERE / template).read_text().split("\n", 1)
    deck = folder / template
    deck.write_text(f'{title}\n.include "{header}"\n.include "{netlist}"\n{body}')
    for old in folder.glob(f"{deck.stem}_*.raw"):
        old.unlink()

    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True)
    log = deck.with_suffix(".log")
    log.write_text(done.stdout)
    found = NGSPICE_ERROR.search(done.stdout)
    if done.returncode != 0 or found:
        reason = f"'{found.group(0).strip()}'" if found else f"exit {done.returncode}"
        raise BenchError(f"ngspice failed on {deck.name} ({reason}), see {log}")


def oscillation(path):
    plot = rawfile.read(path, ["v(xdut.tp)", "v(xdut.tn)", "v(xdut.xvar.w)", "v(xdut.vbn)"])
    time = plot.axis
    start, stop = WINDOW
    if time[0] > start or time[-1] < stop:
        raise BenchError(f"{path.name} runs from {time[0]:.3g} to {time[-1]:.3g} s and misses the window")
    inside = (time >= start) & (time <= stop)
    span = time[inside][-1] - time[inside][0]
    vdiff = plot["v(xdut.tp)"] - plot["v(xdut.tn)"]

    # rising zero crossings
    rising = np.flatnonzero((vdiff[:-1] < 0) & (vdiff[1:] >= 0))
    slope = (vdiff[rising + 1] - vdiff[rising]) / (time[rising + 1] - time[rising])
    crossings = time[rising] - vdiff[rising] / slope
    crossings = crossings[(crossings >= start) & (crossings <= stop)]
    if crossings.size < MIN_CYCLES:
        raise BenchError(f"{path.name} has {crossings.size} cycles in the window, so it does not oscillate steadily")
    periods = np.diff(crossings)
    if periods.max() > 1.05 * periods.min():
        raise BenchError(f"{path.name} has periods from {periods.min():.4g} to {periods.max():.4g} s")

    return {
        "frequency": (crossings.size - 1) / (crossings[-1] - crossings[0]),
        "amplitude": (vdiff[inside].max() - vdiff[inside].min()) / 2,
        "well": np.trapezoid(plot["v(xdut.xvar.w)"][inside], time[inside]) / span,
        "vbn": np.trapezoid(plot["v(xdut.vbn)"][inside], time[inside]) / span,
    }


def at(frequency, axis, values):
    if not axis[0] <= frequency <= axis[-1]:
        raise BenchError(f"{frequency:.4g} Hz lies outside the sweep from {axis[0]:.4g} to {axis[-1]:.4g} Hz")
    return float(np.interp(frequency, axis, values))


def estimate(folder, temperature, vdd):
    figures = {}

    # frequency and amplitude
    base = oscillation(folder / "pn_tran_base.raw")
    f0 = base["frequency"]
    figures["f0_ghz"] = f0 / 1e9
    figures["v0_v"] = base["amplitude"]

    # copies at the oscillator's operating point
    names = ["v(xdut.ct)", "v(qct)", "v(xdut.tail)", "v(t2out)", "v(xdut.nbias)", "v(qnbias)", "v(en)"]
    point = rawfile.read(folder / "pn_noise_op.raw", names)
    if point["v(en)"][0] < 0.9 * vdd:
        raise BenchError(f"enable is at {point['v(en)'][0]:.3f} V in the operating point")
    for own, copy in zip(names[0:6:2], names[1:6:2]):
        if abs(point[own][0] - point[copy][0]) > 1e-3:
            raise BenchError(f"{copy} is {point[copy][0]:.4f} V but {own} is {point[own][0]:.4f} V")

    # loaded tank, with Q taken as Rp over the coil's reactance at f0
    tank = rawfile.read(folder / "pn_noise_tank.raw", ["v(qp)", "v(qn)"], keep_complex=True)
    admittance = 1 / (tank["v(qp)"] - tank["v(qn)"])
    rp = 1 / at(f0, tank.axis.real, admittance.real)
    q = rp / (2 * math.pi * f0 * COIL_INDUCTANCE)
    figures["rp_ohm"] = rp
    figures["q"] = q

    # tank noise current at the carrier
    impedance = rawfile.read(folder / "pn_noise_z.raw", ["v(xdut.tp)", "v(xdut.tn)"], keep_complex=True)
    noise = rawfile.read(folder / "pn_noise_sv.raw", ["onoise_spectrum"])
    axis = impedance.axis.real
    if axis.shape != noise.axis.shape or not np.allclose(axis, noise.axis.real, rtol=1e-9):
        raise BenchError("the impedance and noise sweeps differ in frequency")
    current = noise["onoise_spectrum"] ** 2 / np.abs(impedance["v(xdut.tp)"] - impedance["v(xdut.tn)"]) ** 2
    near = [at(f0 + step, axis, current) for step in (-NEAR_CARRIER, 0, NEAR_CARRIER)]
    if max(near) > (1 + CARRIER_SPREAD) * min(near):
        raise BenchError(f"tank noise current runs from {min(near):.4g} to {max(near):.4g} A^2/Hz near f0")
    factor = phasenoise.noise_factor(near[1], rp, temperature)
    figures["f_noise"] = factor

    leeson = phasenoise.leeson_dbc(temperature, factor, q, base["amplitude"], rp, f0, OFFSET)
    figures["l_1mhz_leeson_dbc"] = leeson

    # sensitivities from pairs of pushed runs
    runs = {name: [oscillation(folder / f"pn_tran_{name}_{side}.raw") for side in ("up", "down")]
            for name in ("well", "tail", "vbn")}
    sensitivities = {}
    for name, (up, down) in runs.items():
        pushed = 2 * TAIL_STEP if name == "tail" else up[name] - down[name]
        sensitivities[name] = (up["frequency"] - down["frequency"]) / pushed

    # slow noise turned into fm
    terms = []
    for name in ("well", "tail", "vbn"):
        plot = rawfile.read(folder / f"pn_noise_{name}.raw", ["onoise_spectrum"])
        spectrum = at(OFFSET, plot.axis.real, plot["onoise_spectrum"] ** 2)
        term = phasenoise.fm_term_dbc(sensitivities[name], spectrum, OFFSET)
        figures[f"k_{name}"] = sensitivities[name]
        figures[f"s_{name}"] = spectrum
        figures[f"l_{name}_dbc"] = term
        terms.append(term)
    figures["l_1mhz_fm_dbc"] = phasenoise.power_sum_dbc(terms)
    figures["l_1mhz_dbc"] = phasenoise.power_sum_dbc([leeson, *terms])
    return figures


def main():
    try:
        folder, header, netlist, temperature, vdd = environment()
        simulate("pn_tran.spice", folder, header, netlist)
        simulate("pn_noise.spice", folder, header, netlist)
        figures = estimate(folder, temperature, vdd)
        bad = [name for name, value in figures.items() if not math.isfinite(value)]
        if bad:
            raise BenchError(f"{', '.join(bad)} not finite")
    except (BenchError, rawfile.RawFileError, phasenoise.PhaseNoiseError) as error:
        print(f"pn: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
