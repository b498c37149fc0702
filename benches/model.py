"""Real-number model fitted from block runs, then checked against the whole oscillator."""

import argparse
import math
import os
import re
import subprocess
import sys
import threading
from pathlib import Path

import numpy as np

from bazlc import ngspice, phasenoise

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent

SWINGS = [0.4, 0.6, 0.8, 1.0, 1.2, 1.4]
TRIM_HELD = 3
OFFSET = 1e6
CYCLES = 2000


class FitError(Exception):
    pass


def rows(path, tag, width):
    """Numbers on the lines of a result file that start with tag, each line exactly width of them."""
    found = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise FitError(f"{path}: unread line '{line}'") from None
        if len(values) != width or not all(math.isfinite(value) for value in values):
            raise FitError(f"{path}: unread line '{line}'")
        found.append(values)
    if not found:
        raise FitError(f"{path}: no '{tag}' lines")
    return found


def wire_capacitance(netlist):
    """Differential load of the top level's estimated rail capacitors on tp and tn."""
    values = {}
    pattern = re.compile(r"^c\w+\s+(tp|tn)\s+vss\s+([0-9.]+)f\s", re.IGNORECASE | re.MULTILINE)
    for node, value in pattern.findall(Path(netlist).read_text()):
        values[node] = values.get(node, 0.0) + float(value) * 1e-15
    if set(values) != {"tp", "tn"}:
        raise FitError(f"{netlist}: no rail load on both tp and tn")
    return values["tp"] * values["tn"] / (values["tp"] + values["tn"])


def deck(template, folder, name, header, netlist, params):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "point.spice").write_text("".join(f".param {key}={value}\n" for key, value in params.items()))
    return ngspice.write_deck(HERE / template, folder, header, netlist, name=name)


def check_decks(folder, header, netlist, vdd):
    """Codes 0 then 7 at both ends of the tuning range, and 4 then 5 at vdd/2, none of them fitted."""
    decks, points = [], []
    for name, vtune, first, second in (("low", 0.2, 0, 7), ("high", vdd - 0.2, 0, 7), ("mid", vdd / 2, 4, 5)):
        bits = {f"code{bit}": (first >> bit) & 1 for bit in range(3)}
        bits.update({f"next{bit}": (second >> bit) & 1 for bit in range(3)})
        decks.append(deck("model_check.spice", folder / f"check_{name}", None, header, netlist,
                          dict(bits, vtune=f"{vtune:.4f}")))
        points.append((name, vtune, first, second))
    return decks, points


def interpolate(x, grid, values):
    return float(np.interp(x, grid, values))


class Blocks:
    """Fundamental admittances of the blocks, read from their runs."""

    def __init__(self, folder, vdd):
        self.vdd = vdd
        self.active = {}
        for trim in range(4):
            path = folder / f"active_{trim}" / "active.txt"
            points = sorted(rows(path, "swing", 5))
            self.active[trim] = np.array(points)
            if trim == TRIM_HELD:
                self.ct_off = rows(path, "off", 1)[0][0]
                self.noise = rows(path, "noise", 1)[0][0]
        held = self.active[TRIM_HELD]
        self.cm = lambda a: interpolate(a, held[:, 0], held[:, 3])

        self.varactor = []
        for index in range(2):
            path = folder / f"varactor_{index}" / "varactor.txt"
            cm = float((folder / f"varactor_{index}" / "point.spice").read_text().split("=")[1])
            table = {}
            for swing, vtune, g, c in rows(path, "point", 4):
                table[(round(swing, 3), round(vtune, 3))] = (g, c)
            self.varactor.append((cm, table))
            if index == 0:
                self.well_tau = rows(path, "well_tau", 1)[0][0]
                self.well_share = rows(path, "well_kick", 1)[0][0]
        self.tunes = sorted({vtune for _, vtune in self.varactor[0][1]})

        self.enable = rows(folder / "enable" / "enable.txt", "enable", 2)

        path = folder / "passive" / "passive.txt"
        self.resistance, self.inductance = rows(path, "coil", 2)[0]
        self.bank = {}
        for code, swing, g, c in rows(path, "point", 4):
            self.bank.setdefault(int(code), []).append((swing, g, c))
        if sorted(self.bank) != list(range(8)):
            raise FitError(f"{path}: not every band code was run")

    def active_at(self, trim, a):
        table = self.active[trim]
        return interpolate(a, table[:, 0], table[:, 1]), interpolate(a, table[:, 0], table[:, 2])

    def bank_at(self, code, a):
        table = np.array(sorted(self.bank[code]))
        return interpolate(a, table[:, 0], table[:, 1]), interpolate(a, table[:, 0], table[:, 2])

    def varactor_at(self, vtune, a):
        """The varactor at the common mode that the core gives at this swing, between the two runs."""
        readings = []
        for cm, table in self.varactor:
            swings = sorted({swing for swing, _ in table})
            vtunes = sorted({value for _, value in table})
            grid = np.array([[table[(round(s, 3), round(v, 3))] for v in vtunes] for s in swings])
            g = [interpolate(vtune, vtunes, grid[i, :, 0]) for i in range(len(swings))]
            c = [interpolate(vtune, vtunes, grid[i, :, 1]) for i in range(len(swings))]
            readings.append((cm, interpolate(a, swings, g), interpolate(a, swings, c)))
        (cm0, g0, c0), (cm1, g1, c1) = readings
        share = (self.cm(a) - cm0) / (cm1 - cm0)
        return g0 + share * (g1 - g0), c0 + share * (c1 - c0)


