"""Datasheet of bazlc from a sign-off run: doc/datasheet.md and its plots.

python3 doc/datasheet.py [RUN] [--out FOLDER]     (RUN defaults to build/signoff/bazlc)
"""

import argparse
import csv
import json
import math
import re
import subprocess
import sys
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "bazlc.limits.toml"
PENDING = ROOT / "signoff" / "pending"
TRIM_DECK = ROOT / "benches" / "trim.spice"
RTL = ROOT / "rtl" / "bazlc_ctrl.sv"
CONSTRAINTS = ROOT / "flow" / "constraint.sdc"
MODEL = ROOT / "model" / "bazlc_vco.sv"
MODEL_TB = ROOT / "benches" / "model_tb.sv"
ENVELOPE_TB = ROOT / "doc" / "datasheet_tb.sv"

TRANSISTORS = "transistors, every cell extracted"
SOURCES = {"pn": "estimate from .noise", "model": "model", "logic": "logic in Icarus", "flow": "OpenROAD flow of the logic"}
BAND_CODE = 4
OFFSET = 1e6
PUSHING_MARGIN_DB = 1.0
SWEEP_POINTS = 9
SWEEP_CYCLES = 500
ENVELOPE_STEP_PS = 20
ENVELOPE_SAMPLES = 750
SEED = 1
PLOT_SIZE = (6, 4)
PLOT_DPI = 100
COLOURS = {"tt": "tab:green", "ss": "tab:blue", "ff": "tab:red"}

FIGURE = re.compile(r"([a-z][a-z0-9_]*) = (\S+)")
CHECK = re.compile(r"code ([0-7]) at (\S+) V: transistors (\S+) GHz, model (\S+) GHz, ([-+]\S+)%")
FINISH = re.compile(r"\S+:\d+: \$finish called at \d+ \(\w+\)")


class DatasheetError(Exception):
    pass


# reading

def number(text, source):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{source}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{source}: {text!r} is not a finite number")
    return value


def read_text(path):
    try:
        return Path(path).read_text(encoding="utf-8")
    except OSError as error:
        raise DatasheetError(f"can't read {path} ({error.strerror})") from None


def parse_figures(text, source, others=()):
    """`name = value` lines, and lines matching one of `others`; any other line fails."""
    figures, matched = {}, []
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        found = FIGURE.fullmatch(line)
        if found:
            name = found.group(1)
            if name in figures:
                raise DatasheetError(f"{source}: {name} is given twice")
            figures[name] = number(found.group(2), f"{source}: {name}")
        elif any(pattern.fullmatch(line) for pattern in others):
            matched.append(line)
        else:
            raise DatasheetError(f"{source}: unparsed line {line!r}")
    return figures, matched


def require(figures, names, source):
    missing = [name for name in names if name not in figures]
    if missing:
        raise DatasheetError(f"{source}: no {', '.join(missing)}")
    return {name: figures[name] for name in names}


def command_figures(path, names):
    figures, _ = parse_figures(read_text(path), path)
    return require(figures, names, path)


def deck_figures(path, names):
    """Figures from an ngspice log, printed by echo or .meas; the rest of the log is ngspice's own."""
    text = read_text(path)
    figures = {}
    for name in names:
        values = set()
        for line in text.splitlines():
            if not re.match(rf"{name}\s*=", line):
                continue
            found = re.fullmatch(rf"{name}\s*=\s*(\S+)(\s+(at|from)=.*)?", line.strip())
            if not found:
                raise DatasheetError(f"{path}: unparsed line {line.strip()!r}")
            values.add(number(found.group(1), f"{path}: {name}"))
        if not values:
            raise DatasheetError(f"{path}: no {name}")
        if len(values) > 1:
            raise DatasheetError(f"{path}: {name} is given with {len(values)} values")
        figures[name] = values.pop()
    return figures


def read_values(path):
    rows = []
    with open(path, encoding="utf-8", newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path}: header {header}, expected row,where,value,unit,netlist")
        for line, words in enumerate(reader, start=2):
            if len(words) != 5 or not words[0] or not words[1]:
                raise DatasheetError(f"{path}:{line}: unparsed line {','.join(words)!r}")
            rows.append({"row": words[0], "where": words[1], "value": number(words[2], f"{path}:{line}"),
                         "unit": words[3], "netlist": words[4]})
    if not rows:
        raise DatasheetError(f"{path}: no rows")
    return rows


def read_tune(path):
    """Transistor frequency of every band code at both ends of vtune: {code: {vtune: GHz}}."""
    points = {}
    for line in read_text(path).splitlines():
        words = line.split()
        if len(words) != 6 or words[0] != "point" or any(bit not in ("0", "1") for bit in words[1:4]):
            raise DatasheetError(f"{path}: unparsed line {line.strip()!r}")
        code = int(words[1]) * 4 + int(words[2]) * 2 + int(words[3])
        points.setdefault(code, {})[number(words[4], path)] = number(words[5], path)
    if sorted(points) != list(range(8)) or any(len(ends) != 2 for ends in points.values()):
        raise DatasheetError(f"{path}: expected both ends of vtune for codes 0 to 7")
    return points


def read_model_log(path, required=("f_err_pct", "t90_ns")):
    figures, lines = parse_figures(read_text(path), path, others=(CHECK,))
    checks = []
    for line in lines:
        code, vtune, transistors, model, error = CHECK.fullmatch(line).groups()
        checks.append((int(code), number(vtune, path), number(transistors, path), number(model, path),
                       number(error, path)))
    if not checks:
        raise DatasheetError(f"{path}: no check points")
    require(figures, list(required), path)
    return figures, checks


