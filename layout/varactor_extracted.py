"""usage: python3 layout/varactor_extracted.py GDS SCHEMATIC NETLIST

Magic can't extract sg13_hv_svaricap, so the varactor's netlist is the schematic's varicaps with Magic's other
devices and wiring capacitance. The capacitance that Magic finds inside a lone varicap (the gate fingers' coupling,
which the kit's model holds as ck_g12, and the gates over the well) is taken off, so that it is not counted twice.
"""
import os
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db

def flat(gds, folder, name, varicap_only=False):
    """The layout's top cell flattened with only its own labels, or one varicap with its pins labelled."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    if varicap_only:
        device = next(layout.cell(index) for index in top.called_cells() if layout.cell(index).name.startswith("SVaricap"))
        top = layout.create_cell("lone")
        top.insert(db.CellInstArray(device.cell_index(), db.Trans()))
        pins = sorted((polygon.bbox() for polygon in db.Region(device.begin_shapes_rec(layout.layer(8, 2))).merged().each()),
                      key=lambda box: box.bottom)
        named = {"G1": pins[0], "G2": pins[-1], "W": next(pin for pin in pins if pin.width() < 1000)}
        for pin, box in named.items():
            top.shapes(layout.layer(8, 25)).insert(db.Text(pin, box.center().x, box.center().y))
    for index in top.called_cells():
        for layer in layout.layer_indexes():
            layout.cell(index).shapes(layer).clear(db.Shapes.STexts)
    top.flatten(True)
    top.name = name
    options = db.SaveLayoutOptions()
    options.add_cell(top.cell_index())
    layout.write(str(folder / f"{name}.gds"), options)


def magic(folder, name):
    """Magic's devices and capacitors of a flat layout: (device lines, {(node, node): farads})."""
    script = f"""drc off
gds read {name}.gds
load {name}
select top cell
expand
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o {name}.spice
puts "EXTRACTED"
quit -noprompt
"""
    (folder / f"{name}.tcl").write_text(script)
    rc = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), f"{name}.tcl"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if "EXTRACTED" not in run.stdout or not (folder / f"{name}.spice").exists():
        sys.exit(f"magic did not finish on {name}, see {folder / (name + '.log')}")
    devices, capacitors = [], defaultdict(float)
    for line in (folder / f"{name}.spice").read_text().splitlines():
        words = line.split()
        if not words or line.startswith(("*", ".")):
            continue
        if words[0][0] in "Cc":
            value = re.fullmatch(r"([\d.e+-]+)([fpnu]?)", words[3].lower())
            if not value:
                sys.exit(f"unread capacitor: {line}")
            farads = float(value[1]) * {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}[value[2]]
            capacitors[tuple(sorted(words[1:3]))] += farads
        elif words[0][0] in "Xx":
            devices.append(words)
        else:
            sys.exit(f"unread line: {line}")
    return devices, capacitors


gds, schematic, target = (Path(name) for name in sys.argv[1:4])
folder = target.parent / "varactor_magic"
folder.mkdir(parents=True, exist_ok=True)

# schematic: ports and varicaps
text = schematic.read_text()
ports = re.search(r"^\.subckt varactor (.*)$", text, re.M)[1].split()
varicaps = [line.split(";")[0].split("$")[0].split() for line in text.splitlines() if re.match(r"x\S+ .*\ssg13_hv_svaricap(_tlevc)?\b", line, re.I)]
if len(varicaps) != 4:
    sys.exit(f"expected four varicaps in {schematic}, found {len(varicaps)}")

# magic on the cell and on one varicap alone
flat(gds, folder, "varactor")
flat(gds, folder, "lone", varicap_only=True)
devices, capacitors = magic(folder, "varactor")
_, own = magic(folder, "lone")
if not own:
    sys.exit("magic found no capacitance in a lone varicap")

# take each varicap's own capacitance off the pairs of nets it joins
for words in varicaps:
    nets = dict(zip(("G1", "W", "G2", "bn"), words[1:5]))
    for (one, other), farads in own.items():
        pair = tuple(sorted(nets.get(node, nets["bn"]) for node in (one, other)))
        if pair[0] != pair[1]:
            capacitors[pair] = max(capacitors[pair] - farads, 0.0)

# netlist: the schematic's varicaps, magic's other devices, wiring capacitance, and a dc path from floating metal
kept = [words for words in devices if not any(re.fullmatch(r"sg13_.._.mos|sg13_hv_svaricap", word) for word in words)]
lines = [" ".join(words) for words in varicaps + kept]
lines += [f"Cw{n} {a} {b} {farads:.6g}" for n, ((a, b), farads) in enumerate(sorted(capacitors.items())) if farads > 0]
nodes = {node for words in varicaps + kept for node in words[1:] if "=" not in node} | set(ports)
loose = sorted({node for pair, farads in capacitors.items() if farads > 0 for node in pair} - nodes)
lines += [f"Rfloat{n} {node} 0 1e15" for n, node in enumerate(loose)]
target.write_text("\n".join([f"* varactor: schematic varicaps, magic's other devices and wiring capacitance from {gds}",
                             f".subckt varactor {' '.join(ports)}", *lines, ".ends varactor", ""]))
print(f"wrote {target}: {sum(farads for farads in capacitors.values()) * 1e15:.1f} fF of wiring, "
      f"{sum(own.values()) * 4e15:.1f} fF taken off for the varicaps' own")
