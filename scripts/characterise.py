#!/usr/bin/env python3
"""OTA characterisation over the corners"""

import argparse
import concurrent.futures
import dataclasses
import hashlib
import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import threading
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from hutin import measure, netlists  # noqa: E402

CONFIG = "signoff/hutin.toml"
LIMITS = "signoff/hutin.limits.toml"
DOC = "doc/characterisation.md"
OUT = "build/characterise"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
SAMPLES = 30
MOST_JOBS = 3
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# Runs: nominal benches, and the benches whose figures come from mismatch
NOMINAL = ["loop", "gain", "cmgain", "noise", "settle"]
MISMATCH = ["gain", "cmgain", "psrr"]

# Files whose change during the runs would mix two designs in one table
WATCHED = [
    "spice/*.spice", "layout/*.py", "benches/column.spice", "hutin/measure.py", "hutin/raw.py", "hutin/post.py",
    "benches/loop.spice", "benches/gain.spice", "benches/cmgain.spice", "benches/psrr.spice", "benches/noise.spice",
    "benches/settle.spice", "benches/loop_post.py", "benches/gain_post.py", "benches/noise_post.py",
    "benches/settle_post.py", LIMITS,
]


class CharacteriseError(Exception):
    """A run or a figure that the table cannot take."""


@dataclasses.dataclass(frozen=True)
class Figure:
    bench: str
    name: str
    label: str
    unit: str
    kind: str
    statistic: str
    sense: str


# Rows of the table, in the order of the reference document's sections
FIGURES = [
    Figure("gain", "offset_mv", "Input offset in unity gain, sigma of 30 samples", "mV", "mismatch", "sigma", "max"),
    Figure("gain", "offset_mv", "Input offset in unity gain, largest of 30 samples", "mV", "mismatch", "abs", "abs"),
    Figure("gain", "open_loop_gain_db", "Open-loop DC gain, offset corrected", "dB", "nominal", "value", "min"),
    Figure("gain", "open_loop_gain_db", "Open-loop DC gain, lowest of 30 samples", "dB", "mismatch", "min", "min"),
    Figure("loop", "ugf_mhz", "Unity-gain frequency with the integrator load", "MHz", "nominal", "value", "min"),
    Figure("loop", "pm_deg", "Differential loop phase margin", "deg", "nominal", "value", "min"),
    Figure("cmgain", "cm_to_cm_gain_db", "Common-mode gain to the output common mode", "dB", "nominal", "value", "max"),
    Figure("cmgain", "cm_gain_db", "Common-mode gain to the differential output, largest of 30 samples", "dB",
           "mismatch", "max", "max"),
    Figure("cmgain", "cmrr_db", "Common-mode rejection, lowest of 30 samples", "dB", "mismatch", "min", "min"),
    Figure("psrr", "psrr_db", "DC supply rejection in unity gain, lowest of 30 samples", "dB", "mismatch", "min", "min"),
    Figure("noise", "output_noise_mvrms", "Integrated output noise, estimated from .noise", "mV rms", "nominal",
           "value", "max"),
    Figure("settle", "settle_ns", "Settling to 0.5% of a 0.4 V step", "ns", "nominal", "value", "max"),
]


@dataclasses.dataclass(frozen=True)
class Spread:
    least: float
    greatest: float
    sigma: float | None = None


def plural(count, noun):
    return f"{count} {noun}" + ("" if count == 1 else "s")


def run_name(bench, corner, kind):
    return f"{bench}_{corner}" + ("_mismatch" if kind == "mismatch" else "")


def planned_runs():
    runs = [(bench, corner, "nominal") for bench in NOMINAL for corner in CORNERS]
    runs += [(bench, corner, "mismatch") for bench in MISMATCH for corner in CORNERS]
    return runs


# Reading signoff's summary lines