def read_params(path):
    scalars = {}
    for line in read_text(path).splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) < 2 or not re.fullmatch(r"[a-z_]+", words[0]):
            raise DatasheetError(f"{path}: unparsed line {line.strip()!r}")
        values = [number(word, f"{path}: {words[0]}") for word in words[1:]]
        if len(values) == 1:
            scalars[words[0]] = values[0]
    return scalars


def read_pending(path):
    entries = []
    for line in read_text(path).splitlines():
        if not line.strip():
            continue
        found = re.fullmatch(r"(\S+)\s+(\S.*)", line.strip())
        if not found:
            raise DatasheetError(f"{path}: a line without a reason, {line.strip()!r}")
        entries.append(found.groups())
    return entries


def read_trim(path):
    found = re.search(r"^\.param\s+trim1=([01])\s+trim0=([01])\s*$", read_text(path), re.MULTILINE)
    if not found:
        raise DatasheetError(f"{path}: no '.param trim1=N trim0=N' line")
    return int(found.group(1)) * 2 + int(found.group(2))


def read_counts(rtl, constraints):
    """Settle counts of the control logic and its clock period in ns, or None without the logic."""
    if not rtl.is_file():
        return None
    text = read_text(rtl)
    counts = {}
    for name in ("BIAS_CYCLES", "ENABLE_CYCLES", "CHANGE_CYCLES", "TRIM_CYCLES"):
        found = re.findall(rf"localparam\s+int\s+{name}\s*=\s*(\d+)\s*;", text)
        if len(found) != 1:
            raise DatasheetError(f"{rtl}: expected one localparam {name}, found {len(found)}")
        counts[name] = int(found[0])
    found = re.findall(r"^set\s+clk_period\s+(\S+)\s*$", read_text(constraints), re.MULTILINE)
    if len(found) != 1:
        raise DatasheetError(f"{constraints}: expected one 'set clk_period' line, found {len(found)}")
    counts["period_ns"] = number(found[0], constraints)
    return counts


def read_commit(folder):
    """The commit of the checkout that holds the run, marked when that checkout had uncommitted changes."""
    done = subprocess.run(["git", "-C", str(folder), "rev-parse", "--short=12", "HEAD"], capture_output=True,
                          text=True)
    if done.returncode != 0 or not re.fullmatch(r"[0-9a-f]{12}", done.stdout.strip()):
        raise DatasheetError(f"{folder}: not inside a git checkout, so the run's commit is unknown")
    commit = done.stdout.strip()
    dirty = subprocess.run(["git", "-C", str(folder), "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True)
    if dirty.returncode != 0:
        raise DatasheetError(f"{folder}: git status failed: {dirty.stderr.strip()}")
    return commit + (" with uncommitted changes" if dirty.stdout.strip() else "")


def read_table(path):
    """signoff's own status of every row, by the row's description."""
    lines = [line.strip() for line in read_text(path).splitlines() if line.strip()]
    header = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
    if len(lines) < 2 or lines[0] != header or not re.fullmatch(r"\|(---\|){8}", lines[1]):
        raise DatasheetError(f"{path}: header is not {header!r}")
    statuses = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.split("|")]
        if len(cells) != 10 or cells[0] or cells[-1] or not cells[1] or not cells[8]:
            raise DatasheetError(f"{path}: unparsed line {line!r}")
        statuses[cells[1]] = cells[8]
    return statuses


def read_report(path):
    try:
        report = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not JSON ({error})") from None
    for key in ("version", "verdict"):
        if key not in report:
            raise DatasheetError(f"{path}: no {key}")
    date = next((str(report[key]) for key in ("date", "started", "finished") if key in report), None)
    return {"version": report["version"], "verdict": report["verdict"], "date": date,
            "not_run": report.get("not_run", [])}


# arithmetic

def flicker_fit(l_low, l_high, f_low=1e5, f_high=1e6):
    """a and b of L(f) = a/f^3 + b/f^2, exactly through two points in dBc/Hz."""
    p_low, p_high = 10 ** (l_low / 10), 10 ** (l_high / 10)
    matrix = np.array([[f_low ** -3, f_low ** -2], [f_high ** -3, f_high ** -2]])
    a, b = np.linalg.solve(matrix, [p_low, p_high])
    if a < 0 or b < 0:
        raise DatasheetError(f"{l_low:.1f} dBc/Hz at {f_low:g} Hz and {l_high:.1f} dBc/Hz at {f_high:g} Hz "
                             "give a negative term in a 1/f^3 plus 1/f^2 sum")
    return a, b


def flicker_curve(a, b, offsets):
    return 10 * np.log10(a / offsets ** 3 + b / offsets ** 2)


def supply_density(pushing_mhz_per_v, l_dbc, offset=OFFSET, margin_db=PUSHING_MARGIN_DB):
    """Supply noise (V/rtHz) at which the FM term K^2 S/(2 df^2) adds margin_db to L at offset."""
    allowed = 10 ** (l_dbc / 10) * (10 ** (margin_db / 10) - 1)
    k = pushing_mhz_per_v * 1e6
    return math.sqrt(2 * offset ** 2 * allowed / k ** 2)


def kvco(ends):
    (v_low, f_low), (v_high, f_high) = sorted(ends.items())
    return (f_high - f_low) * 1e3 / (v_high - v_low)


# model in icarus

def icarus(binary, plusargs, folder):
    done = subprocess.run(["vvp", "-n", str(binary), *plusargs, f"+bazlc_seed={SEED}"], cwd=folder,
                          capture_output=True, text=True)
    if done.returncode != 0 or done.stderr.strip():
        raise DatasheetError(f"vvp {binary.name} failed: {(done.stderr or done.stdout).strip()[-400:]}")
    lines = done.stdout.splitlines()
    if not lines or not FINISH.fullmatch(lines[-1].strip()):
        raise DatasheetError(f"vvp {binary.name} ended without $finish")
    return lines[:-1]


def compile_model(folder, bench):
    binary = folder / (bench.stem + ".vvp")
    done = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(MODEL), str(bench)],
                          capture_output=True, text=True)
    if done.returncode != 0 or done.stderr.strip():
        raise DatasheetError(f"iverilog failed on {bench.name}: {(done.stderr or done.stdout).strip()}")
    return binary


