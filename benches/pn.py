#!/usr/bin/env python3
"""Estimated phase noise of bazlc and of the NMOS-only reference core, at 100 kHz and 1 MHz offset.

ngspice has no periodic noise analysis and its devices are silent in
transient, so every figure here is an estimate.  The noise factor is taken
from .noise at the quiescent operating point, where the core's gain is above
its average over a cycle.  Slow noise at the well, the tail, vbn and in each
core device is turned into FM through sensitivities measured in one transient
per core, in which the pushes are applied one after another.
"""

import argparse
import math
import os
import re
import subprocess
import sys
import threading
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from bazlc import phasenoise, rawfile

HERE = Path(__file__).resolve().parent
OFFSETS = {"1mhz": 1e6, "100khz": 1e5}
# the band is 4.6 to 5.0 GHz, so a window with fewer cycles than this is not a steady oscillation
MIN_FREQUENCY = 3.5e9

# schedule
# vbn and the tail mirror's gate are held at their operating-point values, and the well is clamped to vtune
# until RELEASE, so the first window at START sees a settled oscillator. Each push then lasts STATE. The well
# filter is still relaxing in it, so every state is read in short windows from SKIP after its step, and
# state_fit() takes the well out with one slope fitted over all states.
RELEASE = 70e-9
START = 100e-9
WINDOW = 10e-9
STATE = 20e-9
SKIP = 7.5e-9
PIECE = 2.5e-9
EDGE = 100e-12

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


@dataclass
class Side:
    """One side of a device pair, found in its subcircuit by model, gate net and the nets of drain and source.

    Found by nets rather than by name, so that an extracted cell's fingers count too.
    """

    model: str
    gate: str
    ends: frozenset


@dataclass
class Source:
    """One slow noise source: its push in the transient and where .noise gives its density."""

    name: str
    push: float
    density: object
    devices: int = 1


@dataclass
class Core:
    prefix: str
    tran: str
    noise: str
    subckt: str
    copy: str
    tank: tuple
    slow: dict
    target: str
    held: dict
    sources: list


# The complementary core's well is pushed through vtune, so its settled value is known. The reference's
# well filter returns to vdd, not to the tank's common mode, so its slope alone gives the well's term.
COMPLEMENTARY = Core(
    prefix="", tran="pn_tran", noise="pn_noise", subckt="core", copy="xcore2",
    tank=("v(xdut.tp)", "v(xdut.tn)"),
    slow={"well": "v(xdut.xvar.w)", "vbn": "v(xdut.vbn)"},
    target="v(vtunep)",
    held={"nbiasset": "v(xdut.nbias)", "vbnset": "v(xdut.vbn)"},
    sources=[
        # The nmos pair moves the frequency least, so it is pushed hardest and first, after the quiet base.
        Source("nmos", 200e-6, Side("sg13_lv_nmos", "gn1", frozenset({"tp", "tail"})), devices=2),
        Source("pmos", 100e-6, Side("sg13_lv_pmos", "tn", frozenset({"tp", "vdd"})), devices=2),
        Source("trim0", 100e-6, Side("sg13_lv_pmos", "tn", frozenset({"tp", "st0"})), devices=2),
        Source("trim1", 100e-6, Side("sg13_lv_pmos", "tn", frozenset({"tp", "st1"})), devices=2),
        Source("tail", 100e-6, "pn_noise_tail.raw"),
        Source("vbn", 10e-3, "pn_noise_vbn.raw"),
        Source("well", 20e-3, "pn_noise_well.raw"),
    ])

REFERENCE = Core(
    prefix="ref_", tran="pn_ref_tran", noise="pn_ref_noise", subckt="ref_core", copy="xc",
    tank=("v(rp)", "v(rn)"),
    slow={"well": "v(xref.xvar.w)"},
    target="",
    held={"nbiasset": "v(xref.nbias)"},
    sources=[
        Source("tail", 100e-6, "pn_ref_noise_tail.raw"),
        Source("nmos", 100e-6, Side("sg13_lv_nmos", "tn", frozenset({"tp", "tail"})), devices=2),
        Source("well", 5e-6, "pn_ref_noise_well.raw"),
    ])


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


