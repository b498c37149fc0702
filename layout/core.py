import os
import sys
from pathlib import Path

kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout"
sys.path[0:0] = [str(kit / "python"), str(kit / "python/pycell4klayout-api/source/python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "m1": (8, 0), "v1": (19, 0), "m2": (10, 0),
          "v2": (29, 0), "m3": (30, 0), "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0), "pin1": (8, 2)}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
CUTS = {"m1": ("v1", 0.19, 0.29, 0.05), "m2": ("v2", 0.19, 0.29, 0.05), "m3": ("v3", 0.19, 0.29, 0.05),
        "m4": ("v4", 0.19, 0.29, 0.05), "m5": ("tv1", 0.42, 0.42, 0.42)}
TRACK, GAP = 0.5, 0.4


def um(value):
    return f"{round(value, 3):g}u"


class Block:
    def __init__(self, layout, name):
        self.layout, self.cell, self.tracks = layout, layout.create_cell(name), []

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def cuts(self, lower, x1, y1, x2, y2):
        layer, size, space, margin = CUTS[lower]
        x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
        columns, rows = (int((extent - 2 * margin + space) / (size + space) + 1e-6) for extent in (x2 - x1, y2 - y1))
        assert columns > 0 and rows > 0, f"no room for {layer} at ({x1:.2f}, {y1:.2f})"
        left = round((x1 + x2 - columns * size - (columns - 1) * space) / 2, 3)
        bottom = round((y1 + y2 - rows * size - (rows - 1) * space) / 2, 3)
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * (size + space), bottom + row * (size + space)
                self.box(layer, x, y, x + size, y + size)

    def stack(self, bottom, top, x1, y1, x2, y2):
        levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
        for level in levels:
            self.box(level, x1, y1, x2, y2)
        for level in levels[:-1]:
            self.cuts(level, x1, y1, x2, y2)

    def pcell(self, name, params):
        pcell = self.layout.create_cell(name, "SG13_dev", params)
        assert pcell is not None and not pcell.bbox().empty(), f"{name} {params} drew nothing"
        return pcell

    def boxes(self, pcell, layer, turn=db.DCplxTrans()):
        region = db.Region(pcell.begin_shapes_rec(self.layout.layer(*LAYERS[layer])))
        boxes = (polygon.bbox().to_dtype(self.layout.dbu).transformed(turn) for polygon in region.merged().each())
        return sorted(boxes, key=lambda box: (box.left, box.bottom))

    def place(self, name, params, x=0.0, y=0.0, mirror=False):
        """A kit PCell put at (x, y), or mirrored about x; returns its boxes on a layer, where they were put."""
        pcell = params if isinstance(params, db.Cell) else self.pcell(name, params)
        turn = db.DCplxTrans(1, 180, True, x, y) if mirror else db.DCplxTrans(x, y)
        self.cell.insert(db.DCellInstArray(pcell.cell_index(), turn))
        return lambda layer: self.boxes(pcell, layer, turn)

    def track(self, net, x1, x2, y1, y2, layer="m2"):
        """A horizontal line of a net over x1..x2; write() cuts it back to the vias on it."""
        self.tracks.append((net, layer, db.DBox(x1, y1, x2, y2)))

    def rail(self, net, x, y1, y2, width=0.6, layer="m3"):
        """A vertical line, with vias to every track of its net that it crosses."""
        self.box(layer, x - width / 2, y1, x + width / 2, y2)
        lower = METALS[METALS.index(layer) - 1]
        for name, level, box in self.tracks:
            if name == net and level == lower and box.left <= x - width / 2 and box.right >= x + width / 2 and min(y1, y2) <= box.bottom and max(y1, y2) >= box.top:
                self.cuts(lower, x - width / 2, box.bottom, x + width / 2, box.top)

    def label(self, net, x, y, layer="m3"):
        self.cell.shapes(self.layout.layer(LAYERS[layer][0], 25)).insert(db.DText(net, x, y))

    def row(self, kind, top, finger, length, segments, below, above, span, x=0.0, wide=TRACK):
        """MOS fingers on one pitch, centred on x under top, in segments of shared diffusion that are one finger apart.
        Each segment gives the net of each diffusion strip and of each gate; a gate of None is a dummy tied to the strips
        beside it. Source and drain tracks run below in the order of below, gate tracks above. Returns the band's bottom."""
        y = top - 0.9 - len(above) * (TRACK + GAP) - finger
        pcells = [self.pcell(kind, {"w": um(finger * len(gates)), "l": um(length), "ng": str(len(gates))}) for _, gates in segments]
        poly = max((self.boxes(pcell, "poly") for pcell in pcells), key=len)
        pitch = poly[1].center().x - poly[0].center().x if len(poly) > 1 else 0
        edge = poly[0].center().x - self.boxes(pcells[0], "activ")[0].left
        count = sum(len(gates) for _, gates in segments) + len(segments) - 1
        position, metal, strips, gates = 0, [], [], []
        for pcell, (nets, inputs) in zip(pcells, segments):
            assert len(nets) == len(inputs) + 1
            left = x + (position - (count - 1) / 2) * pitch - edge
            shapes = self.place(kind, pcell, left - self.boxes(pcell, "activ")[0].left, y)
            gates += [(box, net, len(metal) + k) for k, (box, net) in enumerate(zip(shapes("poly"), inputs, strict=True))]
            metal += [box for box in shapes("m1") if abs(box.height() - finger) < 1e-3]
            strips += nets
            position += len(inputs) + 1
        assert len(metal) == len(strips)
        lower = {net: y - 0.9 - k * (wide + GAP) for k, net in enumerate(below)}
        upper = {net: y + finger + 0.9 + k * (TRACK + GAP) for k, net in enumerate(above)}
        for net, top_edge in lower.items():
            self.track(net, *span, top_edge - wide, top_edge)
        for net, bottom_edge in upper.items():
            self.track(net, *span, bottom_edge, bottom_edge + TRACK)

        for strip, net in zip(metal, strips):
            middle = strip.center().x
            self.box("m1", strip.left, lower[net] - wide, strip.right, y)
            self.box("m1", middle - 0.145, lower[net] - wide, middle + 0.145, lower[net])
            self.cuts("m1", middle - 0.145, lower[net] - wide, middle + 0.145, lower[net])

        for gate, net, strip in gates:
            middle, half = gate.center().x, max(gate.width() / 2, 0.15)
            if net is None:
                assert strips[strip] == strips[strip + 1], "a dummy sits between two strips of one net"
                self.box("poly", middle - half, y - 0.48, middle + half, y - 0.1)
                self.box("cont", middle - 0.08, y - 0.41, middle + 0.08, y - 0.25)
                self.box("m1", metal[strip].left, y - 0.46, metal[strip + 1].right, y + 0.3)
            else:
                self.box("poly", middle - half, y + finger + 0.1, middle + half, y + finger + 0.48)
                self.box("cont", middle - 0.08, y + finger + 0.25, middle + 0.08, y + finger + 0.41)
                self.box("m1", middle - 0.145, y + finger + 0.2, middle + 0.145, upper[net] + TRACK)
                self.cuts("m1", middle - 0.145, upper[net], middle + 0.145, upper[net] + TRACK)
        return y - 0.9 - len(below) * (wide + GAP)

    def tie(self, kind, net, x1, x2, y, span):
        """A substrate (ptap1) or well (ntap1) tie 1 um high from y down, on a track of its net."""
        shapes = self.place(kind, {"w": um(x2 - x1), "l": "1u"}, x1, y - 1)
        metal = shapes("m1")[0]
        self.track(net, *span, y - 1, y)
        self.cuts("m1", metal.left, metal.bottom, metal.right, metal.top)
        return y - 1

    def resistor(self, kind, params, x, y):
        """A resistor PCell standing from y, its first segment centred on x; returns the pads that end it, lower first."""
        shapes = self.place(kind, params, x - float(params["w"][:-1]) / 2, y)
        return sorted((pad for pad in shapes("m1") if pad.width() < 1.5 * float(params["w"][:-1]) + 0.1), key=lambda pad: (pad.bottom, pad.left))

    def reach(self, pad, y1, y2):
        """Metal1 from a pad to the band y1..y2 of a Metal2 track, with vias there."""
        middle = pad.center().x
        self.box("m1", middle - 0.3, min(pad.bottom, y1), middle + 0.3, max(pad.top, y2))
        self.stack("m1", "m2", middle - 0.3, y1, middle + 0.3, y2)

    def reach_wide(self, pin, y1, y2):
        """Metal1 over the whole width of a pin to the band y1..y2 of a Metal2 track, with vias there."""
        self.box("m1", pin.left, min(pin.bottom, y1), pin.right, max(pin.top, y2))
        self.cuts("m1", pin.left, y1, pin.right, y2)

    def mim(self, params, x, y, mirror=False):
        """A cmim PCell from (x, y) up; mirrored, it extends to the left of x. Returns its Metal5 and TopMetal1 plates."""
        shapes = self.place("cmim", params, x, y, mirror=mirror)
        return shapes("m5")[0], shapes("tm1")[0]

    def top_plate(self, plates, x):
        """From a MIM's top plate, a TopMetal1 tab up past the bottom plate to a stack down to Metal3 at x."""
        metal5, metal6 = plates
        self.stack("m3", "tm1", x - 1, metal5.top + 0.6, x + 1, metal5.top + 2.6)
        self.box("tm1", x - 1, metal6.top - 1, x + 1, metal5.top + 1)

    def bottom_plate(self, plates, x, up=True):
        """A stack from a MIM's bottom plate down to Metal3 at x, beside the plate."""
        metal5 = plates[0]
        y = metal5.top if up else metal5.bottom - 2
        self.stack("m3", "m5", x - 1, y, x + 1, y + 2)

    def write(self, path):
        for net, layer, box in self.tracks:
            level = METALS.index(layer)
            cuts = [CUTS[METALS[index]][0] for index in (level - 1, level) if index >= 0]
            region = db.Region()
            for cut in cuts:
                region += db.Region(self.cell.begin_shapes_rec(self.layout.layer(*LAYERS[cut]))) & db.Region(box.to_itype(self.layout.dbu))
            assert not region.is_empty(), f"the {net} track at y = {box.bottom:.2f} joins nothing"
            used = region.bbox().to_dtype(self.layout.dbu)
            self.box(layer, used.left - 0.3, box.bottom, used.right + 0.3, box.top)
        self.cell.write(str(path))


def core(path):
    block, span = Block(db.Layout(), "core"), (-16.0, 16.0)
    six = 6.0

    # nmos inverters under the top substrate tie
    y = block.tie("ptap1", "vss", -14, 14, 0, span)
    y = block.row("nmos", y - 0.6, 0.5, 0.13, [(["t0b", "vss", "t1b"], ["t0", "t1"])], ["t0b", "vss", "t1b"], ["t0", "t1"], span)

    # pmos rows in one well
    well_top = y - 0.6
    y = block.tie("ntap1", "vdd", -10, 10, well_top - 0.5, span)
    inverters = y = block.row("pmos", y - 0.6, 1.0, 0.13, [(["t0b", "vdd", "t1b"], ["t0", "t1"])], ["t0b", "vdd", "t1b"], ["t0", "t1"], span)
    switches = [(["vdd", "vdd", "st1", "vdd", "st1", "vdd", "st0", "vdd", "vdd"], [None] + ["t1b"] * 4 + ["t0b"] * 2 + [None])]
    y = block.row("pmos", y, six, 0.13, switches, ["vdd", "st1", "st0"], ["t1b", "t0b"], span)
    switches = y = block.tie("ntap1", "vdd", -10, 10, y, span)

    # trim pairs: the msb pair ABBA, then the lsb pair
    dummy = (["vdd", "vdd"], [None])
    trim = (["tp", "st1", "tn", "st1", "tp", "st0", "tn"], ["tn", "tp", "tp", "tn", "tn", "tp"])
    y = block.row("pmos", y - 0.6, six, 0.13, [dummy, trim, dummy], ["tp", "tn", "st1", "st0", "vdd"], ["tn", "tp"], span)
    trim = y = block.tie("ntap1", "vdd", -10, 10, y, span)

    # pmos pair, ABBA in pairs of fingers about shared drains
    strips, gates = ["vdd", "vdd"], [None]
    for device in "ABBA" * 4:
        strips += ["tp" if device == "A" else "tn", "vdd"]
        gates += ["tn" if device == "A" else "tp"] * 2
    y = block.row("pmos", y - 0.6, six, 0.13, [(strips + ["vdd"], gates + [None])], ["vdd", "tp", "tn"], ["tn", "tp"], span, wide=1.0)
    y = block.tie("ntap1", "vdd", -10, 10, y - 0.5, span)
    well_bottom = y - 0.5
    block.box("nwell", -10.5, well_bottom, 10.5, well_top)

    # nmos pair: A B B, a break, A A B, so both centroids fall on the break
    y = block.tie("ptap1", "vss", -14, 14, well_bottom - 1.5, span)
    pair_top = y
    dummy = (["vss", "vss"], [None])
    left, right = (["tp", "tail", "tn", "tail"], ["gn1", "gn2", "gn2"]), (["tail", "tp", "tail", "tn"], ["gn1", "gn1", "gn2"])
    y = block.row("nmos", y - 0.6, 5.0, 0.13, [dummy, left, right, dummy], ["tp", "tn", "tail", "vss"], ["gn1", "gn2"], span, wide=1.0)
    y = block.tie("ptap1", "vss", -14, 14, y - 0.6, span)
    tie_bottom = y

    # fixed mim, mirrored about the axis
    y -= 4.0
    fixed = {"w": "5u", "l": "5u"}
    left, right = block.mim(fixed, -14, y - 5), block.mim(fixed, 14, y - 5, mirror=True)
    block.top_plate(left, -11.5)
    block.top_plate(right, 11.5)
    block.bottom_plate(left, -13.5, up=False)
    block.bottom_plate(right, 13.5, up=False)
    y = left[0].bottom - 3.0
    block.track("tn", -16, 16, y - TRACK, y)
    block.track("tp", -16, 16, y - TRACK - 1.0, y - 1.0)
    block.rail("tn", -13.5, left[0].bottom - 2, y - TRACK)
    block.rail("tp", 13.5, right[0].bottom - 2, y - TRACK - 1.0)

    # coupling mim, mirrored
    y -= 5.0
    coupling = {"w": "12u", "l": "12u"}
    left, right = block.mim(coupling, -14, y - 12), block.mim(coupling, 14, y - 12, mirror=True)
    block.top_plate(left, -11.5)
    block.top_plate(right, 11.5)
    block.bottom_plate(left, -6.2)
    block.bottom_plate(right, 6.2)
    mim_bottom = left[0].bottom

    # gate bias resistors, mirrored
    y = mim_bottom - 3.0
    bias = {"w": "0.5u", "l": "20u", "b": "0"}
    for x, net in ((-6.2, "gn2"), (6.2, "gn1")):
        low, high = block.resistor("rppd", bias, x, y - 20)
        block.stack("m1", "m3", x - 0.3, high.bottom - 0.15, x + 0.3, high.top + 0.15)
        block.stack("m1", "m2", x - 0.3, low.bottom - 0.15, x + 0.3, low.top + 0.15)
        bottom = low.bottom - 0.15
    block.track("vbn", -6.5, 6.5, bottom - 0.6, bottom + 0.6)
    block.label("vbn", 0, bottom, "m2")

    # rails and labels
    for side in (-1, 1):
        block.rail("vss", 15.5 * side, 0, tie_bottom)
        block.rail("vdd", 13.5 * side, well_top, well_bottom, width=1.0)
        block.rail("tp" if side < 0 else "tn", 11.5 * side, switches, mim_bottom + 14.0, width=1.0)
        block.rail("t1" if side < 0 else "t0", 9.8 * side, 0, inverters)
        block.rail("t1b" if side < 0 else "t0b", 8.6 * side, 0, switches)
        block.rail("st1" if side < 0 else "st0", 7.4 * side, inverters, trim)
        block.rail("gn2" if side < 0 else "gn1", 6.2 * side, pair_top, bottom + 20)
    block.rail("tail", 0, pair_top, bottom - 1.0)
    for net, x, y in (("vss", -15.5, -0.5), ("vdd", -13.5, well_top - 1), ("tp", -11.5, switches - 0.5), ("tn", 11.5, switches - 0.5),
                      ("t1", -9.8, -0.5), ("t0", 9.8, -0.5), ("tail", 0, bottom - 0.5)):
        block.label(net, x, y)
    block.write(path)


def tail(path):
    block, span = Block(db.Layout(), "tail"), (-72.0, 72.0)

    # mirror and diode in one array: dummy, 45 mirror fingers, 3 diode fingers, 45 mirror fingers, dummy
    y = block.tie("ptap1", "vss", -69, 69, 0, span)
    dummy = (["vss", "vss"], [None])
    left = (["vss", "dt"] * 23, ["nbias"] * 45)
    diode = (["nbias", "vss", "nbias", "vss"], ["nbias"] * 3)
    right = (["dt", "vss"] * 23, ["nbias"] * 45)
    array_top = y
    y = block.row("nmos", y - 0.6, 15.0, 1.0, [dummy, left, diode, right, dummy], ["dt", "nbias", "vss"], ["nbias"], span, wide=1.0)
    y = block.tie("ptap1", "vss", -69, 69, y - 0.6, span)

    # enable switch and the replica's copy of the diode current
    y = block.row("nmos", y - 0.6, 6.0, 0.13, [(["dt", "tail"] * 10 + ["dt"], ["en"] * 20)], ["dt", "tail"], ["en"], span, x=-40, wide=1.0)
    switch = y
    y = block.row("nmos", y, 15.0, 1.0, [(["vss", "pb", "vss", "pb"], ["nbias"] * 3)], ["pb", "vss"], ["nbias"], span, x=20)
    y = block.tie("ptap1", "vss", -69, 69, y - 0.6, span)

    # replica device
    replica = y
    y = block.row("nmos", y - 0.6, 1.0, 0.13, [(["sr", "vbr"], ["vbr"])], ["sr", "vbr"], ["vbr"], span, x=40)

    # replica load, its two halves ABBA
    well_top = y - 1.5
    y = block.tie("ntap1", "vdd", -45, -15, well_top - 0.5, span)
    dummy = (["vdd", "vdd"], [None])
    y = block.row("pmos", y - 0.6, 10.0, 1.0, [dummy, (["pb", "vdd", "vbr", "vdd", "pb"], ["pb"] * 4), dummy], ["pb", "vdd", "vbr"], ["pb"], span, x=-30)
    y = block.tie("ntap1", "vdd", -45, -15, y - 0.5, span)
    well_bottom = y - 0.5
    block.box("nwell", -45.5, well_bottom, -14.5, well_top)

    # resistors: input, replica source, and the vbn filter's rhigh folded in eight
    top = well_bottom - 3.0
    iref, nbias = block.resistor("rppd", {"w": "1u", "l": "4u", "b": "0"}, -60, top - 4)
    block.stack("m1", "m3", nbias.left, nbias.bottom - 0.2, nbias.right, nbias.top + 0.2)
    block.stack("m1", "m2", iref.left, iref.bottom - 0.2, iref.right, iref.top + 0.2)
    block.label("iref", iref.center().x, iref.center().y, "m2")
    low, high = block.resistor("rppd", {"w": "1u", "l": "11u", "b": "0"}, 40, top - 11)
    block.stack("m1", "m3", high.left, high.bottom - 0.2, high.right, high.top + 0.2)
    folded = {"w": "0.5u", "l": "21.25u", "b": "0", "NumberOfSegments": 8, "SegmentConnection": "Serial"}
    vbn, vbr = block.resistor("rhigh", folded, 46.25, top - 21.25)
    block.stack("m1", "m3", vbr.left - 0.05, vbr.bottom - 0.2, vbr.right + 0.05, vbr.top + 0.2)
    y = vbn.bottom - 1.5
    block.track("vbn", -45, 47.5, y - TRACK, y)
    block.label("vbn", 0, y - TRACK / 2, "m2")
    block.reach(vbn, y - TRACK, y)
    block.track("vss", 30, 72, y - 1.4, y - 0.9)
    block.reach(low, y - 1.4, y - 0.9)

    # vbn filter, two unit plates
    y -= 5.0
    plate = {"w": "56u", "l": "56u"}
    mims = block.mim(plate, -70, y - 56), block.mim(plate, -12, y - 56)
    for plates, x in zip(mims, (-40, 16)):
        block.top_plate(plates, x)
        block.rail("vbn", x, plates[0].top + 1, vbn.bottom - 1.5)
    bottom = mims[0][0].bottom - 2
    block.track("vss", -72, 72, bottom - 4, bottom - 3)
    for plates, x in zip(mims, (-68, 40)):
        block.bottom_plate(plates, x, up=False)
        block.rail("vss", x, bottom, bottom - 4)

    # rails and labels
    for x in (-70.5, 70.5):
        block.rail("vss", x, 0, bottom - 4)
    for x in (-66, -20):
        block.rail("dt", x, array_top, switch, width=1.0)
    block.rail("nbias", -60, array_top, nbias.bottom)
    block.rail("pb", -50, switch, well_bottom)
    block.rail("vbr", 60.25, replica, vbr.bottom)
    block.rail("sr", 40, replica, high.bottom)
    block.rail("vdd", -10, well_top, well_bottom)
    for net, x, y in (("vss", -70.5, -0.5), ("nbias", -60, array_top - 1), ("vdd", -10, well_top - 1)):
        block.label(net, x, y)
    tail_track = [box for net, layer, box in block.tracks if net == "tail"][0]
    enable = [box for net, layer, box in block.tracks if net == "en"][0]
    block.label("tail", -40, tail_track.center().y, "m2")
    block.label("en", -40, enable.center().y, "m2")
    block.write(path)


def varactor(path):
    block = Block(db.Layout(), "varactor")
    device = {"w": "9.74u", "l": "0.5u", "Nx": 8}

    # two rows of a varicap and its mirror image; G1 is the lower pin, G2 the upper, the well pin faces outwards
    y, tops = 0.0, []
    for _ in range(2):
        for side, nets in ((-1, ("tp", "tn")), (1, ("tn", "tp"))):
            shapes = block.place("SVaricap", device, 14.75 * side, y, mirror=side > 0)
            pins = sorted(shapes("pin1"), key=lambda pin: pin.bottom)
            lower, upper = pins[0], pins[-1]
            contact = [pin for pin in pins if pin.width() < 1][0]
            near = 14.5 * side, 0.5 * side
            block.track(nets[0], min(near), max(near), y - 1.5, y - 1.0)
            block.reach_wide(lower, y - 1.5, y - 1.0)
            level = y + 11.5 if side < 0 else y + 12.4
            block.track(nets[1], min(14.5 * side, -1.5 * side), max(14.5 * side, -1.5 * side), level, level + TRACK)
            block.reach_wide(upper, level, level + TRACK)
            tops.append(level + TRACK)
            outer = 16.4 * side
            block.box("m1", contact.center().x, contact.bottom, outer, contact.top)
            block.stack("m1", "m3", outer - 0.5, contact.bottom, outer + 0.5, contact.top)
        y -= 15.5
    varicaps_top = max(tops)

    # fixed mim, mirrored
    top = y + 15.5 - 6.5
    fixed = {"w": "7.2u", "l": "7.2u"}
    left, right = block.mim(fixed, -10.5, top - 7.2), block.mim(fixed, 10.5, top - 7.2, mirror=True)
    for plates, side, upper, lower in ((left, -1, "tp", "tn"), (right, 1, "tn", "tp")):
        x = 7.3 * side
        block.top_plate(plates, x)
        island = plates[0].top + 2.6
        block.track(upper, min(8.3 * side, 0.5 * side), max(8.3 * side, 0.5 * side), island + 0.4, island + 0.9)
        block.rail(upper, x, island - 1, island + 0.9)
        block.bottom_plate(plates, x, up=False)
        level = plates[0].bottom - 2.9 if side < 0 else plates[0].bottom - 3.8
        block.track(lower, min(8.3 * side, -1.3 * side), max(8.3 * side, -1.3 * side), level, level + TRACK)
        block.rail(lower, x, plates[0].bottom - 1, level)
    y = left[0].bottom - 4.5
    block.rail("tp", -1, varicaps_top, y)
    block.rail("tn", 1, varicaps_top, y)
    block.label("tp", -1, varicaps_top - 0.5)
    block.label("tn", 1, varicaps_top - 0.5)

    # substrate tie
    y = block.tie("ptap1", "vss", -14, 14, y - 1.0, (-15, 15))
    block.label("vss", 0, y + 0.5, "m2")

    # well filter: four unit plates, well on the top plates, ct on the bottom plates joined in Metal5
    y -= 3.0
    block.track("w", -31, 31, y - TRACK, y)
    block.label("w", 0, y - TRACK / 2, "m2")
    plate = {"w": "56u", "l": "56u"}
    upper_row = y - 4.5 - 56
    lower_row = upper_row - 5.0 - 56
    plates = [block.mim(plate, x, row) for row in (upper_row, lower_row) for x in (-57, 1)]
    for plates_of, x in zip(plates, (-30, 30, -30, 30)):
        block.top_plate(plates_of, x)
    for x in (-30, 30):
        block.rail("w", x, lower_row + 56 + 0.6, y)
    for x in (-16.4, 16.4):
        block.rail("w", x, 6.0, y - TRACK)
    block.box("m5", -50, lower_row + 56, -44, upper_row)
    block.box("m5", 44, lower_row + 56, 50, upper_row)
    block.box("m5", -1, lower_row + 20, 1, upper_row + 36)
    block.label("ct", -50, lower_row + 10, "m5")

    # well resistor from vtune
    low, high = block.resistor("rppd", {"w": "2u", "l": "3.5u"}, 24, y + 6)
    block.reach(low, y - TRACK, y)
    block.stack("m1", "m2", high.left, high.bottom - 0.2, high.right, high.top + 0.2)
    block.label("vtune", high.center().x, high.center().y, "m2")
    block.write(path)


if __name__ == "__main__":
    out = Path("build/layout")
    out.mkdir(parents=True, exist_ok=True)
    core(out / "core.gds")
    tail(out / "tail.gds")
    varactor(out / "varactor.gds")
