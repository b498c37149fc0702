import shutil

import pytest

from bazlc import terminals

from conftest import CASES, run_ngspice


@pytest.fixture(scope="module")
def terminal_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("terminals")
    run_ngspice("terminals_tran.spice", folder)
    shutil.copy(CASES / "terminals_tran.spice", folder / "deck.spice")
    return folder


def test_devices_found_through_ports(terminal_folder):
    found = terminals.devices(terminal_folder / "deck.spice", "xdut", ["fet4"])
    assert {device.path: device.nodes for device in found} == {
        "xdut.xin.xm1": ("p", "xdut.xin.g", "0", "0"),
        "xdut.xin.xm2": ("q", "xdut.xin.g", "xdut.xin.mid", "0"),
    }


def test_known_peaks(terminal_folder):
    found = terminals.devices(terminal_folder / "deck.spice", "xdut", ["fet4"])
    peaks = terminals.peaks(found, terminal_folder / "terminals.raw", 5e-9, 20e-9, "run")
    volts = {(peak.device.path, peak.first, peak.second): peak.volts for peak in peaks}
    assert volts["xdut.xin.xm1", "drain", "gate"] == pytest.approx(1.2, abs=0.01)
    assert volts["xdut.xin.xm1", "gate", "source"] == pytest.approx(1.0, abs=0.01)
    assert volts["xdut.xin.xm1", "drain", "source"] == pytest.approx(0.2, abs=1e-6)
    # q is 0.5 + 0.4 sin in antiphase with the gate, so drain-gate peaks at 0.5 + 1.4
    assert volts["xdut.xin.xm2", "drain", "gate"] == pytest.approx(1.9, abs=0.01)
    assert volts["xdut.xin.xm2", "source", "bulk"] == pytest.approx(0.3, abs=1e-6)


def test_command_prints_largest(terminal_folder, command):
    result = command("terminals", terminal_folder / "deck.spice", terminal_folder / "terminals.raw",
                     "--models", "fet4", "--start", "5e-9", "--stop", "20e-9", "--list-above", "1.1")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    name, value = lines[-1].split(" = ")
    assert name == "vterm_max_v" and float(value) == pytest.approx(1.9, abs=0.01)
    assert "xdut.xin.xm2" in lines[0] and "drain-gate" in lines[0]
    listed = [line for line in lines if "above 1.1 V" in line]
    # gate against drain and source only, highest first: xm2 1.9 and 1.3 V, xm1 1.2 V
    assert [line.rsplit(", ", 1)[1] for line in listed] == ["drain-gate 1.9000 V", "gate-source 1.3000 V",
                                                             "drain-gate 1.2000 V"]
    assert "xdut.xin.xm1" in listed[2]


def test_scope_missing(terminal_folder):
    with pytest.raises(terminals.NetlistError, match="0 top-level instances named xnone"):
        terminals.devices(terminal_folder / "deck.spice", "xnone", ["fet4"])


def test_no_devices_of_the_model(terminal_folder):
    with pytest.raises(terminals.NetlistError, match="no sg13_lv_nmos under xdut"):
        terminals.devices(terminal_folder / "deck.spice", "xdut", ["sg13_lv_nmos"])


def test_missing_raw_fails(terminal_folder, command):
    result = command("terminals", terminal_folder / "deck.spice", terminal_folder / "absent.raw",
                     "--models", "fet4", "--start", "5e-9", "--stop", "20e-9")
    assert result.returncode == 1
    assert "no such raw file" in result.stderr
    assert "vterm_max_v" not in result.stdout


def test_garbled_raw_fails(terminal_folder, tmp_path, command):
    data = (terminal_folder / "terminals.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(data[:len(data) // 2])
    result = command("terminals", terminal_folder / "deck.spice", tmp_path / "cut.raw",
                     "--models", "fet4", "--start", "5e-9", "--stop", "20e-9")
    assert result.returncode == 1
    assert "truncated" in result.stderr


def test_window_outside_run_fails(terminal_folder):
    found = terminals.devices(terminal_folder / "deck.spice", "xdut", ["fet4"])
    with pytest.raises(terminals.rawfile.RawFileError, match="fewer than two points"):
        terminals.peaks(found, terminal_folder / "terminals.raw", 30e-9, 40e-9, "run")


def test_unbalanced_subcircuit(tmp_path):
    (tmp_path / "deck.spice").write_text("title\n.subckt a x\nr1 x 0 1\n")
    with pytest.raises(terminals.NetlistError, match="has no .ends"):
        terminals.devices(tmp_path / "deck.spice", "xdut", ["fet4"])


def test_missing_netlist_include(tmp_path):
    (tmp_path / "deck.spice").write_text('title\n.include "cells.spice"\nxdut a b cell\n.end\n')
    with pytest.raises(terminals.NetlistError, match="cells.spice does not exist"):
        terminals.devices(tmp_path / "deck.spice", "xdut", ["fet4"])
