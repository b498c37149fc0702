"""Worst case of a set of named figures."""

import math
import numbers


class WorstError(Exception):
    """A set of figures with no defined worst case."""


def worst(figures, direction):
    """Name and value of the smallest ("min") or largest ("max") figure.

    figures is a mapping or a sequence of (name, value) pairs.  Equal values
    go to the name that sorts first, so the pick never depends on the order
    of the entries.
    """
    if direction not in ("min", "max"):
        raise WorstError(f"direction must be min or max, got {direction!r}")
    pairs = list(figures.items() if hasattr(figures, "items") else figures)
    if not pairs:
        raise WorstError("no figures to pick from")
    names = [name for name, _ in pairs]
    if len(set(names)) != len(names):
        raise WorstError("a figure name appears twice")
    for name, value in pairs:
        if not isinstance(value, numbers.Real) or math.isnan(value):
            raise WorstError(f"{name} = {value!r} is not a number")

    sign = 1 if direction == "min" else -1
    name, value = min(pairs, key=lambda pair: (sign * pair[1], pair[0]))
    return name, float(value)