def solve(blocks, wire, code, trim, vtune):
    """Swing and frequency at which the blocks' fundamental admittances and the coil's cancel."""
    def state(a):
        g_active, c_active = blocks.active_at(trim, a)
        g_bank, c_bank = blocks.bank_at(code, a)
        g_var, c_var = blocks.varactor_at(vtune, a)
        c = wire + c_active + c_bank + c_var
        omega = math.sqrt(1 / (blocks.inductance * c) - (blocks.resistance / blocks.inductance) ** 2)
        g_coil = blocks.resistance / (blocks.resistance ** 2 + (omega * blocks.inductance) ** 2)
        return g_active + g_bank + g_var + g_coil, g_bank + g_var + g_coil, c, omega

    low, high = SWINGS[0], SWINGS[-1]
    if state(low)[0] >= 0 or state(high)[0] <= 0:
        raise FitError(f"code {code}, trim {trim}, vtune {vtune}: no swing between {low} and {high} V "
                       "where the core's conductance meets the losses")
    for _ in range(60):
        middle = (low + high) / 2
        if state(middle)[0] < 0:
            low = middle
        else:
            high = middle
    a = (low + high) / 2
    _, g_loss, c, omega = state(a)
    return a, omega / (2 * math.pi), c, g_loss


def turn_on(enable, g_settled, g_loss, t90_settled):
    """Time constant of a first-order rise of the growth rate that loses as much growth as the enable run.

    Each cycle after enable loses growth in proportion to its shortfall in net conductance from the settled
    one, summed up to the start-up's own t90, since later cycles barely move t90. A cycle with net loss counts
    as no growth, not as decay, because the tank's noise holds the swing at its thermal level then.
    """
    period = enable[1][0] - enable[0][0]
    settled = g_settled + g_loss

    def lost(end):
        return sum(period * (1 - min(g + g_loss, 0) / settled) for after, g in enable if after < end)

    t90 = t90_settled
    for _ in range(50):
        if t90 > enable[-1][0]:
            raise FitError(f"start-up reaches t90 at {t90 * 1e9:.2f} ns, after the enable run's "
                           f"{enable[-1][0] * 1e9:.2f} ns")
        step = t90_settled + lost(t90)
        if abs(step - t90) < 1e-13:
            break
        t90 = step
    else:
        raise FitError("the growth lost after enable does not converge")
    loss = t90 - t90_settled
    if loss <= 0:
        raise FitError("the enable run grows faster than the settled core")

    # the model loses tau (1 - exp(-t/tau)) by time t
    tau = loss
    for _ in range(50):
        step = loss / (1 - math.exp(-t90 / tau))
        if abs(step - tau) < 1e-13:
            return step, t90
        tau = step
    raise FitError("the turn-on time constant does not converge")


