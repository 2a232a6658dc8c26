"""Reading a bench run's raw file and printing its figures."""

import os
import pathlib

from . import raw


def run_plots(name):
    """Plots of the raw file that the deck wrote into its signoff run folder."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise raw.RawError("SIGNOFF_DIR is not set")
    path = pathlib.Path(folder) / name
    print(f"reading {path}")
    return raw.read(path)


def report(figures):
    """Print figures as the name = value lines that signoff judges."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
