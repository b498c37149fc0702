"""Merge the parallel fingers of an extracted netlist into multi-finger devices.

Magic writes every finger of a drawn transistor as a device of its own, which
multiplies the PSP instances of the tail and core cells by ten and the
simulation time with them.  Fingers with the same model, length, gate, bulk
and pair of source and drain nets are one device in parallel, so they are
written back as one with the widths, finger counts, junction areas and
perimeters summed, each area on its own side.  Every other line, the
parasitic capacitors among them, is kept as it is.

    python3 layout/merged.py MAGIC.spice OUT.spice
"""

import re
import sys

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)
SUMMED = ("w", "ng", "ad", "as", "pd", "ps")



class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"cannot read the number {text!r}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def joined(lines):
    """Netlist lines with continuation lines folded in."""
    out = []
    for line in lines:
        if line.startswith("+"):
            if not out:
                raise NetlistError("a continuation line opens the file")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.rstrip("\n"))
    return out


def device(line):
    words = line.split()
    if len(words) < 6 or any("=" in word for word in words[:6]):
        raise NetlistError(f"a device needs four nets and a model: {line!r}")
    name, drain, gate, source, bulk, model = words[:6]
    parameters = {}
    for word in words[6:]:
        key, separator, text = word.partition("=")
        if not separator:
            raise NetlistError(f"garbled parameter {word!r} in {line!r}")
        parameters[key.lower()] = text
    if "w" not in parameters or "l" not in parameters:
        raise NetlistError(f"no w or l in {line!r}")
    return name, drain, gate, source, bulk, model, parameters


def merge(lines, models=("sg13_lv_nmos", "sg13_lv_pmos")):
    """The lines of a netlist with parallel fingers of the given models merged."""
    out, groups, order = [], {}, []
    for line in joined(lines):
        words = line.split()
        if not (words and words[0][:1] in "xX" and len(words) > 5 and words[5] in models):
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, parameters = device(line)
        if drain > source:
            drain, source = source, drain
            for a, b in (("ad", "as"), ("pd", "ps")):
                if a in parameters or b in parameters:
                    parameters[a], parameters[b] = parameters.get(b, "0"), parameters.get(a, "0")
        key = (model, value(parameters["l"]), drain, gate, source, bulk)
        given = all(field in parameters for field in ("ad", "as", "pd", "ps"))
        if key not in groups:
            groups[key] = {field: 0.0 for field in SUMMED}
            groups[key]["given"] = given
            order.append((len(out), key))
            out.append(None)
        total = groups[key]
        if total["given"] != given:
            raise NetlistError(f"{name}: junction areas given for some fingers of a device and not others")
        total["ng"] += value(parameters.get("ng", "1"))
        for field in ("w", "ad", "as", "pd", "ps"):
            total[field] += value(parameters.get(field, "0"))

    for count, (place, key) in enumerate(order):
        model, length, drain, gate, source, bulk = key
        total = groups[key]
        fields = [f"Xm{count}", drain, gate, source, bulk, model,
                  f"w={total['w']:.6g}", f"l={length:.6g}", f"ng={int(round(total['ng']))}"]
        if total["given"]:
            fields += [f"{field}={total[field]:.6g}" for field in ("ad", "as", "pd", "ps")]
        fields.append("pre_layout=0")
        out[place] = " ".join(fields)
    return out, len(order)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: merged.py MAGIC.spice OUT.spice", file=sys.stderr)
        return 2
    try:
        with open(argv[0], encoding="utf-8") as handle:
            lines = handle.readlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise NetlistError(f"{argv[0]} holds no subcircuit")
        out, devices = merge(lines)
    except (OSError, NetlistError) as error:
        print(f"merged: {error}", file=sys.stderr)
        return 1
    with open(argv[1], "w", encoding="utf-8") as handle:
        handle.write(f"* written by layout/merged.py from {argv[0]}, parallel fingers merged\n")
        handle.write("\n".join(out) + "\n")
    print(f"merged: {argv[0]} -> {argv[1]}, {devices} transistors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
