from pathlib import Path

import klayout.db as db

from core import Block, TRACK


def buffer(path):
    block = Block(db.Layout(), "buffer")
    pair_span, upper_span = (-5.5, 5.5), (-44.5, 68.0)
    load_x = 4.65

    # supply and tie over the pair
    block.track("vdd", *upper_span, -1.0, 0.0)
    y = block.tie("ptap1", "vss", -3.5, 3.5, -1.4, upper_span)

    # pair ABBA in pairs of fingers about shared drains
    # Magic gives a shorted dummy its node's whole diffusion a second time, so the dummies are segments of their own on vss.
    strips, gates = ["tail"], []
    for device in "ABBA":
        strips += ["outn" if device == "A" else "outp", "tail"]
        gates += ["gp" if device == "A" else "gn"] * 2
    dummy = (["vss", "vss"], [None])
    y = block.row("nmos", y - 0.6, 4.0, 0.13, [dummy, (strips, gates), dummy], ["tail", "outn", "outp", "vss"], ["gp", "gn"], pair_span, wide=1.0)
    pair_bottom = y
    tracks = {net: box for net, layer, box in block.tracks}

    # loads beside the drains, mirrored
    load = {"w": "2u", "l": "3u", "b": "0"}
    for side, net in ((-1, "outn"), (1, "outp")):
        low, high = block.resistor("rppd", load, load_x * side, tracks["outn"].top + 0.6)
        block.reach(low, tracks[net].bottom, tracks[net].top)
        block.reach(high, -1.0, 0.0)

    # coupling mim and gate bias resistor, mirrored with the nets exchanged
    # The resistor's gate end lies under the stack from the mim's bottom plate, which keeps a wire off the gate.
    coupling = {"w": "6u", "l": "6u"}
    bias = {"w": "0.5u", "l": "9.5u", "b": "0", "NumberOfSegments": 4, "SegmentConnection": "Serial"}
    bias_track = pair_bottom - 1.1
    top = tracks["gp"].bottom - 2.4
    for side, tank, gate in ((-1, "tp", "gp"), (1, "tn", "gn")):
        gate_track = tracks[gate]
        block.track(gate, min(0, 7.6 * side), max(0, 7.6 * side), gate_track.bottom, gate_track.top)
        plates = block.mim(coupling, 6.8 * side, top - 6.6, mirror=side < 0)
        block.top_plate(plates, 9.8 * side)
        block.rail(tank, 9.8 * side, plates[0].top + 0.6, 0.0, width=1.0)
        block.bottom_plate(plates, 7.2 * side)
        block.rail(gate, 7.2 * side, plates[0].top, gate_track.top)
        block.bottom_plate(plates, 13.4 * side, up=False)
        pads = block.resistor("rppd", bias, 13.9 if side > 0 else -19.9, pair_bottom + 0.8)
        inner, outer = (pads[0], pads[1]) if side > 0 else (pads[1], pads[0])
        middle = inner.center().x
        block.stack("m1", "m3", middle - 0.3, inner.bottom - 0.15, middle + 0.3, inner.top + 0.15)
        block.reach(outer, bias_track - 1.0, bias_track)
        block.label(tank, 9.8 * side, -0.5)
    block.track("bias", *upper_span, bias_track - 1.0, bias_track)
    array_tie = bias_track - 1.6

    # mirror halves about the enable switch in one array, bottoms aligned so that they share the dt track
    array_span = (-44.0, 44.0)
    y = block.tie("ptap1", "vss", -42.5, 43.9, array_tie, array_span)
    below = ["dt", "tail", "vss"]
    left = (["vss", "dt"] * 11 + ["vss"], ["nbias"] * 22)
    right = (["vss", "dt"] * 12, ["nbias"] * 23)
    switch = (["dt", "tail"] * 15 + ["dt"], ["en"] * 30)
    block.row("nmos", y - 0.6, 15.0, 1.0, [dummy, left], below, ["nbias"], array_span, x=-25.5, wide=1.0)
    block.row("nmos", y - 0.6, 15.0, 1.0, [right, dummy], below, ["nbias"], array_span, x=26.2, wide=1.0)
    y = block.row("nmos", y - 10.6, 5.0, 0.13, [switch], below, ["en"], array_span, wide=1.0)
    array = {net: box for net, layer, box in block.tracks}

    # divider over the array's right end: xrtop, xrbot folded in four, and the switch that opens it
    low, high = block.resistor("rppd", {"w": "0.5u", "l": "6u", "b": "0"}, 27.5, bias_track + 2.2)
    block.reach(low, bias_track - 1.0, bias_track)
    block.reach(high, -1.0, 0.0)
    folded = {"w": "0.5u", "l": "11.25u", "b": "0", "NumberOfSegments": 4, "SegmentConnection": "Serial"}
    upper, lower = block.resistor("rppd", folded, 30.0, bias_track + 2.2)
    block.reach(upper, bias_track - 1.0, bias_track)
    block.row("nmos", bias_track + 5.6, 1.0, 0.13, [(["vss", "dsw"], ["en"])], ["dsw", "vss"], ["en"], (24.9, 46.0), x=40.0)
    divider = {net: box for net, layer, box in block.tracks}
    block.reach(lower, divider["dsw"].bottom, divider["dsw"].top)

    # bias cap beside the array
    plates = block.mim({"w": "20u", "l": "20u"}, 46.6, array_tie - 23.4)
    block.top_plate(plates, 56.6)
    block.rail("bias", 56.6, plates[0].top + 0.6, bias_track)
    block.bottom_plate(plates, 56.6, up=False)

    # bottom tie and enable line
    y = block.tie("ptap1", "vss", -42.5, 67.0, y - 0.6, (-44.5, 68.0))
    bottom = y - 1.0
    block.track("en", -7.0, 46.0, bottom, bottom + TRACK)

    # rails and labels
    for side in (-1, 1):
        block.rail("vss", 25.3 * side, -1.4, array_tie - 1.0)
        block.rail("vss", 2.0 * side, tracks["vss"].top, array_tie - 1.0)
        block.rail("en", 6.5 * side, array["en"].top, bottom)
    block.rail("vdd", -44.0, 0.0, bottom)
    block.rail("vss", -43.0, array_tie, bottom)
    block.rail("vss", 44.3, array_tie, y)
    block.rail("vss", 56.6, plates[0].bottom, y)
    block.rail("tail", 0, tracks["tail"].top, array["tail"].bottom)
    block.rail("outn", -load_x, tracks["outn"].top, bottom)
    block.rail("outp", load_x, tracks["outp"].top, bottom)
    block.rail("nbias", -12.0, array["nbias"].top, bottom)
    block.rail("en", 45.2, divider["en"].top, bottom)
    for net, x, y in (("outn", -load_x, bottom + 0.5), ("outp", load_x, bottom + 0.5), ("nbias", -12.0, bottom + 0.5),
                      ("vss", -43.0, bottom + 0.5), ("vdd", -44.0, bottom + 0.5)):
        block.label(net, x, y)
    block.label("en", 30.0, bottom + TRACK / 2, "m2")
    block.write(path)


if __name__ == "__main__":
    out = Path("build/layout")
    out.mkdir(parents=True, exist_ok=True)
    buffer(out / "buffer.gds")
