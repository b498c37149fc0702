"""Tail-tone sidebands of both cores, each run in a deck of its own."""

import os
import sys
from pathlib import Path

from bazlc import ngspice, rawfile, sideband

HERE = Path(__file__).resolve().parent
TONE = 20e6
SETTLE = 250e-9


def carrier(path, plus, minus):
    plot = rawfile.read(path, [plus, minus])
    return sideband.read_sidebands(plot.axis, plot[plus] - plot[minus], TONE, SETTLE)


def main():
    try:
        folder, header, netlist = ngspice.signoff_run()
    except ngspice.SimulationError as error:
        print(f"fm: {error}", file=sys.stderr)
        return 1

    # values given to signoff (--at tone=0 for the floor, --at vtune=0.2) override the decks' own
    overrides = [f".param {name}={os.environ[f'SIGNOFF_{name.upper()}']}" for name in ("tone", "vtune")
                 if os.environ.get(f"SIGNOFF_{name.upper()}")]
    (folder / "fm_params.spice").write_text("\n".join(["* values given to signoff", *overrides]) + "\n")

    try:
        decks = [ngspice.write_deck(HERE / name, folder, header, netlist) for name in ("fm_core.spice", "fm_ref.spice")]
        for stale in ("fm_core.raw", "fm_ref.raw"):
            (folder / stale).unlink(missing_ok=True)
        ngspice.run(decks)
        core = carrier(folder / "fm_core.raw", "v(xdut.tp)", "v(xdut.tn)")
        reference = carrier(folder / "fm_ref.raw", "v(rp)", "v(rn)")
        slow = rawfile.read(folder / "fm_core.raw", ["v(xdut.ct)", "v(xdut.xvar.w)"])
        ct = sideband.tone_of(slow.axis, slow["v(xdut.ct)"], TONE, SETTLE)
        gate_well = sideband.tone_of(slow.axis, slow["v(xdut.ct)"] - slow["v(xdut.xvar.w)"], TONE, SETTLE)
    except (OSError, ngspice.SimulationError, rawfile.RawFileError, sideband.SidebandError) as error:
        print(f"fm: {error}", file=sys.stderr)
        return 1

    for name, value in (("sb_core_dbc", core.pm_dbc), ("am_core_dbc", core.am_dbc),
                        ("f_core_ghz", core.frequency / 1e9),
                        ("sb_ref_dbc", reference.pm_dbc), ("am_ref_dbc", reference.am_dbc),
                        ("f_ref_ghz", reference.frequency / 1e9),
                        ("ct_20mhz_mv", 1e3 * ct.amplitude),
                        ("gate_well_20mhz_mv", 1e3 * gate_well.amplitude),
                        ("rejection_db", reference.pm_dbc - core.pm_dbc)):
        print(f"{name} = {value:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
