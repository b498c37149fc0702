"""Largest voltage between any two terminals of the thin-oxide transistors in a run, from its deck and raw files."""

import argparse
import itertools
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from bazlc import rawfile

TERMINALS = ("drain", "gate", "source", "bulk")
GROUND = {"0", "gnd"}
INCLUDE = re.compile(r'^\.include\s+"?([^"\s]+)"?\s*$', re.IGNORECASE)


class NetlistError(Exception):
    """A deck that cannot be read, or one without the devices asked for."""


@dataclass
class Device:
    path: str
    model: str
    nodes: tuple

    def label(self):
        nets = ", ".join(f"{name} {node}" for name, node in zip(TERMINALS, self.nodes))
        return f"{self.path} ({self.model}; {nets})"


@dataclass
class Peak:
    device: Device
    first: str
    second: str
    volts: float
    where: str

    def label(self):
        return f"{self.where}: {self.device.label()}, {self.first}-{self.second} {self.volts:.4f} V"


def lines(deck):
    """The deck's statements, includes read in place, continuations joined, comments dropped."""
    deck = Path(deck)
    if not deck.is_file():
        raise NetlistError(f"{deck}: no such deck")
    statements = []
    for raw in deck.read_text(encoding="utf-8", errors="replace").splitlines():
        text = re.split(r"\s[$;]", raw, maxsplit=1)[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.startswith("+"):
            if not statements:
                raise NetlistError(f"{deck}: continuation line before any statement")
            statements[-1] += " " + text[1:].strip()
            continue
        found = INCLUDE.match(text.strip())
        if found:
            path = Path(found.group(1))
            path = path if path.is_absolute() else deck.parent / path
            # model libraries are left to ngspice, but a missing netlist would drop its cells unseen
            if path.suffix in (".spice", ".sp", ".cir"):
                if not path.is_file():
                    raise NetlistError(f"{deck}: included netlist {path} does not exist")
                statements.extend(lines(path))
            continue
        statements.append(text.strip())
    return statements


def subcircuits(statements):
    """Ports and instance lines of every subcircuit, and the top level's instance lines."""
    cells = {}
    top = []
    current = None
    for statement in statements:
        words = statement.lower().split()
        if words[0] == ".subckt":
            if current is not None:
                raise NetlistError(f"nested .subckt {words[1]}")
            ports = [word for word in words[2:] if "=" not in word]
            current = words[1]
            cells[current] = (ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            current = None
        elif words[0].startswith("x"):
            (cells[current][1] if current is not None else top).append(words)
    if current is not None:
        raise NetlistError(f".subckt {current} has no .ends")
    return cells, top


def devices(deck, scope, models):
    """Every instance of one of the models under the top-level instance scope, with flattened node names."""
    cells, top = subcircuits(lines(deck))
    found = [words for words in top if words[0] == scope.lower()]
    if len(found) != 1:
        raise NetlistError(f"{deck}: {len(found)} top-level instances named {scope}")
    models = {model.lower() for model in models}
    result = []

    def walk(words, path, outer):
        nodes = [word for word in words[1:] if "=" not in word]
        model, nodes = nodes[-1], nodes[:-1]
        if model in models:
            if len(nodes) != len(TERMINALS):
                raise NetlistError(f"{path}: {len(nodes)} nodes on a {model}")
            result.append(Device(path, model, tuple(outer(node) for node in nodes)))
            return
        if model not in cells:
            return
        ports, body = cells[model]
        if len(ports) != len(nodes):
            raise NetlistError(f"{path}: {len(nodes)} nodes on {model}, which has {len(ports)} ports")
        mapping = {port: outer(node) for port, node in zip(ports, nodes)}

        def inner(node):
            if node in GROUND:
                return "0"
            return mapping.get(node, f"{path}.{node}")

        for child in body:
            walk(child, f"{path}.{child[0]}", inner)

    walk(found[0], found[0][0], lambda node: "0" if node in GROUND else node)
    if not result:
        raise NetlistError(f"{deck}: no {', '.join(sorted(models))} under {scope}")
    return result


def peaks(found, raw, start, stop, where):
    """The largest voltage of each terminal pair of each device over start to stop in one raw file."""
    names = sorted({node for device in found for node in device.nodes if node != "0"})
    plot = rawfile.read(raw, [f"v({name})" for name in names])
    window = (plot.axis >= start) & (plot.axis <= stop)
    if window.sum() < 2:
        raise rawfile.RawFileError(f"{raw}: fewer than two points from {start:g} to {stop:g} s")
    waves = {name: plot[f"v({name})"][window] for name in names}
    waves["0"] = np.zeros(int(window.sum()))
    result = []
    for device in found:
        for (first, one), (second, other) in itertools.combinations(zip(TERMINALS, device.nodes), 2):
            volts = float(np.max(np.abs(waves[one] - waves[other])))
            result.append(Peak(device, first, second, volts, where))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("raws", nargs="+", help="raw files, each written after one transient of the deck")
    parser.add_argument("--scope", default="xdut", help="top-level instance whose devices are read")
    parser.add_argument("--models", default="sg13_lv_nmos,sg13_lv_pmos")
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--stop", type=float, required=True)
    parser.add_argument("--name", default="vterm_max_v")
    parser.add_argument("--list-above", type=float, default=None,
                        help="also list gate-source and gate-drain peaks above this voltage")
    options = parser.parse_args(argv)

    try:
        found = devices(options.deck, options.scope, options.models.split(","))
        every = []
        for raw in options.raws:
            every.extend(peaks(found, raw, options.start, options.stop, Path(raw).stem))
    except (NetlistError, rawfile.RawFileError, OSError) as error:
        print(f"terminals: {error}", file=sys.stderr)
        return 1

    worst = max(every, key=lambda peak: peak.volts)
    print(f"terminals: {len(found)} devices, largest {worst.label()}")
    if options.list_above is not None:
        # each device and terminal pair once, at the run where it peaks
        highest = {}
        for peak in every:
            key = (peak.device.path, peak.first, peak.second)
            if {peak.first, peak.second} in ({"gate", "drain"}, {"gate", "source"}) and peak.volts > options.list_above:
                if key not in highest or peak.volts > highest[key].volts:
                    highest[key] = peak
        for peak in sorted(highest.values(), key=lambda peak: -peak.volts):
            print(f"terminals: above {options.list_above:g} V: {peak.label()}")
    print(f"{options.name} = {worst.volts:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
