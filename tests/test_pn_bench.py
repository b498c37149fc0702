import argparse
import math
import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).parent.parent
spec = importlib.util.spec_from_file_location("pn", ROOT / "benches" / "pn.py")
pn = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pn)

EXTRACTED = """* core, extracted
.subckt core tp tn tail vbn t0 t1 vdd vss
X0 tn tp vdd vdd sg13_lv_pmos w=6u l=0.13u
X1 vdd vdd vdd vdd sg13_lv_pmos w=6u l=0.13u
X7 st0 tn tp vdd sg13_lv_pmos w=6u l=0.13u
X10 vdd tn tp vdd sg13_lv_pmos w=6u l=0.13u
X11 tp tn vdd vdd sg13_lv_pmos w=6u l=0.13u
X36 tail gn1 tp vss sg13_lv_nmos w=5u l=0.13u
X49 tp gn1 tail vss sg13_lv_nmos w=5u l=0.13u
X46 tail gn2 tn vss sg13_lv_nmos w=5u l=0.13u
X17 gn1 vbn vss rppd l=20u w=0.5u b=0
.ends core
.subckt other tp tn tail
X99 tp gn1 tail vss sg13_lv_nmos w=5u l=0.13u
.ends other
"""


def test_fingers_found_by_their_nets():
    sides = {source.name: source.density for source in pn.COMPLEMENTARY.sources}
    assert pn.instances(EXTRACTED, "core", sides["nmos"]) == ["x36", "x49"]
    assert pn.instances(EXTRACTED, "core", sides["pmos"]) == ["x10", "x11"]
    assert pn.instances(EXTRACTED, "core", sides["trim0"]) == ["x7"]
    assert pn.instances(EXTRACTED, "core", sides["trim1"]) == []
    schematic = (ROOT / "spice" / "core.spice").read_text()
    assert pn.instances(schematic, "core", sides["nmos"]) == ["xmn1"]
    assert pn.instances(schematic, "core", sides["pmos"]) == ["xmp1"]


