import math

import pytest

from bazlc.worst import WorstError, worst

AMPLITUDES = [("code0", 0.74), ("code7", 0.68), ("code4", 0.85)]


@pytest.mark.parametrize("order", [1, -1])
def test_smallest_in_both_orders(order):
    assert worst(AMPLITUDES[::order], "min") == ("code7", 0.68)
    assert worst(dict(AMPLITUDES[::order]), "min") == ("code7", 0.68)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_in_both_orders(order):
    assert worst(AMPLITUDES[::order], "max") == ("code4", 0.85)


@pytest.mark.parametrize("order", [1, -1])
def test_tie_goes_to_the_first_name(order):
    kvco = [("code5", 361.0), ("code2", 361.0), ("code0", 334.0)]
    assert worst(kvco[::order], "max") == ("code2", 361.0)


def test_sets_that_fail():
    with pytest.raises(WorstError, match="no figures"):
        worst({}, "min")
    with pytest.raises(WorstError, match="not a number"):
        worst({"code0": 0.7, "code1": math.nan}, "min")
    with pytest.raises(WorstError, match="not a number"):
        worst({"code0": 0.7, "code1": "0.6"}, "min")
    with pytest.raises(WorstError, match="twice"):
        worst([("code0", 0.7), ("code0", 0.6)], "min")
    with pytest.raises(WorstError, match="direction"):
        worst({"code0": 0.7}, "lowest")
