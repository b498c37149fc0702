import os
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).parent.parent / "benches" / "tune_post.py"

# two ends of vtune for codes 0 to 7, sub-bands 300 MHz wide and 200 MHz apart, code 3 widest
BANDS = {0: (5.30, 5.60), 1: (5.10, 5.40), 2: (4.90, 5.20), 3: (4.65, 5.05),
         4: (4.50, 4.80), 5: (4.30, 4.62), 6: (4.10, 4.40), 7: (3.90, 4.20)}


def lines(bands, order=1):
    text = []
    for code, (low, high) in bands.items():
        bits = f"{code >> 2 & 1} {code >> 1 & 1} {code & 1}"
        text += [f"point {bits} 0.2 {low}", f"point {bits} 1 {high}"]
    return text[::order]


def run(folder, text):
    if text is not None:
        (folder / "tune.txt").write_text("\n".join(text) + "\n")
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)})
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    return done.returncode, {name: float(value) for name, value in figures.items()}


@pytest.mark.parametrize("order", [1, -1])
def test_known_bands_in_both_orders(tmp_path, order):
    code, figures = run(tmp_path, lines(BANDS, order))
    assert code == 0
    assert figures["f_low_ghz"] == pytest.approx(3.90)
    assert figures["f_high_ghz"] == pytest.approx(5.60)
    # pairs meeting 4.6 to 5.0 GHz: (4.50, 4.80) with (4.65, 5.05) overlaps 150 MHz,
    # (4.30, 4.62) with (4.50, 4.80) 120 MHz, (4.65, 5.05) with (4.90, 5.20) 150 MHz
    assert figures["overlap_min_mhz"] == pytest.approx(120.0)
    assert figures["kvco_max_mhz_v"] == pytest.approx(400 / 0.8)


def test_gap_reads_negative(tmp_path):
    bands = dict(BANDS)
    bands[4] = (4.40, 4.62)
    code, figures = run(tmp_path, lines(bands))
    assert code == 0
    assert figures["overlap_min_mhz"] == pytest.approx(-30.0)


def test_garbled_line_fails(tmp_path):
    text = lines(BANDS)
    text[3] = "point 0 1 x 0.2 4.9"
    code, figures = run(tmp_path, text)
    assert code != 0 and not figures


def test_missing_code_fails(tmp_path):
    code, figures = run(tmp_path, lines(BANDS)[:-2])
    assert code != 0 and not figures


def test_missing_file_fails(tmp_path):
    code, figures = run(tmp_path, None)
    assert code != 0 and not figures
