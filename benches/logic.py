#!/usr/bin/env python3
"""Sequencer logic bench."""

import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from hutin import logic  # noqa: E402

SOURCES = (
    ROOT / "rtl" / "sequencer.sv",
    ROOT / "model" / "hutin.sv",
    ROOT / "benches" / "logic_tb.sv",
)
TOP = "logic_tb"

# FAIL lines echoed as the run goes, the rest stay in the log
SHOWN_FAILURES = 20

# Figure and marker lines of the testbench, printed only once the log has been read
HELD = re.compile(rf"^(\w+ = |{logic.MARKER}$)")


class BenchError(Exception):
    """A run that gives no figures."""


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def compile_bench(folder):
    iverilog = tool("iverilog")
    for source in SOURCES:
        if not source.is_file():
            raise BenchError(f"{source} is missing")
    image = folder / f"{TOP}.vvp"
    image.unlink(missing_ok=True)
    command = [iverilog, "-g2012", "-Wall", "-Wno-timescale", "-s", TOP, "-o", str(image), *map(str, SOURCES)]
    print("logic: compiling " + " ".join(source.relative_to(ROOT).as_posix() for source in SOURCES), flush=True)
    completed = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "iverilog.log").write_text(completed.stdout + completed.stderr)
    for line in (completed.stdout + completed.stderr).splitlines():
        print(f"iverilog: {line}", flush=True)
    if completed.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog exited with {completed.returncode}, see {folder / 'iverilog.log'}")

    # Refuse warnings, since Icarus only warns on a port of the wrong width
    if "warning" in (completed.stdout + completed.stderr).lower():
        raise BenchError(f"iverilog warned, see {folder / 'iverilog.log'}")
    return image


def run_bench(folder, image):
    vvp = tool("vvp")
    log = folder / f"{TOP}.log"
    print(f"logic: running vvp in {folder}", flush=True)

    # Echo the testbench's lines under its own name, all but its figures
    shown = 0
    with open(log, "w") as output:
        process = subprocess.Popen([vvp, "-N", str(image)], cwd=folder, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, errors="replace")
        for line in process.stdout:
            output.write(line)
            if HELD.match(line):
                continue
            if line.startswith("FAIL "):
                shown += 1
                if shown > SHOWN_FAILURES:
                    continue
            print(f"{TOP}: {line.rstrip()}", flush=True)
        code = process.wait()
    if shown > SHOWN_FAILURES:
        print(f"logic: {shown - SHOWN_FAILURES} more FAIL lines in {log}", flush=True)
    if code != 0:
        raise BenchError(f"vvp exited with {code}, see {log}")
    return log


def main():
    given = os.environ.get("SIGNOFF_DIR")
    folder = pathlib.Path(given) if given else ROOT / "build" / "logic"
    try:
        folder.mkdir(parents=True, exist_ok=True)
        log = run_bench(folder, compile_bench(folder))
        result = logic.read(log)
    except (BenchError, logic.LogicError, OSError) as error:
        print(f"logic: no figures, {error}", file=sys.stderr)
        return 1

    # Print the figures of a finished run
    print(f"logic: {result.checks} checks", flush=True)
    print(f"failures = {result.failures}")
    print(f"unknown_outputs = {result.unknown_outputs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