def ascii_raw(names, rows):
    lines = ["Title: test", "Date: today", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, row in enumerate(rows):
        lines.append(f" {point}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
    return "\n".join(lines) + "\n"


def test_ascii_vectors_with_shared_names(tmp_path):
    names = ["frequency", "onoise_spectrum", "onoise_n.x1.nsg13_lv_nmos", "onoise_n.x1.nsg13_lv_nmos_flicker",
             "onoise_n.x1.nsg13_lv_nmos_flicker", "onoise_n.xr.nr1_body 1/f noise"]
    path = tmp_path / "devices.raw"
    path.write_text(ascii_raw(names, [[1e5, 3e-10, 2e-10, 1e-10, 1e-11, 4e-12], [1e6, 1e-10, 6e-11, 3e-11, 3e-12, 1e-12]]))
    found = pn.ascii_vectors(path, ["onoise_n.x1.nsg13_lv_nmos"])
    assert np.array_equal(found["frequency"], [1e5, 1e6])
    assert np.array_equal(found["onoise_n.x1.nsg13_lv_nmos"], [2e-10, 6e-11])
    with pytest.raises(pn.BenchError, match="2 vectors named"):
        pn.ascii_vectors(path, ["onoise_n.x1.nsg13_lv_nmos_flicker"])
    with pytest.raises(pn.BenchError, match="0 vectors named"):
        pn.ascii_vectors(path, ["onoise_n.x2.nsg13_lv_nmos"])
    path.write_text(path.read_text().rsplit("\n", 2)[0] + "\n")
    with pytest.raises(pn.BenchError, match="fields"):
        pn.ascii_vectors(path, ["onoise_n.x1.nsg13_lv_nmos"])
    with pytest.raises(pn.BenchError, match="no such raw file"):
        pn.ascii_vectors(tmp_path / "absent.raw", ["onoise_spectrum"])


def options(**changes):
    values = dict(state=20e-9, skip=7.5e-9, start=100e-9, release=70e-9, scale=1.0, settled=False)
    return argparse.Namespace(**{**values, **changes})


def test_schedule_pushes_each_group_both_ways():
    chosen = options(scale=2.0)
    states = pn.schedule(["tail", "vbn", "well"], chosen)
    assert [(state.group, state.sign) for state in states] == [
        ("base", 0), ("tail", 1), ("tail", -1), ("vbn", 1), ("vbn", -1), ("well", 1), ("well", -1)]
    assert [round(state.step * 1e9) for state in states] == [100, 110, 130, 150, 170, 190, 210]
    assert round(states[-1].stop * 1e9) == 230
    text = pn.pushes(pn.COMPLEMENTARY, states, chosen, {"nbiasset": 0.3138, "vbnset": 1.0363})
    lines = {line.split(" ", 1)[0]: line.split(" ", 1)[1] for line in text.splitlines() if " " in line}
    assert lines["vptail"] == "ptail 0 pwl(0 0 1.1e-07 0 1.101e-07 0.0002 1.3e-07 0.0002 1.301e-07 -0.0002 " \
        "1.5e-07 -0.0002 1.501e-07 0)"
    assert lines["vpnmos"] == "pnmos 0 dc 0"
    assert lines["vpvbn"] == "pvbn 0 pwl(0 0 1.5e-07 0 1.501e-07 0.02 1.7e-07 0.02 1.701e-07 -0.02 1.9e-07 -0.02 " \
        "1.901e-07 0)"
    assert lines["alter"] == "@vtstep[pwl] = [ 0 0 1.9e-07 0 1.901e-07 0.04 2.1e-07 0.04 2.101e-07 -0.04 ]"
    assert lines["vnbiasset"] == "nbiasset 0 dc 0.3138"
    assert lines["vvbnset"] == "vbnset 0 dc 1.0363"
    assert lines["vphold"] == "phold 0 dc 1"
    assert lines["vpclamp"] == "pclamp 0 pwl(0 1 7e-08 1 7.01e-08 0)"
    assert lines[".csparam"] == "tstop = 2.31e-07"
    reference = pn.pushes(pn.REFERENCE, pn.schedule(["tail", "well"], chosen), options(settled=True, release=0),
                          {"nbiasset": 0.3138})
    assert "vtstep" not in reference and "vbnset" not in reference
    assert "vpwell pwell 0 pwl(0 0 1.5e-07 0 1.501e-07 5e-06" in reference
    assert "vphold phold 0 dc 0" in reference and "vpclamp pclamp 0 dc 0" in reference


def test_bench_fails_outside_signoff(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "benches/pn.py"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "not set" in result.stderr


def test_bench_fails_on_a_missing_netlist(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(tmp_path / "absent.spice"), SIGNOFF_TEMP="27", SIGNOFF_VDD="1.2")
    result = subprocess.run([sys.executable, "benches/pn.py"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "absent.spice is missing" in result.stderr


def known_states(states, well_slope=3.3e8):
    # settled: 1.05e10 Hz/A of tail, -2e7 Hz/V of vbn and 3.2e8 Hz/V of well; while a state is read its well
    # still relaxes, and the well's slope then reads well_slope
    level = {("vbn", 1): 0.01, ("vbn", -1): -0.01}
    pieces, means = [], []
    for index, state in enumerate(states):
        target = 0.6 + 0.02 * state.sign * (state.group == "well")
        vbn = 1.0363 + level.get((state.group, state.sign), 0.0)
        settled = 4.8e9 + 1.05e10 * 100e-6 * state.sign * (state.group == "tail") - 2e7 * (vbn - 1.0363) \
            + 3.2e8 * (target - 0.6)
        rows = []
        for number in range(5):
            well = target + (0.003 - 0.001 * index) * math.exp(-(7.5e-9 + 2.5e-9 * number) / 37e-9)
            rows.append({"state": index, "frequency": settled + well_slope * (well - target), "well": well,
                         "vbn": vbn})
        pieces += rows
        means.append({"frequency": rows[-1]["frequency"], "amplitude": 0.86, "well": rows[-1]["well"],
                      "vbn": vbn, "target": target})
    return pieces, means


def test_sensitivities_of_a_known_oscillator():
    states = pn.schedule(["tail", "vbn", "well"], options())
    pieces, means = known_states(states)
    gains, slopes, rms = pn.sensitivities(pn.COMPLEMENTARY, states, pieces, means, options())
    assert gains["tail"] == pytest.approx(1.05e10, rel=1e-6)
    assert gains["vbn"] == pytest.approx(-2e7, rel=1e-6)
    assert gains["well"] == pytest.approx(3.2e8, rel=1e-6)
    assert slopes["well"] == pytest.approx(3.3e8, rel=1e-6)
    assert rms < 1e-2
    # the same shifts read against twice the push give half the gain
    gains, _, _ = pn.sensitivities(pn.COMPLEMENTARY, states, pieces, means, options(scale=2.0))
    assert gains["tail"] == pytest.approx(1.05e10 / 2, rel=1e-6)


def test_sensitivities_of_the_reference():
    # its well is read by the fitted slope alone, there being no settled value to push it to
    states = pn.schedule(["tail", "well"], options())
    pieces, means = known_states(states, well_slope=2.7e8)
    for piece in pieces:
        del piece["vbn"]
    gains, slopes, _ = pn.sensitivities(pn.REFERENCE, states, pieces, means, options())
    assert gains["well"] == slopes["well"] == pytest.approx(2.7e8, rel=1e-6)
    assert gains["tail"] == pytest.approx(1.05e10, rel=1e-6)
