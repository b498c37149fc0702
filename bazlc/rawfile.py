"""Vectors from ngspice raw files, binary or ascii."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from spicelib import RawRead


class RawFileError(Exception):
    """A raw file that is missing, garbled or lacks a requested vector."""


@dataclass
class Plot:
    """One plot of a raw file: its axis and the vectors that were asked for."""

    name: str
    axis_name: str
    axis: np.ndarray
    vectors: dict

    def __getitem__(self, name):
        return self.vectors[name]


@dataclass
class _Header:
    name: str
    variables: list
    points: int
    complex: bool


_MARKER = re.compile(rb"^(Binary|Values):[ \t]*\r?\n", re.MULTILINE)
_TITLE = re.compile(rb"^Title:", re.MULTILINE)


def read(path, names, plot=None, keep_complex=False):
    """Return a Plot holding the named vectors of one plot of a raw file.

    Names are matched without regard to case, and v(x) also finds x (and
    the reverse), as does i(x) for x#branch.  When the file holds several
    plots, plot selects one by index or name; by default exactly one plot
    must hold every name.  Complex vectors come back as their real part
    unless keep_complex is set.
    """
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: no such raw file")
    headers = _scan(path)

    try:
        raw = RawRead(str(path), dialect="ngspice", verbose=False)
    except Exception as error:
        raise RawFileError(f"{path}: unreadable raw file ({error})") from error
    if len(raw.plots) != len(headers):
        raise RawFileError(f"{path}: {len(headers)} plots in the file but {len(raw.plots)} read")

    number = _choose(path, headers, names, plot)
    header = headers[number]
    data = raw.plots[number]
    read_names = [name.lower() for name in data.get_trace_names()]
    if read_names != [name.lower() for name in header.variables]:
        raise RawFileError(f"{path}: vector names read back do not match the header")

    def wave(index):
        try:
            values = np.asarray(data.get_wave(index), dtype=complex)
        except Exception as error:
            raise RawFileError(f"{path}: cannot read {header.variables[index]} ({error})") from error
        if values.shape != (header.points,):
            raise RawFileError(
                f"{path}: {header.variables[index]} has {values.size} points, header says {header.points}")
        if not np.all(np.isfinite(values)):
            raise RawFileError(f"{path}: {header.variables[index]} holds non-finite values")
        return values if keep_complex else values.real.copy()

    vectors = {name: wave(_index(path, header, name)) for name in names}
    return Plot(header.name, header.variables[0], wave(0), vectors)


def _scan(path):
    data = path.read_bytes()
    if not data:
        raise RawFileError(f"{path}: empty raw file")
    headers = []
    start = 0
    while start < len(data):
        if headers and not data.startswith(b"Title:", start):
            raise RawFileError(f"{path}: {len(data) - start} bytes after plot {headers[-1].name!r} "
                               "do not start a new plot")
        marker = _MARKER.search(data, start)
        if marker is None:
            raise RawFileError(f"{path}: no Binary: or Values: line after byte {start}")
        header = _parse_header(path, data[start:marker.start()].decode("latin-1"))

        if marker.group(1) == b"Binary":
            width = 16 if header.complex else 8
            end = marker.end() + header.points * len(header.variables) * width
            if end > len(data):
                raise RawFileError(f"{path}: binary data of {header.name!r} is truncated")
        else:
            title = _TITLE.search(data, marker.end())
            end = title.start() if title else len(data)
            tokens = data[marker.end():end].split()
            if len(tokens) != header.points * (len(header.variables) + 1):
                raise RawFileError(f"{path}: ascii data of {header.name!r} has {len(tokens)} fields, "
                                   f"header implies {header.points * (len(header.variables) + 1)}")
        headers.append(header)
        start = end
    return headers


def _parse_header(path, text):
    fields = {}
    variables = []
    in_variables = False
    for line in text.splitlines():
        if in_variables and line[:1] in (" ", "\t"):
            parts = line.split()
            if len(parts) < 3 or parts[0] != str(len(variables)):
                raise RawFileError(f"{path}: garbled variable line {line!r}")
            variables.append(parts[1])
            continue
        key, colon, value = line.partition(":")
        if not colon:
            if line.strip():
                raise RawFileError(f"{path}: garbled header line {line!r}")
            continue
        in_variables = key == "Variables"
        fields[key] = value.strip()

    for key in ("Plotname", "Flags", "No. Variables", "No. Points"):
        if key not in fields:
            raise RawFileError(f"{path}: header lacks {key}")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except ValueError as error:
        raise RawFileError(f"{path}: garbled header count ({error})") from error
    if count != len(variables) or count < 1:
        raise RawFileError(f"{path}: header says {count} variables but lists {len(variables)}")
    if points < 1:
        raise RawFileError(f"{path}: plot {fields['Plotname']!r} has no points")
    flags = fields["Flags"].lower().split()
    if not ({"real", "complex"} & set(flags)):
        raise RawFileError(f"{path}: unknown flags {fields['Flags']!r}")
    return _Header(fields["Plotname"], variables, points, "complex" in flags)


def _aliases(name):
    name = name.strip().lower()
    aliases = [name]
    inner = re.fullmatch(r"([vi])\((.+)\)", name)
    if inner and inner.group(1) == "v":
        aliases.append(inner.group(2))
    elif inner:
        aliases.append(inner.group(2) + "#branch")
    elif name.endswith("#branch"):
        aliases.append(f"i({name[:-7]})")
    else:
        aliases.append(f"v({name})")
    return aliases


def _find(header, name):
    lowered = [variable.lower() for variable in header.variables]
    for alias in _aliases(name):
        hits = [index for index, variable in enumerate(lowered) if variable == alias]
        if len(hits) > 1:
            raise ValueError(f"{name} appears {len(hits)} times")
        if hits:
            return hits[0]
    return None


def _index(path, header, name):
    try:
        index = _find(header, name)
    except ValueError as error:
        raise RawFileError(f"{path}: {error} in plot {header.name!r}") from error
    if index is None:
        raise RawFileError(f"{path}: no vector {name} in plot {header.name!r} "
                           f"(has {', '.join(header.variables)})")
    return index


def _choose(path, headers, names, plot):
    if isinstance(plot, int):
        if not 0 <= plot < len(headers):
            raise RawFileError(f"{path}: no plot {plot}, the file holds {len(headers)}")
        return plot
    if isinstance(plot, str):
        hits = [number for number, header in enumerate(headers) if header.name.lower() == plot.lower()]
    elif len(headers) == 1:
        return 0
    else:
        hits = []
        for number, header in enumerate(headers):
            try:
                if all(_find(header, name) is not None for name in names):
                    hits.append(number)
            except ValueError:
                continue
    if len(hits) != 1:
        raise RawFileError(f"{path}: {len(hits)} plots match, exactly one is needed "
                           f"(plots {', '.join(header.name for header in headers)})")
    return hits[0]
