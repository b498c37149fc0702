from pathlib import Path

from core import GAP, TRACK, Block, um
import klayout.db as db

PLATE = {"w": "8.97u", "l": "8.97u"}
# Metal5 bottom plates 10.17 um square, 0.6 um apart (M5.f: space beside a line wider than 10 um)
PITCH = 8.97 + 2 * 0.6 + 0.6
BIAS = {"w": "0.5u", "l": "16u", "b": "0", "NumberOfSegments": 3, "SegmentConnection": "Serial"}
HALF = 10
TIE = 5.8
SPINE = (9.6, 11.6)
COLUMN = SPINE[1] + 0.6 + 8.97
STRAP = 22.8
EDGE = 25.8
WIDE = (-EDGE, EDGE)

# rail positions
GATE = {0: -4.2, 1: 0.0, 2: 4.2}
VSS = 3.1
DRAIN = {0: 8.9, 1: 7.7, 2: 6.5}
DRIVE = {0: -5.7, 1: 0.0, 2: 5.7}
RAILS = {0: {"b": -7.2, "n": -6.2, "pb": -5.2}, 1: {"b": -2.0, "n": -1.0, "pb": 1.0}, 2: {"b": 7.2, "n": 6.2, "pb": 5.2}}


def added(block, start, net):
    return [box for name, layer, box in block.tracks[start:] if name == net]


def join(block, start, net, x1, x2):
    """A track over the band of the net's first track since start, which joins its pieces in rows side by side."""
    box = added(block, start, net)[0]
    block.track(net, x1, x2, box.bottom, box.top)
    return box


