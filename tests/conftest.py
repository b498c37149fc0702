import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

# one thread for numpy and the commands it starts
for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[variable] = "1"

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
FIGURE = re.compile(r"([A-Za-z0-9_]+) = ([-+]?\d\.\d+e[-+]\d+)")


def run_ngspice(deck, folder):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the raw-file fixtures cannot be made")
    result = subprocess.run(["ngspice", "-b", str(CASES / deck)], cwd=folder,
                            capture_output=True, text=True)
    log = folder / (Path(deck).stem + ".log")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        pytest.fail(f"ngspice failed on {deck}:\n{result.stdout}\n{result.stderr}")
    return log


@pytest.fixture(scope="session")
def rc_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc")
    run_ngspice("rc_tran.spice", folder)
    return folder


@pytest.fixture(scope="session")
def cubic_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cubic")
    run_ngspice("cubic_dc.spice", folder)
    return folder


@pytest.fixture(scope="session")
def tone_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tone")
    run_ngspice("tone_tran.spice", folder)
    return folder


@pytest.fixture(scope="session")
def tank_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tank")
    run_ngspice("tank_ac.spice", folder)
    return folder


class Command:
    def __init__(self, result):
        self.returncode = result.returncode
        self.stdout = result.stdout
        self.stderr = result.stderr

    @property
    def figures(self):
        figures = {}
        for line in self.stdout.splitlines():
            match = FIGURE.fullmatch(line)
            assert match, f"unparsed output line {line!r}"
            figures[match.group(1)] = float(match.group(2))
        return figures


@pytest.fixture
def command():
    def run(module, *args):
        result = subprocess.run([sys.executable, "-m", f"bazlc.{module}", *map(str, args)],
                                cwd=ROOT, capture_output=True, text=True)
        return Command(result)
    return run
