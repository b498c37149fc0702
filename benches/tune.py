"""Every band code at both ends of vtune, the two ends run side by side."""

import os
import subprocess
import sys
from pathlib import Path

from bazlc import ngspice

HERE = Path(__file__).resolve().parent


def main():
    try:
        folder, header, netlist = ngspice.signoff_run()
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (ngspice.SimulationError, KeyError, ValueError) as error:
        print(f"tune: corner setting missing or not a number ({error})", file=sys.stderr)
        return 1

    # tuning range of the loop filter, 0.2 V from either rail
    decks = []
    for end, vtune in (("low", 0.2), ("high", vdd - 0.2)):
        run = folder / end
        run.mkdir(exist_ok=True)
        (run / "tune.txt").unlink(missing_ok=True)
        (run / "tune_end.spice").write_text(f".param vtune={vtune:.4f}\n")
        decks.append(ngspice.write_deck(HERE / "tune_run.spice", run, header, netlist))
    try:
        ngspice.run(decks)
        points = "".join((folder / end / "tune.txt").read_text() for end in ("low", "high"))
    except (OSError, ngspice.SimulationError) as error:
        print(f"tune: {error}", file=sys.stderr)
        return 1
    (folder / "tune.txt").write_text(points)
    return subprocess.run([sys.executable, str(HERE / "tune_post.py")]).returncode


if __name__ == "__main__":
    sys.exit(main())
