from pathlib import Path

import pytest

from bazlc import ngspice, rawfile

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def deck(folder):
    (folder / "header.spice").write_text(".param top=2\n")
    (folder / "cells.spice").write_text("* no cells\n")
    (folder / "step.spice").write_text("* written by the bench\n")
    return ngspice.write_deck(CASES / "rc_body.spice", folder, folder / "header.spice", folder / "cells.spice")


def test_deck_takes_header_after_title_and_project_includes_from_root(tmp_path):
    text = deck(tmp_path).read_text().splitlines()
    assert text[0].startswith("rc step")
    assert text[1] == f'.include "{tmp_path / "header.spice"}"'
    assert text[2] == f'.include "{tmp_path / "cells.spice"}"'
    assert f'.include "{(ROOT / "tests/cases/divider.spice").as_posix()}"' in text
    assert ".include step.spice" in text


def test_run_gives_the_raw_file(tmp_path):
    ngspice.run([deck(tmp_path)])
    plot = rawfile.read(tmp_path / "rc_body.raw", ["v(a)", "v(b)"])
    assert plot["v(a)"].max() == pytest.approx(2.0)
    assert plot["v(b)"].max() == pytest.approx(1.0)
    assert (tmp_path / "rc_body.log").is_file()


def test_failed_deck_raises_and_names_it(tmp_path):
    (tmp_path / "good").mkdir()
    (tmp_path / "bad").mkdir()
    good, bad = deck(tmp_path / "good"), deck(tmp_path / "bad")
    bad.write_text(bad.read_text().replace("xdiv a b divider", "xdiv a b nosuchcell"))
    with pytest.raises(ngspice.SimulationError, match="rc_body.spice"):
        ngspice.run([good, bad])


def test_title_only_template_fails(tmp_path):
    template = tmp_path / "empty.spice"
    template.write_text("title alone\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.write_deck(template, tmp_path, tmp_path / "h", tmp_path / "n")