# simulations, two at a time

RUNNING = set()
LOCK = threading.Lock()
STOPPED = threading.Event()


def simulate(template, folder, header, netlist):
    title, body = (HERE / template).read_text().split("\n", 1)
    deck = folder / template
    deck.write_text(f'{title}\n.include "{header}"\n.include "{netlist}"\n{body}')
    for old in [*folder.glob(f"{deck.stem}.raw"), *folder.glob(f"{deck.stem}_*.raw")]:
        old.unlink()

    with LOCK:
        if STOPPED.is_set():
            raise BenchError(f"{deck.name} not run, another simulation failed")
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        RUNNING.add(process)
    output, _ = process.communicate()
    with LOCK:
        RUNNING.discard(process)
    log = deck.with_suffix(".log")
    log.write_text(output)
    found = NGSPICE_ERROR.search(output)
    if process.returncode != 0 or found:
        reason = f"'{found.group(0).strip()}'" if found else f"exit {process.returncode}"
        raise BenchError(f"ngspice failed on {deck.name} ({reason}), see {log}")


def stop_all():
    with LOCK:
        STOPPED.set()
        for process in RUNNING:
            process.terminate()


# schedule

@dataclass
class State:
    group: str
    sign: int
    step: float
    stop: float


def schedule(groups, options):
    states = [State("base", 0, options.start, options.start + WINDOW)]
    for group in groups:
        for sign in (1, -1):
            states.append(State(group, sign, states[-1].stop, states[-1].stop + options.state))
    return states


def points(changes):
    found = [(0.0, changes[0][1] if changes and changes[0][0] == 0 else 0.0)]
    for time, value in changes:
        if value != found[-1][1]:
            found += [(time, found[-1][1]), (time + EDGE, value)]
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in found)


def waveform(changes):
    return f"pwl({points(changes)})" if any(value for _, value in changes) else "dc 0"


def pushes(core, states, options, held):
    """Control waveforms for every push of a core, the held values and the stop time."""
    lines = []
    for source in core.sources:
        size = source.push * options.scale
        changes = [(state.step, state.sign * size if state.group == source.name else 0.0) for state in states[1:]]
        if source.name == "well" and core.target:
            # the harness's step in series with vtune
            lines += [".control", f"alter @vtstep[pwl] = [ {points(changes)} ]", ".endc"]
        else:
            lines.append(f"vp{source.name} p{source.name} 0 {waveform(changes)}")

    # holds, and the well's clamp during start-up
    lines += [f"v{name} {name} 0 dc {value:.9g}" for name, value in held.items()]
    lines.append(f"vphold phold 0 dc {0 if options.settled else 1}")
    release = [(0.0, 1.0), (options.release, 0.0)] if options.release > 0 else []
    lines.append(f"vpclamp pclamp 0 {waveform(release)}")
    lines.append(f".csparam tstop = {states[-1].stop + 1e-9:.6g}")
    return "\n".join(lines) + "\n"


# readings

