"""ngspice in pipe mode, for searches that rerun one circuit."""

import os
import pathlib
import shutil
import subprocess

from hutin.measure import MeasureError
from hutin.spicelog import check_log


class Session:
    """One ngspice process that keeps its parsed circuit from run to run.

    Each run sends control commands, then an echo of a marker, and reads the
    output up to the marker. The kit's models take most of a short trial's
    time to parse, so a search that alters parameters and resets reruns the
    circuit without parsing it again.
    """

    def __init__(self, deck, folder, log):
        self.count = 0
        self.log = open(log, "w")
        self.process = subprocess.Popen(["ngspice", "-p", str(deck)], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.run(["set num_threads=1"])

    def run(self, commands):
        """Send commands, wait until ngspice has done them, and return what it printed."""
        self.count += 1
        marker = f"session_done_{self.count}"
        try:
            for line in [*commands, f"echo {marker}"]:
                self.process.stdin.write(line + "\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            raise MeasureError("ngspice ended before it took its commands") from None
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise MeasureError(f"ngspice ended with {self.process.wait()} before it reached {marker}")
            self.log.write(line)
            if line.strip() == marker:
                break
            lines.append(line)
        self.log.flush()
        text = "".join(lines)
        check_log(text)
        return text

    def close(self):
        """Quit ngspice and fail unless it exits cleanly."""
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except (BrokenPipeError, OSError):
            pass
        rest = self.process.stdout.read()
        self.log.write(rest)
        self.log.close()
        code = self.process.wait()
        if code != 0:
            raise MeasureError(f"ngspice exited with {code}")

    def __enter__(self):
        return self

    def __exit__(self, kind, value, traceback):
        if kind is None:
            self.close()
        else:
            self.process.kill()
            self.process.wait()
            self.log.close()
        return False


def split_control(text):
    """A deck without its control block, the block's setup commands, and its other commands.

    The setup commands are the set, option and save lines, which a session
    sends once. The others make one trial and are sent for every trial.
    """
    start = text.find("\n.control\n")
    end = text.find("\n.endc\n", start)
    if start < 0 or end < 0:
        raise MeasureError("the deck has no .control block")
    deck = text[:start + 1] + text[end + len("\n.endc\n"):]
    setup, trial = [], []
    for line in text[start + len("\n.control\n"):end + 1].splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        words = stripped.split()
        (setup if words[0] in ("set", "option", "save") else trial).append(stripped)
    if not trial:
        raise MeasureError("the deck's control block has no trial commands")
    return deck, setup, trial


def trial_includes(template, *files):
    """Files each trial deck includes after signoff's header and netlist, all of which must exist."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(", ".join(missing) + " not set; run the bench with signoff")
    paths = [pathlib.Path(os.environ["SIGNOFF_HEADER"]), pathlib.Path(os.environ["SIGNOFF_NETLIST"]), *files]
    for path in [*paths, template]:
        if not path.is_file():
            raise MeasureError(f"{path} is missing")
    if shutil.which("ngspice") is None:
        raise MeasureError("ngspice is not on the PATH")
    return [str(path) for path in paths]