def model_sweep(binary, params, trim, vtunes, folder):
    """Model frequency in GHz of every band code over vtune: {code: [(vtune, GHz)]}."""
    folder.mkdir(parents=True, exist_ok=True)
    wanted = [(code, round(vtune, 4)) for code in range(8) for vtune in vtunes]
    (folder / "points.txt").write_text("".join(f"{code} {trim} {vtune:.4f}\n" for code, vtune in wanted))
    curves = {}
    for line in icarus(binary, [f"+bazlc_params={params}", "+points=points.txt", f"+cycles={SWEEP_CYCLES}"],
                       folder):
        words = line.split()
        if len(words) == 5 and words[0] == "t90":
            continue
        if len(words) != 6 or words[0] != "point":
            raise DatasheetError(f"model sweep with {params}: unparsed line {line.strip()!r}")
        code, vtune = int(words[1]), number(words[3], params)
        curves.setdefault(code, []).append((vtune, number(words[4], params) / 1e9))
    got = sorted((code, round(vtune, 4)) for code, points in curves.items() for vtune, _ in points)
    if got != sorted(wanted):
        raise DatasheetError(f"model sweep with {params}: {len(got)} points back of {len(wanted)}")
    return curves


def model_envelope(binary, params, trim, vtune, folder):
    folder.mkdir(parents=True, exist_ok=True)
    times, amplitudes, final = [], [], None
    for line in icarus(binary, [f"+bazlc_params={params}", f"+band={BAND_CODE}", f"+trim={trim}",
                                f"+vtune={vtune:.4f}", f"+samples={ENVELOPE_SAMPLES}",
                                f"+step={ENVELOPE_STEP_PS}"], folder):
        words = line.split()
        if len(words) == 3 and words[0] == "envelope":
            times.append(number(words[1], params) * 1e9)
            amplitudes.append(number(words[2], params))
        elif len(words) == 2 and words[0] == "final":
            final = number(words[1], params)
        else:
            raise DatasheetError(f"model envelope with {params}: unparsed line {line.strip()!r}")
    if final is None or len(times) != ENVELOPE_SAMPLES + 1:
        raise DatasheetError(f"model envelope with {params}: {len(times)} samples, final amplitude "
                             f"{'missing' if final is None else 'read'}")
    times, amplitudes = np.array(times), np.array(amplitudes)
    above = np.nonzero(amplitudes >= 0.9 * final)[0]
    if not len(above):
        raise DatasheetError(f"model envelope with {params}: no 90% within {times[-1]:.1f} ns")
    return times, amplitudes, final, times[above[0]]


# the run

class Run:
    def __init__(self, folder):
        self.folder = Path(folder)
        self.spec = self.folder / "spec"
        self.report = read_report(self.folder / "report.json")
        self.commit = read_commit(self.folder)
        self.values = read_values(self.spec / "values.csv")
        self.statuses = read_table(self.spec / "table.md")

        with open(LIMITS, "rb") as handle:
            limits = tomllib.load(handle)
        self.corners = {corner["name"]: corner for corner in limits["corner"]}
        self.rows = limits["spec"]
        self.trim = read_trim(TRIM_DECK)
        self.counts = read_counts(RTL, CONSTRAINTS)
        self.pending = read_pending(PENDING)

        names = list(self.corners)
        self.vdd = {c: self.corners[c]["vdd"] for c in names}
        self.tune = {c: read_tune(self.spec / "tune" / c / "tune.txt") for c in names}
        self.pn = {c: command_figures(self.spec / "pn" / c / "command.log",
                                      ["l_100khz_dbc", "l_1mhz_dbc", "ref_l_100khz_dbc", "ref_l_1mhz_dbc",
                                       "q", "f_noise", "l_1mhz_leeson_dbc"]) for c in names}
        self.fm = {c: command_figures(self.spec / "fm" / c / "command.log",
                                      ["sb_core_dbc", "sb_ref_dbc", "rejection_db"]) for c in names}
        self.push = {c: deck_figures(self.spec / "push" / c / "run.log", ["mhz_per_v"]) for c in names}
        self.osc = {c: deck_figures(self.spec / "osc" / c / "run.log", ["vdiff_min_v", "vbuf_min_v"])
                    for c in names}
        self.startup = deck_figures(self.spec / "startup" / "ss" / "run.log",
                                    ["t90_ns", "vfinal_v", "iidle"])
        self.model = {}
        self.params = {}
        for c in names:
            self.model[c] = read_model_log(self.spec / "model" / c / "command.log")
            path = self.spec / "model" / c / "bazlc_vco.params"
            self.params[c] = (path, require(read_params(path), ["well_tau", "growth_tau"], path))
        self.model_file = read_model_log(self.spec / "model_file" / "tt" / "command.log", ["f_err_pct"])

    def name(self):
        return f"signoff run of commit {self.commit}"

    def label(self):
        text = f"`signoff run signoff/bazlc.toml` at commit {self.commit} (signoff {self.report['version']}, " \
               f"verdict {self.report['verdict']}"
        if self.report["date"]:
            text += f", {self.report['date']}"
        return text + ")"

    def row_values(self, name):
        return [value for value in self.values if value["row"] == name]