def readings(core, path, states, options):
    """Short windows of every state from its step plus SKIP, and each state's means over them."""
    names = [*core.tank, *core.slow.values(), *([core.target] if core.target else [])]
    plot = rawfile.read(path, names)
    time = plot.axis
    if time[-1] < states[-1].stop - EDGE:
        raise BenchError(f"{path.name} stops at {time[-1]:.4g} s, before its last state ends")
    vdiff = plot[core.tank[0]] - plot[core.tank[1]]
    crossings = phasenoise.rising_crossings(time, vdiff)

    def cycles(start, stop):
        inside = crossings[(crossings >= start) & (crossings <= stop)]
        if inside.size < 3 or inside.size < 0.8 * (stop - start) * MIN_FREQUENCY:
            raise BenchError(f"{path.name} has {inside.size} cycles from {start:.4g} to {stop:.4g} s, "
                             "so it does not oscillate steadily")
        periods = np.diff(inside)
        if periods.max() > 1.05 * periods.min():
            raise BenchError(f"{path.name} has periods from {periods.min():.4g} to {periods.max():.4g} s "
                             f"from {start:.4g} s")
        return inside

    pieces, means = [], []
    for index, state in enumerate(states):
        first = state.step if state.group == "base" else state.step + options.skip
        if options.settled:
            first = state.stop - WINDOW
        count = int(round((state.stop - first) / PIECE))
        if count < 2:
            raise BenchError(f"the {state.group} state leaves {state.stop - first:.3g} s to read")
        for number in range(0 if options.settled else count):
            inside = cycles(first + number * PIECE, first + (number + 1) * PIECE)
            piece = {"state": index, "frequency": phasenoise.crossing_frequency(inside)}
            # means over whole periods, so that the carrier leaves no remainder
            for key, name in core.slow.items():
                piece[key] = phasenoise.mean_between(time, plot[name], inside[0], inside[-1])
            pieces.append(piece)
        inside = cycles(first, state.stop)
        span = (time >= first) & (time <= state.stop)
        mean = {"frequency": phasenoise.crossing_frequency(inside),
                "amplitude": (vdiff[span].max() - vdiff[span].min()) / 2}
        for key, name in [*core.slow.items(), *([("target", core.target)] if core.target else [])]:
            mean[key] = phasenoise.mean_between(time, plot[name], inside[0], inside[-1])
        means.append(mean)
    return pieces, means


def sensitivities(core, states, pieces, means, options):
    """Settled frequency per unit of every push, the fitted slopes and the fit's rms residual.

    With options.settled every state has settled before its one window, so its mean frequency is used as it is.
    """
    if options.settled:
        intercepts, slopes, rms = {index: mean["frequency"] for index, mean in enumerate(means)}, {}, 0.0
    else:
        intercepts, slopes, rms = phasenoise.state_fit(pieces, ["well"])

    # Settled, the well sits at vtune whatever the push, so each state's frequency is its intercept there.
    pairs = {}
    for index, state in enumerate(states):
        if state.group != "base":
            mean = means[index]
            settled = {"frequency": intercepts[index] + slopes.get("well", 0.0) * mean.get("target", 0.0),
                       **{key: mean[key] for key in ("well", "vbn", "target") if key in mean}}
            pairs.setdefault(state.group, {})[state.sign] = settled
    pairs = {group: (pair[1], pair[-1]) for group, pair in pairs.items()}

    # The reference's well filter returns to vdd rather than to the tank's common mode, so its fitted slope
    # is its well's gain. The core's well is pushed through vtune to a known settled value.
    gains = {"well": slopes["well"]} if "well" in slopes and not core.target else {}
    corrections = {}
    for group, key in (("vbn", "vbn"), ("well", "target" if core.target else "well")):
        if group in pairs and group not in gains:
            up, down = pairs[group]
            up["push"], down["push"] = up[key], down[key]
            gains[group] = phasenoise.sensitivity(up, down, corrections)
            if group == "vbn":
                corrections["vbn"] = gains["vbn"]
    sizes = {source.name: source.push * options.scale for source in core.sources}
    for group, (up, down) in pairs.items():
        if group not in gains:
            up["push"], down["push"] = sizes[group], -sizes[group]
            gains[group] = phasenoise.sensitivity(up, down, corrections)
    return gains, slopes, rms


def at(frequency, axis, values):
    if not axis[0] <= frequency <= axis[-1]:
        raise BenchError(f"{frequency:.4g} Hz lies outside the sweep from {axis[0]:.4g} to {axis[-1]:.4g} Hz")
    return float(np.interp(frequency, axis, values))