def switch(block, bit, top, down):
    """A row of the bit's switch: two mirrored halves of HALF fingers, gates contacted above them (below when down).
    l and r leave on Metal2 tracks laid over the fingers, l on the upper one, because strips running down side by side
    to tracks under the row couple l to r by about 0.5 fF a finger. Returns the row's bottom."""
    l, r, g = f"l{bit}", f"r{bit}", f"g{bit}"
    pcell = block.pcell("nmos", {"w": um(2.0 * HALF), "l": "0.13u", "ng": str(HALF)})
    poly, activ = block.boxes(pcell, "poly"), block.boxes(pcell, "activ")[0]
    pitch = poly[1].center().x - poly[0].center().x
    edge = poly[0].center().x - activ.left
    y = top - 2.0 if down else top - 3.0

    strips, gates = [], []
    for position, nets in ((0, [l, r] * (HALF // 2) + [l]), (HALF + 1, [r, l] * (HALF // 2) + [r])):
        shapes = block.place("nmos", pcell, (position - HALF) * pitch - edge - activ.left, y)
        metal = sorted((box for box in shapes("m1") if abs(box.height() - 2.0) < 1e-3), key=lambda box: box.left)
        strips += zip(metal, nets, strict=True)
        gates += shapes("poly")

    # Every strip under a track of the other net couples to it, so the tracks are narrow and each strip has one via.
    upper, lower = (y + 2.0 - TRACK, y + 2.0), (y, y + TRACK)
    for strip, net in strips:
        middle = strip.center().x
        centre = sum(upper if net == l else lower) / 2
        block.box("m1", middle - 0.145, centre - 0.145, middle + 0.145, centre + 0.145)
        block.cuts("m1", middle - 0.145, centre - 0.145, middle + 0.145, centre + 0.145)
    block.track(l, -SPINE[1], SPINE[0] - 0.3, *upper)
    block.track(r, 0.3 - SPINE[0], SPINE[1], *lower)

    for gate in gates:
        middle = gate.center().x
        head, contact, metal, via = ((-0.48, -0.1), (-0.41, -0.25), (-1.0, -0.2), (-1.0, -0.5)) if down else \
                                    ((2.1, 2.48), (2.25, 2.41), (2.2, 3.0), (2.5, 3.0))
        block.box("poly", middle - 0.15, y + head[0], middle + 0.15, y + head[1])
        block.box("cont", middle - 0.08, y + contact[0], middle + 0.08, y + contact[1])
        block.box("m1", middle - 0.145, y + metal[0], middle + 0.145, y + metal[1])
        block.cuts("m1", middle - 0.145, y + via[0], middle + 0.145, y + via[1])
    block.track(g, -TIE, TIE, *((y - 1.0, y - 0.5) if down else (y + 2.5, y + 3.0)))
    return top - 3.0


def section(block, bit, top, plates, pairs):
    # row pairs back to back between ties
    # The upper track, which is l, lies next to the gates in one row of a pair and next to the other row in the
    # other, so l and r see the same wiring.
    bands = []
    y = block.tie("ptap1", "vss", -TIE, TIE, top, (-TIE - 0.5, TIE + 0.5))
    for _ in range(pairs):
        high = y - 0.4
        low = switch(block, bit, switch(block, bit, high, False) - 0.8, True)
        bands.append((low, high))
        y = block.tie("ptap1", "vss", -TIE, TIE, low - 0.4, (-TIE - 0.5, TIE + 0.5))

    # unit plates, top plates out to the straps
    rows, bottom = y, y
    for plate in range(plates):
        mim = top - 0.6 - 8.97 - plate * PITCH
        for side in (-1, 1):
            metal5, metal6 = block.mim(PLATE, COLUMN * side, mim, mirror=side > 0)
            inner = metal6.left + 1 if side < 0 else metal6.right - 1
            block.box("tm1", (STRAP + 1) * side, metal6.bottom + 1, inner, metal6.top - 1)
            bottom = min(bottom, metal5.bottom)

    # bottom plates on a Metal5 spine
    # Via2 to Via4 are about 9 ohm each, so every pair of rows gets a stack as tall as the pair.
    for side in (-1, 1):
        x1, x2 = SPINE[0] * side, SPINE[1] * side
        block.box("m5", x1, top, x2, bottom)
        for low, high in bands:
            block.stack("m2", "m5", x1, low, x2, high)
    return rows, bottom


def bank(path):
    block = Block(db.Layout(), "bank")

    top = -1.0

    # bits, lsb nearest the tank
    tops = {}
    for bit, plates, pairs in ((0, 1, 1), (1, 2, 2), (2, 4, 4)):
        tops[bit] = top
        rows, bottom = section(block, bit, top, plates, pairs)
        top = bottom - 1.0
    for side, net in ((-1, "tp"), (1, "tn")):
        block.box("tm1", STRAP * side, 0, EDGE * side, bottom)
        block.label(net, (STRAP + 1.5) * side, -0.5, "tm1")

    # pull-downs, two mirrored halves beside the last plates, their drain tracks clear of the columns
    top = min(rows - 0.6, bottom + 4.5)
    drains = start = len(block.tracks)
    halves = ((-1, [(["l0", "vss", "l1"], ["g0", "g1"]), (["l2", "vss"], ["g2"])], ["l0", "l1", "l2", "vss"]),
              (1, [(["vss", "r2"], ["g2"]), (["r1", "vss", "r0"], ["g1", "g0"])], ["r0", "r1", "r2", "vss"]))
    for side, segments, below in halves:
        span = (-EDGE, -0.5) if side < 0 else (0.5, EDGE)
        pulls = block.row("nmos", top, 0.5, 0.13, segments, below, ["g0", "g1", "g2"], span, x=4.5 * side)
    for bit in range(3):
        join(block, start, f"g{bit}", *WIDE)

    # drive nmos by bit, under a substrate tie of its own
    y = block.tie("ptap1", "vss", -8, 8, pulls - 0.6, (-8.6, 8.6)) - 0.6
    start = len(block.tracks)
    for bit, x in DRIVE.items():
        n, g = f"n{bit}", f"g{bit}"
        inverter = ([n, "vss", g, "vss"], [f"b{bit}", n, n]) if bit == 2 else ([n, "vss", g], [f"b{bit}", n])
        pull = (["ct", f"pb{bit}", "ct", f"pb{bit}", "ct"], [n] * 4)
        below = [n, "vss", g, "ct", f"pb{bit}"]
        bottom = block.row("nmos", y, 0.5, 0.13, [inverter, pull], below, [f"b{bit}", n], (x - 2.3, x + 2.3), x=x)
    join(block, start, "vss", -8.0, 8.0)
    ct = join(block, start, "ct", -8.0, 8.0)
    block.label("ct", 0, ct.center().y, "m2")
    nmos_top = y

    # drive pmos in one well
    well_top = bottom - 0.6
    y = block.tie("ntap1", "vdd", -8, 8, well_top - 0.5, (-8.6, 8.6))
    start = len(block.tracks)
    for bit, x in DRIVE.items():
        n, g = f"n{bit}", f"g{bit}"
        inverter = ([n, "vdd", g, "vdd"], [f"b{bit}", n, n]) if bit == 2 else ([n, "vdd", g], [f"b{bit}", n])
        bottom = block.row("pmos", y - 0.6, 1.0, 0.13, [inverter], [n, "vdd", g], [f"b{bit}", n], (x - 2.3, x + 2.3), x=x)
    join(block, start, "vdd", -8.6, 8.6)
    well_bottom = bottom - 0.5
    block.box("nwell", -8.7, well_bottom, 8.7, well_top)

    # bias resistors, mirrored, from the pull-downs' drain tracks to the pb tracks under the well
    y, pb = well_bottom - 0.6, {}
    for bit in range(3):
        pb[bit] = db.DBox(-EDGE, y - TRACK, EDGE, y)
        block.track(f"pb{bit}", *WIDE, y - TRACK, y)
        y -= TRACK + GAP
    pb_bottom = y + GAP
    for bit, outer in ((0, 25.6), (1, 20.0), (2, 14.4)):
        for side in (-1, 1):
            shapes = block.place("rppd", BIAS, outer * side, pb[0].top + 1.1, mirror=side > 0)
            low, high = sorted((pad for pad in shapes("m1") if pad.width() < 0.85), key=lambda pad: pad.bottom)
            drain = added(block, drains, f"{'l' if side < 0 else 'r'}{bit}")[0]
            assert high.top + 0.3 < drain.bottom, f"resistor of bit {bit} reaches its drain track"
            block.reach(high, drain.bottom, drain.top)
            block.reach(low, pb[bit].bottom, pb[bit].top)

    # rails
    for side in (-1, 1):
        block.rail("vss", VSS * side, tops[0], nmos_top - 6)
        block.rail("vdd", 8.2 * side, well_top, well_bottom + 0.5)
        for bit, x in DRAIN.items():
            block.rail(f"{'l' if side < 0 else 'r'}{bit}", x * side, tops[bit], pulls, width=0.3)
    for bit, rails in RAILS.items():
        block.rail(f"g{bit}", GATE[bit], tops[bit], well_bottom)
        block.rail(f"n{bit}", rails["n"], nmos_top, well_bottom)
        block.rail(f"b{bit}", rails["b"], nmos_top, pb_bottom)
        block.rail(f"pb{bit}", rails["pb"], nmos_top, pb_bottom)
        block.label(f"b{bit}", rails["b"], pb_bottom + 0.3)
    block.label("vdd", 8.2, well_bottom + 1)
    block.label("vss", -VSS, nmos_top - 3)
    block.write(path)


if __name__ == "__main__":
    out = Path("build/layout")
    out.mkdir(parents=True, exist_ok=True)
    bank(out / "bank.gds")