def parse_summary(text, bench, corner, kind):
    """Figures of signoff's summary line for one run, by name."""
    prefix = f"{bench} {corner}" + (" mismatch" if kind == "mismatch" else "") + ": "
    lines = [line for line in text.splitlines() if line.startswith(prefix)]
    if not lines:
        raise CharacteriseError(f"signoff printed no '{prefix.strip()}' line")
    if len(lines) > 1:
        raise CharacteriseError(f"signoff printed {len(lines)} '{prefix.strip()}' lines")
    figures = {}
    for part in lines[0][len(prefix):].strip().split(", "):
        found = re.fullmatch(rf"(\w+)=({NUMBER})(?:\.\.({NUMBER}))?(?:\(sigma ({NUMBER})\))?", part.strip())
        if not found:
            raise CharacteriseError(f"{bench} at {corner}: unparsed figure '{part.strip()}'")
        least = float(found.group(2))
        greatest = float(found.group(3)) if found.group(3) else least
        sigma = float(found.group(4)) if found.group(4) else None
        figures[found.group(1)] = Spread(least, greatest, sigma)
    return figures


def statistic(spread, figure):
    """The figure's value at one corner from its printed spread."""
    if figure.statistic == "value":
        if spread.least != spread.greatest:
            raise CharacteriseError(f"{figure.name} was printed as a range, not one value")
        return spread.least
    if figure.statistic == "sigma":
        if spread.sigma is None:
            raise CharacteriseError(f"{figure.name} was printed without its sigma")
        return spread.sigma
    value, _ = measure.worst([spread.least, spread.greatest], figure.statistic)
    return value


def judged(value, figure, corner):
    """A finite, non-zero figure, or an error naming it."""
    if not math.isfinite(value) or value == 0:
        raise CharacteriseError(f"{figure.bench}.{figure.name} at {corner} is {value}, not a measured figure")
    return value


# Limits from the specification

def read_toml(path):
    with open(ROOT / path, "rb") as handle:
        return tomllib.load(handle)


def limit_for(figure, rows):
    """The specification row of a figure, if any, as a bound."""
    for row in rows:
        if row["figure"] != f"{figure.bench}.{figure.name}":
            continue
        if bool(row.get("samples")) != (figure.kind == "mismatch"):
            continue
        return {"row": row["name"], "min": row.get("min"), "max": row.get("max"), "unit": row.get("unit", ""),
                "stretch": bool(row.get("stretch")), "corners": row.get("corners")}
    return None


def holds(value, bound, corner):
    if bound is None or (bound["corners"] and corner not in bound["corners"]):
        return True
    return (bound["min"] is None or value >= bound["min"]) and (bound["max"] is None or value <= bound["max"])


def limit_text(bound):
    if bound is None:
        return "none"
    parts = []
    if bound["min"] is not None:
        parts.append(f"at least {bound['min']:g}")
    if bound["max"] is not None:
        parts.append(f"at most {bound['max']:g}")
    text = " and ".join(parts) + f" {bound['unit']}"
    return text + (" (stretch)" if bound["stretch"] else "")


def number_text(value):
    return f"{value:.4g}"


# Collecting the table

def count_samples(bench, corner):
    folder = ROOT / OUT / run_name(bench, corner, "mismatch") / "spec" / bench
    return len([run for run in folder.glob(f"{corner}_sample_*") if (run / "run.log").is_file()])


def collect(runs, counter=count_samples):
    """Every figure of the table by (figure index, corner), or an error on the first that is missing."""
    texts = {}
    for key, run in runs.items():
        bench, corner, kind = key
        if run["returncode"] != 0:
            raise CharacteriseError(f"{bench} ({kind}) at {corner} exited with {run['returncode']}; see {run['log']}")
        texts[key] = (ROOT / run["log"]).read_text(errors="replace")
        if kind == "mismatch" and counter(bench, corner) != SAMPLES:
            raise CharacteriseError(
                f"{bench} at {corner} ran {counter(bench, corner)} mismatch samples, not {SAMPLES}"
            )
    values = {}
    for index, figure in enumerate(FIGURES):
        for corner in CORNERS:
            key = (figure.bench, corner, figure.kind)
            if key not in texts:
                raise CharacteriseError(f"no {figure.kind} run of {figure.bench} at {corner}")
            figures = parse_summary(texts[key], *key)
            if figure.name not in figures:
                raise CharacteriseError(f"{figure.bench} ({figure.kind}) at {corner} printed no {figure.name}")
            values[(index, corner)] = judged(statistic(figures[figure.name], figure), figure, corner)
    return values