def at_carrier(folder, stem, tank, f0, temperature):
    """Loaded tank's Rp and Q at f0, and the noise factor from the tank noise current there."""
    passive = rawfile.read(folder / f"{stem}_tank.raw", ["v(qp)", "v(qn)"], keep_complex=True)
    admittance = 1 / (passive["v(qp)"] - passive["v(qn)"])
    axis = passive.axis.real
    rp = 1 / at(f0, axis, admittance.real)
    q = rp / (2 * math.pi * f0 * phasenoise.inductance_from_admittance(axis, admittance))

    impedance = rawfile.read(folder / f"{stem}_z.raw", list(tank), keep_complex=True)
    noise = rawfile.read(folder / f"{stem}_sv.raw", ["onoise_spectrum"])
    axis = impedance.axis.real
    if axis.shape != noise.axis.shape or not np.allclose(axis, noise.axis.real, rtol=1e-9):
        raise BenchError(f"the impedance and noise sweeps of {stem} differ in frequency")
    current = noise["onoise_spectrum"] ** 2 / np.abs(impedance[tank[0]] - impedance[tank[1]]) ** 2
    near = [at(f0 + step, axis, current) for step in (-NEAR_CARRIER, 0, NEAR_CARRIER)]
    if max(near) > (1 + CARRIER_SPREAD) * min(near):
        raise BenchError(f"{stem}: tank noise current runs from {min(near):.4g} to {max(near):.4g} A^2/Hz near f0")
    return rp, q, phasenoise.noise_factor(near[1], rp, temperature)


def instances(text, subckt, side):
    found = []
    inside = False
    for line in text.splitlines():
        words = re.split(r"[$;]", line, maxsplit=1)[0].lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == subckt
        elif words[0] == ".ends":
            inside = False
        elif (inside and words[0].startswith("x") and len(words) > 5 and words[5] == side.model
              and words[2] == side.gate and {words[1], words[3]} == side.ends):
            found.append(words[0])
    return found


def ascii_vectors(path, names):
    """Named real vectors of an ascii raw file whose other vectors may share names."""
    if not path.is_file():
        raise BenchError(f"{path}: no such raw file")
    head, marker, values = path.read_text().partition("\nValues:\n")
    variables = re.findall(r"^\t(\d+)\t([^\t]+)\t", head, re.MULTILINE)
    counts = re.search(r"^No\. Variables: (\d+)\nNo\. Points: (\d+)$", head, re.MULTILINE)
    if not (marker and counts) or [int(index) for index, _ in variables] != list(range(len(variables))):
        raise BenchError(f"{path}: not an ascii raw file")
    width, points = map(int, counts.groups())
    tokens = values.split()
    if width != len(variables) or len(tokens) != points * (width + 1):
        raise BenchError(f"{path}: {len(tokens)} fields for {points} points of {width} vectors")
    table = np.array(tokens, dtype=float).reshape(points, width + 1)[:, 1:]
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: non-finite values")
    found = {}
    for name in ["frequency", *names]:
        index = [number for number, (_, variable) in enumerate(variables) if variable == name]
        if len(index) != 1:
            raise BenchError(f"{path}: {len(index)} vectors named {name}")
        found[name] = table[:, index[0]]
    return found