def fmt(value):
    if value == 0:
        return "0"
    text = f"{value:#.4g}".rstrip(".")
    if "e" in text:
        text = f"{value:.3e}"
    return text


def fmt_limit(value):
    return f"{value:g}"


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{fmt_limit(row['min'])} to {fmt_limit(row['max'])}"
    if "min" in row:
        return f"at least {fmt_limit(row['min'])}"
    if "max" in row:
        return f"at most {fmt_limit(row['max'])}"
    return "none"


def status(run, row):
    if row["about"] not in run.statuses:
        raise DatasheetError(f"{run.spec / 'table.md'}: no row {row['about']!r}")
    return re.sub(r" on the \w+", "", run.statuses[row["about"]])


def source(row):
    return SOURCES.get(row["figure"].split(".")[0], TRANSISTORS)


# plots

def caption(axes, text):
    axes.figure.text(0.01, 0.01, text, fontsize=6, color="0.35", ha="left", va="bottom")


def save(figure, path):
    figure.savefig(path, dpi=PLOT_DPI, pil_kwargs={"optimize": True})
    plt.close(figure)
    size = path.stat().st_size
    if size > 80_000:
        raise DatasheetError(f"{path} is {size} bytes, more than 80 kB")


def plot_tuning(run, curves, path):
    figure, panels = plt.subplots(1, len(run.corners), figsize=PLOT_SIZE, sharey=True)
    colours = plt.cm.viridis(np.linspace(0, 0.9, 8))
    for axes, corner in zip(panels, run.corners):
        for code in range(8):
            vtunes, frequencies = zip(*sorted(curves[corner][code]))
            axes.plot(vtunes, frequencies, color=colours[code], linewidth=1.2,
                      label=f"code {code}" if corner == "tt" else None)
            ends = sorted(run.tune[corner][code].items())
            axes.plot([v for v, _ in ends], [f for _, f in ends], "o", color=colours[code], markersize=4,
                      markerfacecolor="none")
        checks = run.model[corner][1]
        axes.plot([c[1] for c in checks], [c[2] for c in checks], "x", color="black", markersize=5)
        axes.axhspan(4.6, 5.0, color="0.92", zorder=0)
        axes.set_title(f"{corner}, vdd {run.vdd[corner]:g} V", fontsize=9)
        axes.set_xlabel("vtune (V)", fontsize=8)
        axes.tick_params(labelsize=7)
    panels[0].set_ylabel("frequency (GHz)", fontsize=8)
    panels[0].plot([], [], "o", color="0.3", markerfacecolor="none", markersize=4, label="tune bench")
    panels[0].plot([], [], "x", color="black", markersize=5, label="model bench check")
    panels[0].legend(fontsize=6, loc="upper right", ncol=2, handlelength=1.2, columnspacing=0.8)
    figure.suptitle("bazlc frequency against vtune, trim code %d" % run.trim, fontsize=10)
    caption(axes, f"lines: model in Icarus with each corner's params; o, x: transistors (extracted core). "
                  f"{run.name()}")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, path)


def plot_phase_noise(run, path):
    figures = run.pn["tt"]
    offsets = np.logspace(4, 7, 200)
    figure, axes = plt.subplots(figsize=PLOT_SIZE)
    for prefix, name, colour in (("", "complementary core", "tab:green"), ("ref_", "NMOS-only reference", "0.4")):
        points = (figures[f"{prefix}l_100khz_dbc"], figures[f"{prefix}l_1mhz_dbc"])
        a, b = flicker_fit(*points)
        axes.semilogx(offsets, flicker_curve(a, b, offsets), color=colour, label=name)
        axes.semilogx([1e5, 1e6], points, "o", color=colour)
    limit = next(row for row in run.rows if row["name"] == "phase_noise")["max"]
    axes.plot([1e6], [limit], "v", color="tab:red", label=f"limit at 1 MHz, {fmt_limit(limit)} dBc/Hz")
    axes.set_xlim(1e4, 1e7)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L (dBc/Hz)")
    axes.set_title("bazlc phase noise at tt (estimate)", fontsize=10)
    axes.grid(True, which="both", color="0.9")
    axes.legend(fontsize=8)
    caption(axes, "points: pn bench estimate from .noise (extracted core); lines: a/f^3 + b/f^2 fitted "
                  f"exactly to the two points. {run.name()}")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, path)


