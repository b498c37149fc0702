import re

import numpy as np
import pytest

from bazlc.rawfile import RawFileError, read


def test_binary_vectors(rc_folder):
    plot = read(rc_folder / "rc.raw", ["v(a)", "V(B)", "I(V1)"])
    assert plot.axis_name == "time"
    assert plot.name == "Transient Analysis"
    assert plot.axis[0] == 0 and plot.axis[-1] == pytest.approx(20e-9)
    assert np.all(np.diff(plot.axis) > 0)
    for name in ("v(a)", "V(B)", "I(V1)"):
        assert plot[name].shape == plot.axis.shape
    assert plot["v(a)"].max() == pytest.approx(1.0)
    assert 0.5 < plot["V(B)"].max() < 1.0


def test_ascii_matches_binary(rc_folder):
    binary = read(rc_folder / "rc.raw", ["v(b)", "i(v1)"])
    ascii = read(rc_folder / "rc_ascii.raw", ["v(b)", "i(v1)"])
    np.testing.assert_allclose(ascii.axis, binary.axis, rtol=1e-14)
    np.testing.assert_allclose(ascii["v(b)"], binary["v(b)"], rtol=1e-14, atol=1e-30)
    np.testing.assert_allclose(ascii["i(v1)"], binary["i(v1)"], rtol=1e-14, atol=1e-30)


def test_node_name_without_v(rc_folder):
    plot = read(rc_folder / "rc.raw", ["b", "v1#branch"])
    np.testing.assert_array_equal(plot["b"], read(rc_folder / "rc.raw", ["v(b)"])["v(b)"])
    assert plot["v1#branch"].shape == plot.axis.shape


def test_missing_file(tmp_path):
    with pytest.raises(RawFileError, match="no such raw file"):
        read(tmp_path / "absent.raw", ["v(a)"])


def test_missing_vector(rc_folder):
    with pytest.raises(RawFileError, match="no vector v\\(c\\)"):
        read(rc_folder / "rc.raw", ["v(a)", "v(c)"])


def _drop_variable(data):
    data = data.replace(b"\t2\tv(b)\tvoltage\n", b"").replace(b"\t3\ti(v1)", b"\t2\ti(v1)")
    return data.replace(b"No. Variables: 4", b"No. Variables: 3")


def _points(change):
    def damage(data):
        points = int(re.search(rb"No. Points: (\d+)", data).group(1))
        return data.replace(b"No. Points: %d" % points, b"No. Points: %d" % (points + change))
    return damage


def _nan_sample(data):
    start = data.index(b"Binary:\n") + len(b"Binary:\n")
    return data[:start + 8] + np.array([np.nan]).tobytes() + data[start + 16:]


BINARY_DAMAGE = {
    "empty": lambda data: b"",
    "truncated by half": lambda data: data[:len(data) // 2],
    "truncated by one byte": lambda data: data[:-1],
    "header only": lambda data: data[:data.index(b"Binary:")],
    "binary marker overwritten": lambda data: data.replace(b"Binary:", b"Bxnary:"),
    "variable dropped": _drop_variable,
    "variable count wrong": lambda data: data.replace(b"No. Variables: 4", b"No. Variables: 3"),
    "one point more": _points(1),
    "one point fewer": _points(-1),
    "trailing bytes": lambda data: data + bytes(8),
    "not a number": _nan_sample,
}


@pytest.mark.parametrize("damage", BINARY_DAMAGE)
def test_garbled_binary(rc_folder, tmp_path, damage):
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(BINARY_DAMAGE[damage]((rc_folder / "rc.raw").read_bytes()))
    with pytest.raises(RawFileError):
        read(garbled, ["v(a)", "v(b)"])


ASCII_DAMAGE = {
    "truncated": lambda data: data[:len(data) // 2],
    "values marker overwritten": lambda data: data.replace(b"Values:", b"Vxlues:"),
    "garbled number": lambda data: data.replace(b"e-0", b"x-0", 1),
    "extra value": lambda data: data + b"\t1.0\n",
}


@pytest.mark.parametrize("damage", ASCII_DAMAGE)
def test_garbled_ascii(rc_folder, tmp_path, damage):
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(ASCII_DAMAGE[damage]((rc_folder / "rc_ascii.raw").read_bytes()))
    with pytest.raises(RawFileError):
        read(garbled, ["v(a)", "v(b)"])


def test_damage_really_changes_the_file(rc_folder):
    data = (rc_folder / "rc.raw").read_bytes()
    for name, damage in BINARY_DAMAGE.items():
        assert damage(data) != data, name
    data = (rc_folder / "rc_ascii.raw").read_bytes()
    for name, damage in ASCII_DAMAGE.items():
        assert damage(data) != data, name