def parameters(blocks, wire, vdd, temperature):
    values = {"inductance": blocks.inductance, "resistance": blocks.resistance, "c_wire": wire}
    table = []
    for index, swing in enumerate(SWINGS):
        table.append(f"swing {index} {swing}")
    for index, vtune in enumerate(blocks.tunes):
        table.append(f"tune {index} {vtune}")
    amplitudes = {}
    for code in range(8):
        amplitudes[code] = solve(blocks, wire, code, TRIM_HELD, vdd / 2)
        table.append(f"amplitude_band {code} {amplitudes[code][0]:.6g}")
    for trim in range(4):
        for index, swing in enumerate(SWINGS):
            table.append(f"c_active {trim} {index} {blocks.active_at(trim, swing)[1]:.6g}")
    for code in range(8):
        for index, swing in enumerate(SWINGS):
            table.append(f"c_bank {code} {index} {blocks.bank_at(code, swing)[1]:.6g}")
    for index, swing in enumerate(SWINGS):
        for k, vtune in enumerate(blocks.tunes):
            table.append(f"c_varactor {index} {k} {blocks.varactor_at(vtune, swing)[1]:.6g}")

    # start-up from the tank's thermal level, growing at the small-signal net conductance
    a, f0, c, g_loss = amplitudes[4]
    g_small = blocks.active[TRIM_HELD][0][1] + g_loss
    if g_small >= 0:
        raise FitError("the core has no negative conductance at small swing")
    kelvin = temperature + 273.15
    values["growth_tau"] = 2 * c / -g_small
    values["ring_tau"] = 2 * c / g_loss
    values["amplitude_start"] = math.sqrt(2 * phasenoise.BOLTZMANN * kelvin / c)

    # growth held back after enable, from the enable run at the same small swing
    start = values["amplitude_start"]
    t90_settled = values["growth_tau"] / 2 * math.log((a ** 2 / start ** 2 - 1) / (1 / 0.81 - 1))
    values["turn_on_tau"], t90 = turn_on(blocks.enable, blocks.active[TRIM_HELD][0][1], g_loss, t90_settled)
    values["well_tau"] = blocks.well_tau
    values["well_kick"] = blocks.well_share * (blocks.cm(a) - blocks.ct_off)

    # period jitter from the Leeson estimate, the core's noise from .noise at its idle operating point
    rp = 1 / g_loss
    q = 2 * math.pi * f0 * c * rp
    factor = phasenoise.noise_factor(blocks.noise + 4 * phasenoise.BOLTZMANN * kelvin / rp, rp, kelvin)
    leeson = phasenoise.leeson_dbc(kelvin, factor, q, a, rp, f0, OFFSET)
    values["period_jitter"] = math.sqrt(10 ** (leeson / 10) * OFFSET ** 2 / f0 ** 3)

    text = "".join(f"{key} {value:.6g}\n" for key, value in values.items()) + "\n".join(table) + "\n"
    summary = {"amplitude_mid_v": a, "q_tank": q, "noise_factor": factor, "leeson_1mhz_dbc": leeson,
               "growth_tau_ns": values["growth_tau"] * 1e9, "turn_on_tau_ns": values["turn_on_tau"] * 1e9,
               "t90_fit_ns": t90 * 1e9, "period_jitter_fs": values["period_jitter"] * 1e15}
    return text, summary