def densities(core, folder, groups, netlist, sources):
    """Density of each source at both offsets; a device's is the sum over the fingers of one side."""
    found = {}
    for group in groups:
        density = sources[group].density
        if isinstance(density, str):
            plot = rawfile.read(folder / density, ["onoise_spectrum"])
            axis, spectrum = plot.axis.real, plot["onoise_spectrum"] ** 2
        else:
            text = netlist.read_text() if core is COMPLEMENTARY else (HERE / "ref_core.spice").read_text()
            fingers = instances(text, core.subckt, density)
            if not fingers:
                raise BenchError(f"no {density.model} in {core.subckt} has its gate on {density.gate} "
                                 f"and its drain and source on {' and '.join(sorted(density.ends))}")
            names = [f"onoise_n.{core.copy}.{finger}.n{density.model}" for finger in fingers]
            vectors = ascii_vectors(folder / f"{core.noise}_devices.raw", names)
            axis, spectrum = vectors["frequency"], sum(vectors[name] ** 2 for name in names)
        found[group] = {offset: phasenoise.spectrum_at(axis, spectrum, frequency)
                        for offset, frequency in OFFSETS.items()}
    return found


# one core

def check_operating_point(core, folder, vdd):
    if core is COMPLEMENTARY:
        names = ["v(xdut.ct)", "v(qct)", "v(xdut.tail)", "v(t2out)", "v(xdut.nbias)", "v(qnbias)",
                 "v(xdut.xcore.gn1)", "v(xcore2.gn1)", "v(xdut.xcore.gn2)", "v(xcore2.gn2)", "v(en)"]
    else:
        names = ["v(rp)", "v(cp)", "v(rtail)", "v(ctail)", "v(rtail)", "v(t2out)", "v(en2)"]
    point = rawfile.read(folder / f"{core.noise}_op.raw", names)
    if point[names[-1]][0] < 0.9 * vdd:
        raise BenchError(f"enable is at {point[names[-1]][0]:.3f} V in the operating point")
    for own, copy in zip(names[0:-1:2], names[1:-1:2]):
        if abs(point[own][0] - point[copy][0]) > 1e-3:
            raise BenchError(f"{copy} is {point[copy][0]:.4f} V but {own} is {point[own][0]:.4f} V")
    if core is not COMPLEMENTARY:
        return []
    trims = rawfile.read(folder / f"{core.noise}_op.raw", ["v(t0)", "v(t1)"])
    return [f"trim{bit}" for bit in (0, 1) if trims[f"v(t{bit})"][0] > vdd / 2]


def run_core(core, folder, header, netlist, vdd, options):
    simulate(f"{core.noise}.spice", folder, header, netlist)
    trims = check_operating_point(core, folder, vdd)
    point = rawfile.read(folder / f"{core.noise}_op.raw", list(core.held.values()))
    held = {name: float(point[node][0]) for name, node in core.held.items()}

    # the held trim pairs only, and the well last
    groups = [source.name for source in core.sources if source.name != "well"
              and (not source.name.startswith("trim") or source.name in trims)]
    if options.groups is not None:
        groups = [group for group in groups if group in options.groups]
    if options.settled:
        groups = [group for group in groups if group != "vbn"]
    groups.append("well")

    states = schedule(groups, options)
    (folder / f"{core.tran}_pushes.spice").write_text(pushes(core, states, options, held))
    simulate(f"{core.tran}.spice", folder, header, netlist)
    return states, groups


