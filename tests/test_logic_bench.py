import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
spec = importlib.util.spec_from_file_location("logic", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

GOOD = """failure at 60265.000 ns: frequency 1.2000 MHz from settled at ready
failures = 1
benches/logic_tb.sv:265: $finish called at 64020000000 (1fs)
"""


def test_good_output():
    assert logic.figure(GOOD, "failures") == 1
    assert logic.figure("unknown_outputs = 0\n", "unknown_outputs") == 0


def test_missing_figure_fails():
    with pytest.raises(logic.BenchError, match="no 'unknown_outputs = N' line"):
        logic.figure(GOOD, "unknown_outputs")


@pytest.mark.parametrize("line", ["failures = x", "failures = -1", "failures = 1.5", "failures=0", "failures = 0 2"])
def test_garbled_line_fails(line):
    with pytest.raises(logic.BenchError, match="garbled"):
        logic.figure(GOOD.replace("failures = 1", line), "failures")


def test_repeated_figure_fails():
    with pytest.raises(logic.BenchError, match="2 lines"):
        logic.figure(GOOD + "failures = 0\n", "failures")


def test_fatal_fails(tmp_path):
    command = [sys.executable, "-c", "print('FATAL: model/bazlc_vco.sv:95: no file'); print('failures = 0')"]
    with pytest.raises(logic.BenchError, match="FATAL"):
        logic.run(command, tmp_path / "run.log")
    with pytest.raises(logic.BenchError, match="exit 3"):
        logic.run([sys.executable, "-c", "raise SystemExit(3)"], tmp_path / "run.log")