def table(values, rows):
    """The table's lines and the misses against the specification's rows."""
    lines = [
        "| Figure | Unit | Limit | " + " | ".join(CORNERS) + " | Worst |",
        "|---|---|---|" + "---|" * len(CORNERS) + "---|",
    ]
    misses = []
    for index, figure in enumerate(FIGURES):
        bound = limit_for(figure, rows)
        cells = []
        for corner in CORNERS:
            value = values[(index, corner)]
            if holds(value, bound, corner):
                cells.append(number_text(value))
            else:
                cells.append(f"**{number_text(value)} missed**")
                misses.append(f"{figure.bench}.{figure.name} = {number_text(value)} at {corner}, "
                              f"against {limit_text(bound)}")
        worst, at = measure.worst([values[(index, corner)] for corner in CORNERS], figure.sense)
        lines.append(f"| {figure.label} ({figure.bench}.{figure.name}) | {figure.unit} | {limit_text(bound)} | "
                     + " | ".join(cells) + f" | {number_text(worst)} at {CORNERS[at]} |")
    return lines, misses


# The document

def corner_text(corners):
    parts = []
    for corner in corners:
        if corner["name"] not in CORNERS:
            continue
        passives = f", {corner['res']} passives" if corner.get("res") else ""
        parts.append(f"{corner['name']} ({corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C{passives})")
    return ", ".join(parts)


def cpu_lines(runs):
    lines = ["| Bench | Simulations | CPU over the corners | Longest signoff call |", "|---|---|---|---|"]
    for bench in dict.fromkeys(NOMINAL + MISMATCH):
        mine = [(key, run) for key, run in runs.items() if key[0] == bench]
        count = sum(SAMPLES if key[2] == "mismatch" else 1 for key, _ in mine)
        longest_key, longest = max(mine, key=lambda item: item[1]["cpu_s"])
        lines.append(f"| {bench} | {count} | {sum(run['cpu_s'] for _, run in mine) / 60:.1f} min | "
                     f"{longest['cpu_s']:.0f} s, {longest_key[2]} at {longest_key[1]} |")
    return lines


