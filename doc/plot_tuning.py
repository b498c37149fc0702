"""Sub-band ranges per band code and corner, from the tune bench's tune.txt files.

python3 doc/plot_tuning.py build/signoff/bazlc/spec/tune doc/tuning.png
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ("ss", "tt", "ff")


def read_bands(path):
    bands = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) != 6 or words[0] != "point":
            raise ValueError(f"{path}: garbled line {line!r}")
        code = int(words[1]) * 4 + int(words[2]) * 2 + int(words[3])
        bands.setdefault(code, []).append(float(words[5]))
    if sorted(bands) != list(range(8)) or any(len(ends) != 2 for ends in bands.values()):
        raise ValueError(f"{path}: expected both vtune ends of codes 0 to 7")
    return {code: (min(ends), max(ends)) for code, ends in bands.items()}


def main(folder, output):
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for offset, corner in zip((-0.25, 0, 0.25), CORNERS):
        bands = read_bands(Path(folder) / corner / "tune.txt")
        for code, (low, high) in bands.items():
            axes.plot([code + offset] * 2, [low, high], linewidth=5, solid_capstyle="butt",
                      color={"ss": "tab:blue", "tt": "tab:green", "ff": "tab:red"}[corner],
                      label=corner if code == 0 else None)
    axes.axhspan(4.6, 5.0, color="0.9", zorder=0, label="4.6 to 5.0 GHz")
    axes.set_xlabel("band code (b2 b1 b0)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_xticks(range(8))
    axes.set_title("bazlc sub-bands over vtune 0.2 V to vdd - 0.2 V (core, tail and varactor extracted)")
    axes.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
