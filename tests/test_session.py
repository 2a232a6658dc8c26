"""ngspice session tests."""

import pathlib
import re

import pytest

from hutin import session
from hutin.measure import MeasureError

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "session_divider.spice"


def _current(text):
    found = re.findall(r"^divider current (\S+)$", text, re.M)
    assert len(found) == 1, text
    return float(found[0])


@pytest.fixture
def divider(tmp_path):
    deck, setup, trial = session.split_control(CASE.read_text())
    (tmp_path / "divider.spice").write_text(deck)
    return tmp_path / "divider.spice", setup, trial


def test_split_control_known_answer():
    deck, setup, trial = session.split_control(CASE.read_text())
    print(f"setup {setup}, trial {trial}")
    assert ".control" not in deck and ".endc" not in deck and "R1 a 0 {rload}" in deck
    assert setup == ["set num_threads=1", "save i(v1)"]
    assert trial == ["op", 'echo "divider current $&i(v1)"']


@pytest.mark.parametrize("text, message", [
    ("Title\nR1 a 0 1k\n.end\n", "no .control block"),
    ("Title\nR1 a 0 1k\n.control\nset num_threads=1\n.endc\n.end\n", "no trial commands"),
])
def test_split_control_rejects(text, message):
    with pytest.raises(MeasureError, match=message):
        session.split_control(text)


def test_session_keeps_the_circuit_across_runs(divider, tmp_path):
    deck, setup, trial = divider
    with session.Session(deck, tmp_path, tmp_path / "divider.log") as run:
        run.run(setup)
        first = _current(run.run(trial))
        second = _current(run.run(["alterparam rload = 2k", "reset", *trial]))
    print(f"1 kohm: {first:.6g} A, 2 kohm: {second:.6g} A")
    assert first == pytest.approx(-1e-3, rel=1e-6)
    assert second == pytest.approx(-0.5e-3, rel=1e-6)
    assert "divider current" in (tmp_path / "divider.log").read_text()


def test_session_fails_on_a_failed_command(divider, tmp_path):
    deck, setup, trial = divider
    with pytest.raises(MeasureError, match="simulation failed"):
        with session.Session(deck, tmp_path, tmp_path / "divider.log") as run:
            run.run(["print no_such_vector"])


def test_session_fails_when_ngspice_ends(divider, tmp_path):
    deck, setup, trial = divider
    with pytest.raises(MeasureError, match="ended"):
        with session.Session(deck, tmp_path, tmp_path / "divider.log") as run:
            run.process.kill()
            run.process.wait()
            run.run(trial)


def test_session_fails_on_a_missing_deck(tmp_path):
    with pytest.raises(MeasureError):
        with session.Session(tmp_path / "absent.spice", tmp_path, tmp_path / "absent.log") as run:
            run.run(["op"])


def _signoff_files(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    return header, netlist


def test_trial_includes_in_order(tmp_path, monkeypatch):
    header, netlist = _signoff_files(tmp_path, monkeypatch)
    column = tmp_path / "column.spice"
    wiring = tmp_path / "wiring.spice"
    for path in (column, wiring):
        path.write_text("* part\n")
    files = session.trial_includes(CASE, column, wiring)
    print(f"includes {files}")
    assert files == [str(header), str(netlist), str(column), str(wiring)]


def test_trial_includes_without_signoff(tmp_path, monkeypatch):
    _signoff_files(tmp_path, monkeypatch)
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(MeasureError, match="SIGNOFF_NETLIST not set"):
        session.trial_includes(CASE)


def test_trial_includes_missing_file(tmp_path, monkeypatch):
    _signoff_files(tmp_path, monkeypatch)
    with pytest.raises(MeasureError, match="wiring.spice is missing"):
        session.trial_includes(CASE, tmp_path / "wiring.spice")
    with pytest.raises(MeasureError, match="nothing.spice is missing"):
        session.trial_includes(tmp_path / "nothing.spice")