def plot_fm(run, path):
    corners = list(run.corners)
    positions = np.arange(len(corners))
    figure, axes = plt.subplots(figsize=PLOT_SIZE)
    core = [run.fm[c]["sb_core_dbc"] for c in corners]
    reference = [run.fm[c]["sb_ref_dbc"] for c in corners]
    axes.plot(positions, core, "o-", color="tab:green", label="complementary core")
    axes.plot(positions, reference, "s-", color="0.4", label="NMOS-only reference")
    for x, c in zip(positions, corners):
        axes.annotate(f"{run.fm[c]['rejection_db']:.1f} dB", (x, (core[x] + reference[x]) / 2),
                      xytext=(6, 0), textcoords="offset points", fontsize=8, va="center")
        axes.plot([x, x], [core[x], reference[x]], color="0.75", linewidth=1, zorder=0)
    axes.set_xticks(positions, corners)
    axes.set_xlim(-0.5, len(corners) - 0.5)
    axes.set_xlabel("corner")
    axes.set_ylabel("FM sideband (dBc)")
    axes.set_title("bazlc sideband of a 20 MHz tail tone of 5% of tail current", fontsize=10)
    axes.grid(True, axis="y", color="0.9")
    axes.legend(fontsize=8, loc="center right")
    caption(axes, f"fm bench, code 4 at vtune = vdd/2, transistors (extracted core). {run.name()}")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, path)


def plot_startup(run, envelopes, path):
    figure, axes = plt.subplots(figsize=PLOT_SIZE)
    for corner, (times, amplitudes, final, t90) in envelopes.items():
        axes.plot(times, amplitudes, color=COLOURS.get(corner), label=f"model {corner}, t90 {t90:.2f} ns")
    t90 = run.startup["t90_ns"]
    level = 0.9 * run.startup["vfinal_v"]
    axes.plot([t90], [level], "D", color="tab:blue", markerfacecolor="none",
              label=f"transistors ss, t90 {t90:.2f} ns")
    axes.axvline(t90, color="tab:blue", linestyle=":", linewidth=1)
    axes.set_xlim(0, ENVELOPE_SAMPLES * ENVELOPE_STEP_PS * 1e-3)
    axes.set_ylim(bottom=0)
    axes.set_xlabel("time after en (ns)")
    axes.set_ylabel("differential peak amplitude (V)")
    axes.set_title(f"bazlc start-up, code {BAND_CODE} at vtune = vdd/2", fontsize=10)
    axes.grid(True, color="0.9")
    axes.legend(fontsize=8, loc="lower right")
    caption(axes, f"lines: model in Icarus; marker: startup bench (transistors, extracted core). {run.name()}")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, path)


# document

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def characteristics(run):
    rows, misses = [], []
    for row in run.rows:
        values = run.row_values(row["name"])
        judged = status(run, row)
        numbers = [value["value"] for value in values]
        typical = [value["value"] for value in values if value["where"].split(",")[0] == "tt"]
        where = ", ".join(value["where"] for value in values)
        cells = ["", "", ""]
        if values:
            cells = [fmt(min(numbers)), fmt(typical[0]) if typical else "", fmt(max(numbers))]
        rows.append([row["about"], row.get("unit", ""), limit_text(row), *cells, where, judged, source(row)])
        if not judged.startswith(("met", "measured")):
            misses.append((row, judged, values))
    return rows, misses


