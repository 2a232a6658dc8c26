"""Test case simulation."""

import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from hutin import raw  # noqa: E402

# Bound on one ngspice run, far above the few seconds that every case takes
NGSPICE_TIMEOUT = 600


@pytest.fixture(scope="session")
def simulate(tmp_path_factory):
    """Run a deck of tests/cases on a copy in its own folder, once a session."""
    folders = {}

    def run(deck):
        if deck in folders:
            return folders[deck]
        ngspice = shutil.which("ngspice")
        if ngspice is None:
            pytest.fail("ngspice is not on the PATH")
        source = CASES / f"{deck}.spice"
        if not source.is_file():
            pytest.fail(f"test case {source} is missing")

        # Simulate the copy
        folder = tmp_path_factory.mktemp(deck)
        shutil.copy(source, folder)
        print(f"simulating {deck}.spice in {folder}")
        completed = subprocess.run(
            [ngspice, "-b", f"{deck}.spice"],
            cwd=folder,
            capture_output=True,
            text=True,
            timeout=NGSPICE_TIMEOUT,
        )
        log = completed.stdout + completed.stderr
        (folder / f"{deck}.log").write_text(log)

        # Fail on any complaint from ngspice
        if completed.returncode != 0:
            pytest.fail(f"ngspice exited with {completed.returncode} on {deck}.spice:\n{log}")
        complaints = [line for line in log.splitlines() if re.match(r"\s*(error|warning)", line, re.I)]
        if complaints:
            pytest.fail(f"ngspice complained on {deck}.spice:\n" + "\n".join(complaints))
        folders[deck] = folder
        return folder

    return run


def _plots(simulate, deck, raw_name=None):
    path = simulate(deck) / f"{raw_name or deck}.raw"
    if not path.is_file():
        pytest.fail(f"{deck}.spice wrote no {path.name}")
    plots = raw.read(path)
    print(f"read {path.name}: " + ", ".join(f"{plot.name} ({plot.points} points)" for plot in plots))
    return plots


@pytest.fixture(scope="session")
def rc_pole(simulate):
    """AC and transient plots of the RC pole."""
    return _plots(simulate, "rc_pole")


@pytest.fixture(scope="session")
def rc_noise(simulate):
    """Noise density and integrated noise of the RC pole."""
    return _plots(simulate, "rc_noise")


@pytest.fixture(scope="session")
def divider(simulate):
    """Operating point, input sweep, supply sweep and AC plots of the divider."""
    return _plots(simulate, "divider")


@pytest.fixture(scope="session")
def loop_two_pole(simulate):
    """The two AC runs of Tian's method on the two-pole loop."""
    return _plots(simulate, "loop_two_pole")
