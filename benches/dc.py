"""Fit of the core's DC sweep about each trim code's own oscillating averages."""

import re
import sys
from pathlib import Path

from bazlc import fit, ngspice, rawfile

HERE = Path(__file__).resolve().parent
VMAX = 0.8
FIGURE = re.compile(r"^\s*([a-z0-9_]+) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.MULTILINE)
NEEDED = ["vbn_v", "alpha", "rp_ohm", "fres_ghz", "held_code",
          *[f"{name}_t{code}_v" for name in ("vcm", "vtail") for code in range(4)]]


def figures(log):
    found = {}
    for name, value in FIGURE.findall(log.read_text(encoding="utf-8")):
        if name in found and found[name] != float(value):
            raise fit.FitError(f"{log.name} gives {name} twice, as {found[name]} and {value}")
        found[name] = float(value)
    missing = [name for name in NEEDED if name not in found]
    if missing:
        raise fit.FitError(f"{log.name} lacks {', '.join(missing)}")
    return found


def main():
    try:
        folder, header, netlist = ngspice.signoff_run()

        # the whole oscillator: operating point, coupling ratio, loaded tank and the averages of every code
        (folder / "dc_sweep.raw").unlink(missing_ok=True)
        ngspice.run([ngspice.write_deck(HERE / "dc_osc.spice", folder, header, netlist)])
        point = figures(folder / "dc_osc.log")

        # the swept cores alone, so that no sweep point has to solve the oscillator again
        lines = [f".param vbn={point['vbn_v']:.9g} alpha={point['alpha']:.9g}"]
        for code in range(4):
            lines.append(f".param cm{code}={point[f'vcm_t{code}_v']:.9g} tail{code}={point[f'vtail_t{code}_v']:.9g}")
        (folder / "dc_point.spice").write_text("\n".join(lines) + "\n")
        ngspice.run([ngspice.write_deck(HERE / "dc_sweep.spice", folder, header, netlist)])

        columns = [f"i(v.xc{code}.vmp)" for code in range(4)]
        plot = rawfile.read(folder / "dc_sweep.raw", ["v(drv)", *columns])
        fits = [fit.fit_cubic(plot["v(drv)"], plot[column], VMAX) for column in columns]
        held = int(point["held_code"])
        if held not in range(4) or held != point["held_code"]:
            raise fit.FitError(f"held trim code {point['held_code']} is not one of 0 to 3")
        v0 = fit.amplitude(fits[held].a1, fits[held].a3, point["rp_ohm"])
    except (OSError, ngspice.SimulationError, rawfile.RawFileError, fit.FitError) as error:
        print(f"dc: {error}", file=sys.stderr)
        return 1

    for name in NEEDED:
        print(f"{name} = {point[name]:.6e}")
    for code, result in enumerate(fits):
        print(f"a2_a1_t{code} = {result.a2_a1:.6e}")
    for name, value in (("a1", fits[held].a1), ("a2", fits[held].a2), ("a3", fits[held].a3),
                        ("a2_a1", fits[held].a2_a1), ("v0_pred_v", v0)):
        print(f"{name} = {value:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
