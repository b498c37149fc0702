"""ngspice runs for the command benches, each deck a process of one thread."""

import os
import re
import subprocess
import threading
from pathlib import Path

ERROR = re.compile(
    r"^\s*(error|fatal)\b|error:|aborted|timestep too small|no such (vector|plot|command|parameter)|"
    r"not a valid|undefined parameter|unable to open|cannot|no writable vector|has no ac value|transient op",
    re.IGNORECASE | re.MULTILINE)
INCLUDE = re.compile(r'^(\.include\s+)"?([^"\s/][^"\s]*)"?\s*$', re.IGNORECASE | re.MULTILINE)


class SimulationError(Exception):
    pass


def signoff_run():
    """The run folder, corner header and cell netlist that signoff gives a command bench."""
    try:
        return Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        raise SimulationError(f"{error} is not set, so this bench runs only under signoff") from None


def write_deck(template, folder, header, netlist, name=None, root=None):
    """The template with the corner's header and netlist after its title, relative includes made absolute.

    Relative includes resolve from root, by default the current folder, which is the project's root where
    signoff starts a command. The package's own place is not used, because an editable install can point
    at another checkout.
    """
    root = Path.cwd() if root is None else root
    template = Path(template)
    text = template.read_text(encoding="utf-8")
    if "\n" not in text.strip():
        raise SimulationError(f"{template} has a title line and nothing else")
    title, body = text.split("\n", 1)
    body = INCLUDE.sub(lambda match: _absolute(match, Path(root)), body)
    deck = Path(folder) / (name or template.name)
    deck.write_text(f'{title}\n.include "{header}"\n.include "{netlist}"\n{body}', encoding="utf-8")
    return deck


def _absolute(match, root):
    # files of the project are found from its root, and anything else (files the bench writes) from the run folder
    path = root / match.group(2)
    return f'{match.group(1)}"{path.as_posix()}"' if path.is_file() else match.group(0)


def run(decks):
    """Run the decks side by side in their own folders, and fail if any of them fails."""
    processes = []
    for deck in decks:
        deck = Path(deck)
        processes.append((deck, subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent,
                                                 stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)))
    outputs = {}

    def collect(deck, process):
        outputs[deck] = process.communicate()[0]

    threads = [threading.Thread(target=collect, args=pair) for pair in processes]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()

    failures = []
    for deck, process in processes:
        log = deck.with_suffix(".log")
        log.write_text(outputs[deck], encoding="utf-8")
        found = ERROR.search(outputs[deck])
        if process.returncode != 0 or found:
            reason = f"'{found.group(0).strip()}'" if found else f"exit {process.returncode}"
            failures.append(f"{deck.name} ({reason}, see {log})")
    if failures:
        raise SimulationError("ngspice failed on " + ", ".join(failures))