def icarus(folder, params, points):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "points.txt").write_text("".join(f"{code} {trim} {vtune:.4f}\n" for code, trim, vtune in points))
    binary = folder / "model_tb.vvp"
    sources = [str(ROOT / "model" / "bazlc_vco.sv"), str(HERE / "model_tb.sv")]
    build = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + sources, capture_output=True, text=True)
    if build.returncode != 0 or build.stderr.strip():
        raise FitError(f"iverilog failed: {build.stderr.strip() or build.stdout.strip()}")
    run = subprocess.run(["vvp", "-n", str(binary), f"+bazlc_params={params}", "+points=points.txt",
                          f"+cycles={CYCLES}", "+bazlc_seed=1"], cwd=folder, capture_output=True, text=True)
    (folder / "model_tb.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"FATAL|ERROR", run.stdout + run.stderr, re.IGNORECASE):
        raise FitError(f"the model failed in Icarus, see {folder / 'model_tb.log'}")
    results = {}
    for line in run.stdout.splitlines():
        words = line.split()
        if words and words[0] == "point":
            results[(int(words[1]), int(words[2]), round(float(words[3]), 3))] = float(words[4])
        elif words and words[0] == "t90":
            results[("t90", int(words[1]), int(words[2]), round(float(words[3]), 3))] = float(words[4])
    missing = [point for point in points if (point[0], point[1], round(point[2], 3)) not in results
               or ("t90", point[0], point[1], round(point[2], 3)) not in results]
    if missing:
        raise FitError(f"the model gave no frequency or no t90 at {missing}")
    return results


def fitted_corner(params):
    """The corner that a parameter file names in its first line, as benches/model.py writes it."""
    first = Path(params).read_text().split("\n", 1)[0]
    found = re.fullmatch(r"# generated by benches/model\.py, fitted from block runs at (\S+)", first.strip())
    if not found:
        raise FitError(f"{params}: first line '{first}' does not name the corner of the fit")
    return found.group(1)


def compare(folder, points, params):
    """Largest error of the model with params against the whole oscillator's check runs, each point printed."""
    measured = {}
    for name, vtune, first, second in points:
        windows = dict(rows(folder / f"check_{name}" / "check.txt", "window", 2))
        if sorted(windows) != [265, 290]:
            raise FitError(f"check_{name}: windows {sorted(windows)}, expected 265 and 290 ns")
        measured[(first, TRIM_HELD, round(vtune, 3))] = windows[265]
        measured[(second, TRIM_HELD, round(vtune, 3))] = windows[290]
    if len(measured) != 6:
        raise FitError(f"expected six check points, read {len(measured)}")
    modelled = icarus(folder / "icarus", params, list(measured))

    errors = []
    for (code, trim, vtune), f in sorted(measured.items()):
        error = 100 * (modelled[(code, trim, vtune)] - f) / f
        errors.append(abs(error))
        print(f"code {code} at {vtune:.3f} V: transistors {f / 1e9:.5f} GHz, "
              f"model {modelled[(code, trim, vtune)] / 1e9:.5f} GHz, {error:+.3f}%")
    return max(errors), modelled


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", type=Path,
                        help="check this parameter file against the whole oscillator instead of fitting one")
    options = parser.parse_args()
    try:
        folder, header, netlist = ngspice.signoff_run()
        vdd = float(os.environ["SIGNOFF_VDD"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
        corner = os.environ["SIGNOFF_CORNER"]
    except (ngspice.SimulationError, KeyError, ValueError) as error:
        print(f"model: corner setting missing or not a number ({error})", file=sys.stderr)
        return 1
    checks, points = check_decks(folder, header, netlist, vdd)

    # a committed fit, against the whole oscillator at its own corner
    if options.params:
        try:
            params = options.params.resolve()
            if fitted_corner(params) != corner:
                raise FitError(f"{options.params} was fitted at {fitted_corner(params)}, not at {corner}")
            ngspice.run(checks)
            worst, _ = compare(folder, points, params)
        except (OSError, ngspice.SimulationError, FitError) as error:
            print(f"model: {error}", file=sys.stderr)
            return 1
        print(f"f_err_pct = {worst:.6g}")
        return 0

    # whole oscillator beside the block runs
    failure = []

    def run_checks():
        try:
            ngspice.run(checks)
        except ngspice.SimulationError as error:
            failure.append(error)

    thread = threading.Thread(target=run_checks)
    thread.start()

    try:
        ngspice.run([deck("model_active.spice", folder / f"active_{trim}", None, header, netlist,
                          {"trim1": trim >> 1, "trim0": trim & 1}) for trim in range(4)])
        held = sorted(rows(folder / f"active_{TRIM_HELD}" / "active.txt", "swing", 5))
        common = [cm for swing, _, _, cm, _ in held if swing >= SWINGS[0]]
        spread = max(0.02, max(common) - min(common))
        centre = (max(common) + min(common)) / 2
        ngspice.run([deck("model_varactor.spice", folder / f"varactor_{index}", None, header, netlist,
                          {"cm": f"{cm:.4f}"})
                     for index, cm in enumerate((centre - spread / 2, centre + spread / 2))]
                    + [deck("model_passive.spice", folder / "passive", None, header, netlist,
                            {"cm": f"{centre:.4f}"}),
                       deck("model_enable.spice", folder / "enable", None, header, netlist,
                            {"trim1": TRIM_HELD >> 1, "trim0": TRIM_HELD & 1})])
        blocks = Blocks(folder, vdd)
        wire = wire_capacitance(ROOT / "spice" / "bazlc.spice")
        text, summary = parameters(blocks, wire, vdd, temperature)
    except (OSError, ngspice.SimulationError, FitError, phasenoise.PhaseNoiseError) as error:
        thread.join()
        print(f"model: {error}", file=sys.stderr)
        return 1
    params = folder / "bazlc_vco.params"
    params.write_text(f"# generated by benches/model.py, fitted from block runs at {corner}\n" + text)

    thread.join()
    if failure:
        print(f"model: {failure[0]}", file=sys.stderr)
        return 1
    try:
        worst, modelled = compare(folder, points, params)
    except (OSError, FitError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, value in summary.items():
        print(f"{name} = {value:.6g}")
    print(f"t90_ns = {modelled[('t90', 4, TRIM_HELD, round(vdd / 2, 3))] * 1e9:.6g}")
    print(f"f_err_pct = {worst:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