def document(values, runs, info, limits):
    """The text of the characterisation page and the misses."""
    rows, misses = table(values, limits.get("spec", []))
    total_cpu = sum(run["cpu_s"] for run in runs.values()) / 60
    lines = [
        "# OTA characterisation",
        "",
        "The HUTIN OTA is a PMOS-input fully differential folded cascode, characterised here with its real loads: "
        "the bias block, the switched-capacitor CMFB held in its integration phase, the integrator with Cf of 1.2 pF "
        "per side, the column and the comparator's inputs. The methods follow the reference document Simulation "
        "characterisation of voltage-mode op-amps, sections 1.2 to 1.11, and the gains are measured with the "
        "offset corrected first.",
        "",
        f"This page is generated by scripts/characterise.py, which `make characterise` runs. The figures come from "
        f"commit {info['commit']}. {netlists.describe(read_toml(CONFIG))} The corners are "
        f"{corner_text(limits.get('corner', []))}.",
        "",
        "## Method",
        "",
        "| Bench | Figures | Method |",
        "|---|---|---|",
        "| gain | offset_mv, open_loop_gain_db | Unity gain through 1 GH inductors, each input 0.5 V below its output, "
        "gives the offset as the OTA's differential input (inp - inn). The loop is then broken at DC with the inputs "
        "held there, and the differential input is swept 0.1 mV either side. The gain is the slope where the "
        "differential output crosses zero (sections 1.2, 1.3 and 1.12). |",
        "| cmgain | cm_gain_db, cm_to_cm_gain_db, cmrr_db | As gain, then the differential input is held at the "
        "zero crossing and the input common mode is swept 50 mV either side of vcmi. The gains are the slopes of "
        "the differential and the common-mode output, and the rejection is the differential gain over the first "
        "(sections 1.4 and 1.5). |",
        "| loop | ugf_mhz, pm_deg | Tian's injection at the OTA outputs in differential mode, with ugf = f_c/beta "
        "(section 1.3). |",
        "| psrr | psrr_db | DC supply sweep of 50 mV either side in unity gain (section 1.7.3). |",
        "| noise | output_noise_mvrms | .noise of the integrator in integration and of the comparator's input "
        "stage, integrated over the frame's band, plus reset kT/C (section 1.10). It is an estimate. |",
        "| settle | settle_ns | A 200 uA packet of 2.85 ns on each side in turn, time to the last exit from 0.5% of "
        "the step (section 1.11). |",
        "",
        f"The benches gain, cmgain and psrr also run {SAMPLES} fixed-seed mismatch samples at every corner "
        f"(`signoff sim ... --samples {SAMPLES}`). The offset, the common-mode gain to the differential output and "
        "the supply rejection exist only through mismatch (sections 1.5 and 1.7.3), because the two halves of the "
        "nominal circuit are equal. A nominal run gives about -175 dB of common-mode conversion and 174 dB of "
        "supply rejection, which is the solver's rounding, so those rows are taken from the samples and psrr runs "
        "no nominal case. The other rows come from the nominal runs. In the CMFB's place at DC the common-mode loop is closed by the controlled source of the "
        "loop bench (vcmfb = vbn + vout_cm - vocm), so the common-mode gain to the output common mode is that of "
        "the refreshed CMFB at DC.",
        "",
        "## Results",
        "",
        "A limit is given where the specification has a row for the figure, and a missed limit is marked in bold.",
        "",
        *rows,
        "",
        "## Runs",
        "",
        f"The runs took {total_cpu:.1f} CPU-minutes and {info['wall_min']:.1f} minutes with {info['jobs']} runs at a "
        "time, each one ngspice thread.",
        "",
        *cpu_lines(runs),
        "",
    ]
    return "\n".join(lines), misses


def write(runs, info, path=DOC, counter=count_samples):
    """Write the page, or raise without touching it when a figure is missing."""
    values = collect(runs, counter)
    text, misses = document(values, runs, info, read_toml(LIMITS))
    (ROOT / path).write_text(text)
    return misses


# Running

def revision():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        raise CharacteriseError("git rev-parse failed, so the commit cannot be named")
    status = subprocess.run(["git", "status", "--porcelain", "--", ".", f":!{DOC}"], cwd=ROOT,
                            capture_output=True, text=True)
    if status.returncode != 0:
        raise CharacteriseError("git status failed, so the tree's state cannot be named")
    return head.stdout.strip() + (" plus uncommitted changes" if status.stdout.strip() else "")


def fingerprints():
    digests = {}
    for pattern in WATCHED:
        for path in sorted(ROOT.glob(pattern)):
            digests[str(path.relative_to(ROOT))] = hashlib.sha256(path.read_bytes()).hexdigest()
    return digests