def estimate(core, folder, netlist, states, groups, temperature, options):
    figures = {}
    p = core.prefix
    sources = {source.name: source for source in core.sources}
    pieces, means = readings(core, folder / f"{core.tran}.raw", states, options)
    gains, slopes, rms = sensitivities(core, states, pieces, means, options)
    if options.detail:
        for state, mean in zip(states, means):
            print(f"{p}{state.group} {state.sign:+d} from {state.step * 1e9:.1f} ns: "
                  + ", ".join(f"{name} {value:.9g}" for name, value in mean.items()), file=sys.stderr)
        print(f"{p}slopes " + ", ".join(f"{name} {value:.6g} Hz/V" for name, value in slopes.items())
              + f", rms residual {rms:.4g} Hz", file=sys.stderr)

    # frequency, amplitude and the loaded tank
    base = means[0]
    f0 = base["frequency"]
    figures[f"{p}f0_ghz"] = f0 / 1e9
    figures[f"{p}v0_v"] = base["amplitude"]
    rp, q, factor = at_carrier(folder, core.noise, core.tank, f0, temperature)
    figures[f"{p}rp_ohm"] = rp
    figures[f"{p}q"] = q
    figures[f"{p}f_noise"] = factor

    terms = {offset: [] for offset in OFFSETS}
    for offset, frequency in OFFSETS.items():
        leeson = phasenoise.leeson_dbc(temperature, factor, q, base["amplitude"], rp, f0, frequency)
        figures[f"{p}l_{offset}_leeson_dbc"] = leeson
        terms[offset].append(leeson)

    # slow noise turned into fm, a pair counted as two uncorrelated devices
    spectra = densities(core, folder, groups, netlist, sources)
    device_terms = {offset: [] for offset in OFFSETS}
    for group in groups:
        figures[f"{p}k_{group}"] = gains[group]
        for offset, frequency in OFFSETS.items():
            density = spectra[group][offset]
            term = phasenoise.fm_term_dbc(gains[group], sources[group].devices * density, frequency)
            suffix = "" if offset == "1mhz" else f"_{offset}"
            figures[f"{p}s_{group}{suffix}"] = density
            figures[f"{p}l_{group}{suffix}_dbc"] = term
            terms[offset].append(term)
            if sources[group].devices == 2:
                device_terms[offset].append(term)

    for offset in OFFSETS:
        figures[f"{p}l_{offset}_fm_dbc"] = phasenoise.power_sum_dbc(terms[offset][1:])
        if core is COMPLEMENTARY and device_terms[offset]:
            figures[f"{p}l_{offset}_devices_dbc"] = phasenoise.power_sum_dbc(device_terms[offset])
    for offset in ("100khz", "1mhz"):
        figures[f"{p}l_{offset}_dbc"] = phasenoise.power_sum_dbc(terms[offset])
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--state", type=float, default=STATE * 1e9, help="ns of each pushed state")
    parser.add_argument("--skip", type=float, default=SKIP * 1e9, help="ns from each step to its first window")
    parser.add_argument("--start", type=float, default=START * 1e9, help="ns to the first window")
    parser.add_argument("--release", type=float, default=RELEASE * 1e9,
                        help="ns at which the well's start-up clamp is let go, 0 for none")
    parser.add_argument("--settled", action="store_true",
                        help="no holds and no fit, each state read in its last 10 ns (a check outside CI)")
    parser.add_argument("--scale", type=float, default=1.0, help="factor on every push")
    parser.add_argument("--groups", nargs="*", help="push only these groups (the well is always pushed)")
    parser.add_argument("--cores", nargs="+", choices=["core", "ref"], default=["core", "ref"])
    parser.add_argument("--detail", action="store_true", help="print every state's means to stderr")
    options = parser.parse_args(argv)
    for name in ("state", "skip", "start", "release"):
        setattr(options, name, getattr(options, name) * 1e-9)
    cores = [{"core": COMPLEMENTARY, "ref": REFERENCE}[name] for name in options.cores]

    try:
        if not (0 < options.skip < options.state - 2 * PIECE and options.scale > 0
                and 0 <= options.release < options.start):
            raise BenchError("--skip must leave two windows of each state, --scale be positive, "
                             "and --release come before --start")
        folder, header, netlist, temperature, vdd = environment()

        # one lane for each core, and a failure in either stops the other
        with ThreadPoolExecutor(max_workers=len(cores)) as pool:
            jobs = [pool.submit(run_core, core, folder, header, netlist, vdd, options) for core in cores]
            wait(jobs, return_when=FIRST_EXCEPTION)
            if any(job.done() and job.exception() for job in jobs):
                stop_all()
            runs = [job.result() for job in jobs]

        figures = {}
        for core, (states, groups) in zip(cores, runs):
            figures.update(estimate(core, folder, netlist, states, groups, temperature, options))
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