def write(run, curves, envelopes, out, names):
    corners = list(run.corners)
    pn, fm = run.pn, run.fm
    lines = []
    add = lines.append

    add(f"Generated by doc/datasheet.py (`make datasheet`) from {run.label()}. Edit the generator, not this file.")
    add("")
    add("# bazlc datasheet")
    add("")
    add("bazlc is a differential LC VCO hard macro for the clock PLL of an accelerator chip, on IHP SG13G2 "
        "with sg13_lv devices. It covers 4.6 to 5.0 GHz in eight sub-bands over a regulated 1.14 to 1.26 V "
        "supply and 0 to 110 C. The core is complementary, a PMOS cross-coupled pair to vdd and an NMOS pair "
        "cross-coupled through MIM capacitors, sized for an odd-symmetric I-V curve so that tail noise and "
        "device 1/f noise are mixed up around the carrier less than in an NMOS-only core. The tank holds a "
        "lumped 1 nH differential coil (Q of 10), MOS accumulation varactors whose well is filtered from the "
        "vtune pin, and a three-bit cap_cmim bank. A 1:30 NMOS tail mirror biases the core from the reference "
        "current, and a CML buffer drives a divider's input. A two-bit PMOS balance trim is held at one code.")
    add("")
    add("Every figure below comes from that run. Transistor figures were simulated with core, tail, bank "
        "and buffer as Magic extracts them (capacitance only), with the parallel fingers of each transistor "
        "merged into one device with ng by layout/merged.py, the varactor as its schematic's varicaps within "
        "Magic's extraction of the rest of its layout (layout/varactor_extracted.py), the coil as a lumped "
        "model and estimated loads on the rails between cells, sized from the floor plan in doc/floorplan.rst. "
        "The model is fitted to these netlists. A netlist with one device a finger, as Magic writes it, "
        "carries more device capacitance in the kit's model and runs lower in frequency, so neither these "
        "figures nor the model hold for it (doc/failures.rst). "
        "Phase-noise figures are estimates from .noise, because ngspice has no periodic noise "
        "analysis. Model figures come from model/bazlc_vco.sv in Icarus with the parameters that the model "
        "bench fitted at each corner, except those of model/bazlc_vco_tt.params under Real-number model.")
    add("")

    add("## Pins")
    add("")
    levels = ", ".join(f"{fmt(run.osc[c]['vbuf_min_v'])} V at {c}" for c in corners)
    add(table(["Pin", "Direction", "Description", "Level"], [
        ["vdd", "supply", "supply of core, tail, bias and buffer", "1.14 to 1.26 V, regulated"],
        ["vss", "supply", "ground", "0 V"],
        ["iref", "input", "reference current, sunk into the tail mirror's diode", "100 uA"],
        ["en", "input", "high runs the oscillator, low takes core and buffer to zero current and leaves "
         f"the bias on ({fmt(run.startup['iidle'] * 1e3)} mA at ss)", "vss or vdd"],
        ["b2, b1, b0", "input", "band code, b2 the most significant bit, 0 the highest band", "vss or vdd"],
        ["t1, t0", "input", f"PMOS balance trim, to be held at code {run.trim} "
         f"(t1 = {run.trim >> 1}, t0 = {run.trim & 1})", "vss or vdd"],
        ["vtune", "input", "tuning voltage from the loop filter, Kvco positive", "0.2 V to vdd - 0.2 V"],
        ["outp, outn", "output", "CML clock into a divider's input",
         f"smallest differential peak over codes {levels}"],
    ]))
    add("")

    add("## Operating conditions")
    add("")
    add(table(["Condition", "Range"], [
        ["supply vdd", "1.14 to 1.26 V, regulated"],
        ["junction temperature", "0 to 110 C"],
        ["reference current iref", "100 uA"],
        ["vtune", "0.2 V to vdd - 0.2 V, from a loop-filter output of 1 kohm source impedance"],
        ["trim t1 t0", f"code {run.trim}"],
    ]))
    add("")
    add("The sign-off corners are:")
    add("")
    add(table(["Corner", "Process", "vdd (V)", "Temperature (C)", "Passives"],
              [[c, run.corners[c]["process"], fmt(run.vdd[c]), fmt(run.corners[c]["temp"]),
                run.corners[c].get("res", "typical")] for c in corners]))
    add("")

    add("## Characteristics")
    add("")
    rows, misses = characteristics(run)
    add("Min and max are taken over the corners at which a row is measured, and typ is the tt value.")
    add("")
    add(table(["Parameter", "Unit", "Limit", "Min", "Typ", "Max", "Measured at", "Status", "Source"], rows))
    add("")
    add("Further figures of the same run:")
    add("")
    extra = [
        ["differential peak amplitude at outp, outn, smallest of codes 0, 4, 7", "V", "osc",
         *[fmt(run.osc[c]["vbuf_min_v"]) for c in corners]],
        ["phase noise at 100 kHz, complementary core (estimate)", "dBc/Hz", "pn",
         *[fmt(pn[c]["l_100khz_dbc"]) for c in corners]],
        ["phase noise at 1 MHz, NMOS-only reference (estimate)", "dBc/Hz", "pn",
         *[fmt(pn[c]["ref_l_1mhz_dbc"]) for c in corners]],
        ["phase noise at 100 kHz, NMOS-only reference (estimate)", "dBc/Hz", "pn",
         *[fmt(pn[c]["ref_l_100khz_dbc"]) for c in corners]],
        ["tank Q at the oscillating point", "", "pn", *[fmt(pn[c]["q"]) for c in corners]],
        ["noise factor F from .noise", "", "pn", *[fmt(pn[c]["f_noise"]) for c in corners]],
        ["tail-tone FM sideband, complementary core", "dBc", "fm", *[fmt(fm[c]["sb_core_dbc"]) for c in corners]],
        ["tail-tone FM sideband, NMOS-only reference", "dBc", "fm", *[fmt(fm[c]["sb_ref_dbc"]) for c in corners]],
        ["enable to 90% amplitude, code 4 (model)", "ns", "model",
         *[fmt(envelopes[c][3]) for c in corners]],
    ]
    add(table(["Figure", "Unit", "Bench", *corners], extra))
    add("")

    add("## Tuning")
    add("")
    add(f"![frequency against vtune]({names['tuning']})")
    add("")
    add(f"Frequency against vtune for every band code at trim code {run.trim}. The lines are the model in "
        f"Icarus with each corner's fitted parameters, {SWEEP_POINTS} points per code read over "
        f"{SWEEP_CYCLES} cycles from 500 ns after enable. The circles are the tune bench's transistor "
        "frequencies at both ends of vtune, and the crosses are the whole-oscillator check points of the "
        f"model bench (transistors), all with the extracted core. From the {run.name()}.")
    add("")
    add("Kvco below is the slope between the tune bench's two ends of vtune (transistors, extracted core). "
        "The local slope is larger near the middle of the range, where the varactor's C-V curve is steepest.")
    add("")
    add(table(["Band code", *[f"Kvco {c} (MHz/V)" for c in corners]],
              [[code, *[fmt(kvco(run.tune[c][code])) for c in corners]] for code in range(8)]))
    add("")
    local = []
    for c in corners:
        steepest = 0.0
        for code in range(8):
            vtunes, frequencies = np.array(sorted(curves[c][code])).T
            steepest = max(steepest, float(np.max(np.diff(frequencies) / np.diff(vtunes))) * 1e3)
        local.append(f"{fmt(steepest)} MHz/V at {c}")
    add(f"The steepest local slope of the model curves, over {SWEEP_POINTS - 1} steps of vtune, is "
        f"{', '.join(local)}.")
    add("")

    add("## Phase noise")
    add("")
    add(f"![phase noise against offset]({names['phase_noise']})")
    add("")
    add("Phase noise of both cores at tt against offset. The points are the pn bench's estimates at "
        "100 kHz and 1 MHz, from .noise at the operating point and sensitivities from transients, with the "
        "extracted core. The lines are a 1/f^3 plus 1/f^2 sum fitted exactly to the two points of each "
        "core, so they show no more than those two figures do, and neither the 1/f^3 corner nor the flat "
        f"floor far from the carrier is simulated. From the {run.name()}.")
    add("")

    add("## Tail-tone FM")
    add("")
    add(f"![FM sideband against corner]({names['fm']})")
    add("")
    add("FM sideband of a 20 MHz tone of 5% of tail current on both cores at code 4 and vtune = vdd/2, and "
        "the rejection of the complementary core against the NMOS-only reference (fm bench, transistors, "
        f"extracted core). From the {run.name()}.")
    add("")
    add("The rejection moves with vtune, because the varactor's common-mode path cancels part of the core's "
        "own and its sensitivity changes along the C-V curve. These figures are from fm runs outside CI at "
        "commit 9cfa821 with trim code 3 and the reference core at mid-band (doc/readings.rst), not from the "
        "run above.")
    add("")
    add(table(["Corner", "vtune 0.2 V", "vtune vdd - 0.2 V"],
              [["ss", "33.8 dB", "20.2 dB"], ["ff", "14.5 dB", "12.9 dB"]]))
    add("")

    add("## Start-up")
    add("")
    add(f"![start-up envelope]({names['startup']})")
    add("")
    add(f"Differential peak amplitude of the model after en rises, at code {BAND_CODE} and vtune = vdd/2 "
        f"with each corner's parameters, sampled every {ENVELOPE_STEP_PS} ps. The marker is the transistor "
        f"t90 of the startup bench at ss (extracted core), {fmt(run.startup['t90_ns'])} ns to 90% of "
        f"{fmt(run.startup['vfinal_v'])} V. From the {run.name()}.")
    add("")

    add("## Layout")
    add("")
    add("![drawn cells](layout.png)")
    add("")
    add("The drawn cells, from the left core, tail, varactor, bank and buffer, plotted by `make doc/layout.png` "
        "from the layouts that layout/core.py, layout/bank.py and layout/buffer.py draw. This plot is not "
        "made from the sign-off run.")
    add("")

    add("## Integration")
    add("")
    add("### Real-number model")
    add("")
    figures, checks = run.model_file
    add("model/bazlc_vco.sv is handed over with model/bazlc_vco_tt.params, the typical fit that "
        "`make model/bazlc_vco_tt.params` writes from block runs at tt (doc/model.rst). The model_file bench "
        "runs that file as committed in Icarus against the whole oscillator at tt (transistors, every cell "
        f"extracted). From the {run.name()}:")
    add("")
    add(table(["Band code", "vtune (V)", "Transistors (GHz)", "Model (GHz)", "Error (%)"],
              [[code, f"{vtune:.1f}", f"{transistors:.4f}", f"{model:.4f}", f"{error:+.3f}"]
               for code, vtune, transistors, model, error in checks]))
    add("")
    add(f"The largest error is {fmt(figures['f_err_pct'])}% against the specification's 1%. The fits at "
        "the other corners are made afresh in every sign-off run and are not committed.")
    add("")
    add("### Loop filter")
    add("")
    add("Every bench drives vtune through 1 kohm, as a loop filter's output would. The varactor's well is "
        "fed from vtune through Rw and is decoupled to the tank's centre tap by Cw, so the loop sees a "
        "further pole at f = 1/(2 pi well_tau). The model bench fits well_tau with the 1 kohm source in "
        "place, and the loop filter's own output impedance should not be much higher than that to keep "
        "the pole where it is given below.")
    add("")
    add(table(["Corner", "well_tau (ns)", "Third pole (MHz)"],
              [[c, fmt(run.params[c][1]["well_tau"] * 1e9),
                fmt(1 / (2 * math.pi * run.params[c][1]["well_tau"]) / 1e6)] for c in corners]))
    add("")
    add("When en rises, the tank's common mode steps down and the well follows it through Cw, then relaxes "
        "back to vtune with the same time constant. The frequency comes within 0.03 MHz of its settled "
        "value about 250 ns after enable at tt (doc/readings.rst), and a PLL should not be released to "
        "lock before then.")
    add("")

    add("### Power-up and enable")
    add("")
    if run.counts:
        period = run.counts["period_ns"]
        add(f"rtl/bazlc_ctrl.sv registers en, band and trim on a {fmt(1e3 / period)} MHz clock and "
            "raises ready once the oscillator has settled. Its counts are:")
        add("")
        add(table(["Wait", "Cycles", "Time", "Covers"], [
            ["after reset, before en can rise", run.counts["BIAS_CYCLES"],
             f"{fmt(run.counts['BIAS_CYCLES'] * period / 1e3)} us", "settling of the tail's bias filter (vbn)"],
            ["after en rises, before ready", run.counts["ENABLE_CYCLES"],
             f"{fmt(run.counts['ENABLE_CYCLES'] * period)} ns",
             f"start-up ({fmt(run.startup['t90_ns'])} ns at ss on transistors) and the well's relaxation"],
            ["after a band change, before ready", run.counts["CHANGE_CYCLES"],
             f"{fmt(run.counts['CHANGE_CYCLES'] * period)} ns",
             "a band bit switched off, within 0.6 MHz from 25 ns at tt, ss and ff (doc/readings.rst)"],
            ["after a trim change, before ready", run.counts["TRIM_CYCLES"],
             f"{fmt(run.counts['TRIM_CYCLES'] * period)} ns",
             "a trim step moves the well; code 3 to 0 is 0.9 MHz short at 250 ns at ss (doc/readings.rst)"],
        ]))
    else:
        add("The control logic (rtl/bazlc_ctrl.sv) is not built, so no settle counts can be given. What is "
            "known: the tail's bias filter needs about 50 us after power-up before en is raised, start-up "
            f"takes {fmt(run.startup['t90_ns'])} ns at ss on transistors, the frequency is settled 250 ns "
            "after enable, and a band bit switched off settles within 25 ns (doc/readings.rst).")
    add("")
    add("The model's start-up grows at a rate that rises after enable with a time constant fitted from a block "
        "run of core, tail and buffer, never from the startup bench (doc/model.rst). Its t90 at each corner is in "
        f"the table of further figures, against {fmt(run.startup['t90_ns'])} ns at ss on transistors. The control "
        "logic's counts come from the transistor runs.")
    add("")
    add("Start-up to 90% of the final amplitude takes "
        f"{fmt(run.startup['t90_ns'])} ns at ss on transistors (startup bench, from en low with seeded tank "
        "noise). The model's own t90 at each corner is in the table of further figures. With en low the "
        f"bias stays on and draws {fmt(run.startup['iidle'] * 1e3)} mA at ss.")
    add("")

    add("### Supply noise")
    add("")
    margin = 10 * math.log10(10 ** (PUSHING_MARGIN_DB / 10) - 1)
    add(f"Supply noise is turned into phase noise by pushing K (MHz/V, push bench at code 4 and vtune = vdd/2). "
        f"A supply noise density S (V/rtHz) gives an FM term K^2 S^2/(2 df^2) at an offset df, which adds less "
        f"than {fmt_limit(PUSHING_MARGIN_DB)} dB to L when it stays {-margin:.1f} dB below L. The largest S "
        "that meets this at 1 MHz is:")
    add("")
    add(table(["Corner", "Pushing (MHz/V)", "L at 1 MHz (dBc/Hz, estimate)", "Largest supply noise (nV/rtHz)"],
              [[c, fmt(run.push[c]["mhz_per_v"]), fmt(pn[c]["l_1mhz_dbc"]),
                fmt(supply_density(run.push[c]["mhz_per_v"], pn[c]["l_1mhz_dbc"]) * 1e9)] for c in corners]))
    add("")

    add("## Not met or not signed off")
    add("")
    add(f"The run's verdict is {run.report['verdict']}.")
    add("")
    if misses:
        add(table(["Row", "Status", "Figures"],
                  [[row["about"], status, ", ".join(f"{fmt(v['value'])} {v['unit']} at {v['where']}".strip()
                                                    for v in values) or "none"]
                   for row, status, values in misses]))
    else:
        add("Every row of the specification is met in this run.")
    add("")
    if run.report["not_run"]:
        add(f"signoff did not run: {', '.join(map(str, run.report['not_run']))}.")
        add("")
    if run.pending:
        add("signoff/pending lists these items as open:")
        add("")
        add(table(["Item", "Reason"], [[key, reason] for key, reason in run.pending]))
    else:
        add("signoff/pending lists no open item.")
    add("")

    out.joinpath("datasheet.md").write_text("\n".join(lines), encoding="utf-8")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", nargs="?", default="build/signoff/bazlc", help="sign-off run folder")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for datasheet.md and plots")
    options = parser.parse_args()
    names = {"tuning": "datasheet_tuning.png", "phase_noise": "datasheet_phase_noise.png",
             "fm": "datasheet_fm.png", "startup": "datasheet_startup.png"}

    try:
        run = Run(options.run)
        with tempfile.TemporaryDirectory(prefix="datasheet_") as scratch:
            scratch = Path(scratch)
            sweep = compile_model(scratch, MODEL_TB)
            envelope = compile_model(scratch, ENVELOPE_TB)
            with ThreadPoolExecutor(max_workers=2) as pool:
                curves = {c: pool.submit(model_sweep, sweep, run.params[c][0].resolve(), run.trim,
                                         np.linspace(0.2, run.vdd[c] - 0.2, SWEEP_POINTS), scratch / f"sweep_{c}")
                          for c in run.corners}
                envelopes = {c: pool.submit(model_envelope, envelope, run.params[c][0].resolve(), run.trim,
                                            run.vdd[c] / 2, scratch / f"envelope_{c}") for c in run.corners}
                curves = {c: job.result() for c, job in curves.items()}
                envelopes = {c: job.result() for c, job in envelopes.items()}
        options.out.mkdir(parents=True, exist_ok=True)
        plot_tuning(run, curves, options.out / names["tuning"])
        plot_phase_noise(run, options.out / names["phase_noise"])
        plot_fm(run, options.out / names["fm"])
        plot_startup(run, envelopes, options.out / names["startup"])
        write(run, curves, envelopes, options.out, names)
    except (DatasheetError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {options.out / 'datasheet.md'} and {len(names)} plots from {options.run}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
