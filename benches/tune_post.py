"""Tuning figures from the points the tune bench wrote."""

import os
import sys

from bazlc.worst import WorstError, worst

BAND = (4.6, 5.0)


def read_points(path):
    points = {}
    with open(path, encoding="utf-8") as handle:
        for line in handle:
            words = line.split()
            if len(words) != 6 or words[0] != "point":
                raise ValueError(f"{path}: garbled line {line.strip()!r}")
            code = int(words[1]) * 4 + int(words[2]) * 2 + int(words[3])
            points.setdefault(code, {})[float(words[4])] = float(words[5])
    if sorted(points) != list(range(8)) or any(len(ends) != 2 for ends in points.values()):
        raise ValueError(f"{path}: expected both vtune ends of codes 0 to 7")
    return points


def main():
    try:
        points = read_points(os.path.join(os.environ["SIGNOFF_DIR"], "tune.txt"))
        bands = {}
        kvco = {}
        for code, ends in points.items():
            (v_low, f_at_low), (v_high, f_at_high) = sorted(ends.items())
            bands[code] = (min(f_at_low, f_at_high), max(f_at_low, f_at_high))
            kvco[f"code{code}"] = abs(f_at_high - f_at_low) * 1e3 / (v_high - v_low)

        _, f_low = worst({f"code{c}": band[0] for c, band in bands.items()}, "min")
        _, f_high = worst({f"code{c}": band[1] for c, band in bands.items()}, "max")

        # overlap of each pair of frequency-adjacent sub-bands that meets the band
        ordered = sorted(bands.values())
        overlaps = {}
        for lower, upper in zip(ordered, ordered[1:]):
            if upper[0] < BAND[1] and lower[1] > BAND[0]:
                overlaps[f"{lower[0]:.3f}"] = (lower[1] - upper[0]) * 1e3
        _, overlap_min = worst(overlaps, "min")
        _, kvco_max = worst(kvco, "max")
    except (OSError, ValueError, KeyError, WorstError) as error:
        print(f"tune_post: {error}", file=sys.stderr)
        return 1

    for code in range(8):
        print(f"f_code{code}_ghz = {bands[code][0]:.4f}")
    print(f"f_low_ghz = {f_low:.4f}")
    print(f"f_high_ghz = {f_high:.4f}")
    print(f"overlap_min_mhz = {overlap_min:.1f}")
    print(f"kvco_max_mhz_v = {kvco_max:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