class Runner:
    def __init__(self, signoff, jobs, total):
        self.signoff = signoff
        self.jobs = jobs
        self.total = total
        self.done = 0
        self.lock = threading.Lock()

    def run_one(self, bench, corner, kind):
        name = run_name(bench, corner, kind)
        log_path = ROOT / OUT / "logs" / f"{name}.log"
        command = [self.signoff, "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", f"{OUT}/{name}"]
        if kind == "mismatch":
            command += ["--samples", str(SAMPLES)]
        start = time.monotonic()
        with open(log_path, "w") as log:
            process = subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
        result = {
            "returncode": os.waitstatus_to_exitcode(status),
            "cpu_s": usage.ru_utime + usage.ru_stime,
            "wall_s": time.monotonic() - start,
            "log": str(log_path.relative_to(ROOT)),
        }
        with self.lock:
            self.done += 1
            state = "ran" if result["returncode"] == 0 else f"FAILED (exit {result['returncode']})"
            print(f"characterise: [{self.done}/{self.total}] {bench} ({kind}) at {corner} {state}, "
                  f"{result['cpu_s']:.0f} s CPU", flush=True)
        return (bench, corner, kind), result

    def run_all(self, runs):
        with concurrent.futures.ThreadPoolExecutor(max_workers=self.jobs) as pool:
            futures = [pool.submit(self.run_one, *run) for run in runs]
            return dict(future.result() for future in futures)


def save(runs, info):
    entries = [{"bench": key[0], "corner": key[1], "kind": key[2], **run} for key, run in runs.items()]
    (ROOT / OUT / "runs.json").write_text(json.dumps({"info": info, "runs": entries}, indent=1))


def load():
    path = ROOT / OUT / "runs.json"
    if not path.is_file():
        raise CharacteriseError(f"{path.relative_to(ROOT)} is missing; run scripts/characterise.py run first")
    data = json.loads(path.read_text())
    runs = {(entry["bench"], entry["corner"], entry["kind"]): entry for entry in data["runs"]}
    return runs, data["info"]


def run(args):
    print(f"characterise: checking tools and {CONFIG}", flush=True)
    missing = [tool for tool in (args.signoff, "ngspice") if shutil.which(tool) is None]
    if missing:
        raise CharacteriseError(f"{', '.join(missing)} not found")
    check = subprocess.run([args.signoff, "validate", CONFIG], cwd=ROOT, capture_output=True, text=True)
    if check.returncode != 0:
        print(check.stdout + check.stderr, file=sys.stderr)
        raise CharacteriseError(f"{CONFIG} is not valid")

    # Run the mismatch sets first, since they are the longest
    runs = sorted(planned_runs(), key=lambda run: run[2] != "mismatch")
    commit = revision()
    (ROOT / OUT / "logs").mkdir(parents=True, exist_ok=True)
    print(f"characterise: {plural(len(runs), 'run')} on {commit}, {args.jobs} at a time", flush=True)
    before = fingerprints()
    start = time.monotonic()
    results = Runner(args.signoff, args.jobs, len(runs)).run_all(runs)
    info = {"commit": commit, "wall_min": (time.monotonic() - start) / 60, "jobs": args.jobs}
    save(results, info)

    # Refuse a table that mixes two designs
    after = fingerprints()
    changed = sorted(path for path in set(before) | set(after) if before.get(path) != after.get(path))
    if changed:
        raise CharacteriseError(f"files changed during the runs: {', '.join(changed)}")
    return results, info


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    run_parser = commands.add_parser("run", help="run the benches at the corners and write the page")
    run_parser.add_argument("--jobs", type=int, default=MOST_JOBS, choices=range(1, MOST_JOBS + 1),
                            help="runs at a time, each one ngspice thread, at most three on the shared machine")
    run_parser.add_argument("--signoff", default="signoff", help="the sign-off command")
    commands.add_parser("write", help="write the page again from the last runs")
    args = parser.parse_args()

    try:
        runs, info = run(args) if args.command == "run" else load()
        misses = write(runs, info)
    except (CharacteriseError, measure.MeasureError, OSError, ValueError, KeyError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        print(f"characterise: {DOC} not written", file=sys.stderr)
        return 1
    print(f"characterise: wrote {DOC}")
    for miss in misses:
        print(f"characterise: missed {miss}")
    if misses:
        return 1
    print("characterise: every figure was measured and every limit met")
    return 0


if __name__ == "__main__":
    sys.exit(main())
