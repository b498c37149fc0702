"""The control logic around the real-number model, and its reset test, in Icarus."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

PARAMS = Path("model/bazlc_vco_tt.params")
SEED = 1
RTL = Path("rtl/bazlc_ctrl.sv")
MODEL = Path("model/bazlc_vco.sv")

# vvp prints these for $fatal, $error and a failed file or plusarg
TROUBLE = re.compile(r"^\s*(FATAL|ERROR|Error|error)\b|^\S+:\d+: error:|^VVP error|^Segmentation", re.MULTILINE)


class BenchError(Exception):
    pass


def figure(text, name):
    """The one integer figure `name = N` in a testbench's output."""
    lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{name}\b", line)]
    if not lines:
        raise BenchError(f"no '{name} = N' line in the output")
    if len(lines) > 1:
        raise BenchError(f"{len(lines)} lines give {name}")
    found = re.fullmatch(rf"{name} = (\d+)", lines[0])
    if not found:
        raise BenchError(f"garbled line {lines[0]!r}")
    return int(found.group(1))


def run(command, log):
    try:
        done = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise BenchError(f"can't run {command[0]} ({error})") from None
    log.write_text(done.stdout, encoding="utf-8")
    trouble = TROUBLE.search(done.stdout)
    if done.returncode != 0 or trouble:
        reason = f"'{trouble.group(0).strip()}'" if trouble else f"exit {done.returncode}"
        raise BenchError(f"{command[0]} failed ({reason}, see {log})")
    return done.stdout


def simulate(name, sources, folder, plusargs=()):
    for source in sources:
        if not source.is_file():
            raise BenchError(f"{source} is missing")
    program = folder / f"{name}.vvp"
    program.unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-o", str(program), *map(str, sources)], folder / f"{name}_compile.log")
    output = run(["vvp", "-n", str(program), *plusargs], folder / f"{name}.log")
    for line in output.splitlines():
        if line.startswith(("failure at", "unknown at")):
            print(f"{name}: {line}", file=sys.stderr)
    if "$finish called" not in output:
        raise BenchError(f"{name} ended without $finish, see {folder / f'{name}.log'}")
    return output


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", type=Path, default=PARAMS, help=f"model parameters (default {PARAMS})")
    options = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR") or "build/logic")

    try:
        folder.mkdir(parents=True, exist_ok=True)
        if not options.params.is_file():
            raise BenchError(f"{options.params} is missing")
        output = simulate("logic_tb", [Path("benches/logic_tb.sv"), RTL, MODEL], folder,
                          [f"+bazlc_params={options.params.resolve()}", f"+bazlc_seed={SEED}"])
        failures = figure(output, "failures")
        output = simulate("logic_reset_tb", [Path("benches/logic_reset_tb.sv"), RTL], folder)
        unknown_outputs = figure(output, "unknown_outputs")
    except (OSError, BenchError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_outputs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
