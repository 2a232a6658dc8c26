#!/usr/bin/env python3
"""Crossing runs"""

import argparse
import concurrent.futures
import datetime
import hashlib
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

from hutin import netlists  # noqa: E402

CONFIG = "scripts/crossings.toml"
LIMITS = "signoff/hutin.limits.toml"
DOC = "doc/crossings.md"
OUT = "build/crossings"
COMPARATOR_DECK = "benches/comparator_check.spice"
FIXED_INPUTS = ["spice/*.spice", "hutin/*.py", "layout/*.py", COMPARATOR_DECK, CONFIG, LIMITS, "scripts/crossings.py"]
MOST_JOBS = 3
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# The comparator has no row of its own, so it is held to its function in the frame:
# no wrong decision, and each decision within the 2.5 ns that the strobe lasts.
OWN_BOUNDS = {
    "comparator.wrong_decisions": {"max": 0, "unit": "count", "about": "Comparator wrong decisions, fixed cases"},
    "comparator.delay_pos_ns": {"max": 2.5, "unit": "ns", "about": "Comparator decision time, +2 mV"},
    "comparator.delay_neg_ns": {"max": 2.5, "unit": "ns", "about": "Comparator decision time, -2 mV"},
}
COMPARATOR_FIGURES = ["tran_end_ns", "delay_pos_ns", "delay_neg_ns", "idd_ma", "wrong_decisions"]
COMPARATOR_STOP_NS = 372

# Why each crossing is there, by corner name
PURPOSE = {
    "ss_cold": "Slow and cold, with high passives",
    "ff_hot_low_vdd": "Fast and hot at low supply, with low passives",
    "ff_passives_high": "Fast transistors against high passives",
    "ss_passives_low": "Slow transistors against low passives",
    "sf_cold": "Slow NMOS against fast PMOS, cold",
    "sf_hot": "Slow NMOS against fast PMOS, hot",
    "fs_cold": "Fast NMOS against slow PMOS, cold",
    "fs_hot": "Fast NMOS against slow PMOS, hot",
}


def plural(count, noun):
    return f"{count} {noun}" + ("" if count == 1 else "s")


def read_toml(path):
    with open(ROOT / path, "rb") as handle:
        return tomllib.load(handle)


def bounds_for(benches):
    """Each judged figure of the benches, with its row or own bound, in bench order."""
    rows = read_toml(LIMITS).get("spec", [])
    bounds = {}
    for bench in benches:
        for row in rows:
            if not row["figure"].startswith(bench + "."):
                continue
            if row.get("samples") or row.get("stretch"):
                continue
            bounds.setdefault(row["figure"], {
                "row": row["name"], "min": row.get("min"), "max": row.get("max"),
                "unit": row.get("unit", ""), "about": row.get("about", row["name"]),
            })
        for figure, bound in OWN_BOUNDS.items():
            if figure.startswith(bench + "."):
                bounds.setdefault(figure, {"row": None, "min": None, **bound})
    return bounds


def inputs(config):
    """The files that the runs read: cells, decks, the files that decks include, and post scripts.

    The layout script stands for the GDS that it draws, since GDS carries the time it was written.
    """
    patterns = list(FIXED_INPUTS)
    for bench in config["bench"]:
        words = (bench.get("post", "") + " " + bench.get("command", "")).split()
        patterns += [word for word in words if (ROOT / word).is_file()]
        if "deck" in bench:
            patterns.append(bench["deck"])
            deck = (ROOT / bench["deck"]).read_text(errors="replace")
            patterns += re.findall(r"^\s*\.include\s+\$ROOT/(\S+)", deck, re.M | re.I)
    return sorted(set(patterns))


def fingerprints(patterns):
    """A digest of every file that the patterns name, by path."""
    digests = {}
    for pattern in patterns:
        for path in sorted(ROOT.glob(pattern)):
            if path.is_file():
                digests[str(path.relative_to(ROOT))] = hashlib.sha256(path.read_bytes()).hexdigest()
    return digests


def changed_files(before, after):
    return sorted(path for path in set(before) | set(after) if before.get(path) != after.get(path))


def same_corner(corner, others):
    """The name of a corner among others with the same process, supply, temperature and passives."""
    def settings(entry):
        return [entry.get(key) for key in ("process", "vdd", "temp")] + [entry.get(key, "typ") for key in ("res", "cap")]

    for other in others:
        if settings(other) == settings(corner):
            return other["name"]
    return None


def revision():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        return "an unknown commit (git rev-parse failed)"
    status = subprocess.run(["git", "status", "--porcelain", "--", ".", f":!{DOC}"], cwd=ROOT,
                            capture_output=True, text=True)
    if status.returncode != 0:
        return f"{head.stdout.strip()} (git status failed)"
    dirty = " with uncommitted changes" if status.stdout.strip() else ""
    return head.stdout.strip() + dirty


def parse_summary(text, bench, corner):
    """Figures from signoff's summary line of one bench at one corner, as (least, greatest), or None and the reason.

    A name printed more than once is summarised as least..greatest.
    """
    prefix = f"{bench} {corner}: "
    lines = [line for line in text.splitlines() if line.startswith(prefix)]
    if not lines:
        return None, "signoff printed no result line"
    body = lines[-1][len(prefix):].strip()
    figures = {}
    for part in body.split(", "):
        found = re.fullmatch(rf"(\w+)=({NUMBER})(?:\.\.({NUMBER}))?", part.strip())
        if not found:
            return None, body
        least = float(found.group(2))
        greatest = float(found.group(3)) if found.group(3) else least
        figures[found.group(1)] = (least, greatest)
    return figures, None


class Runner:
    def __init__(self, signoff, jobs):
        self.signoff = signoff
        self.jobs = jobs
        self.lock = threading.Lock()
        self.done = 0
        self.total = 0

    def run_one(self, bench, corner):
        name = f"{bench}.{corner}"
        log_path = ROOT / OUT / "logs" / f"{name}.log"
        command = [self.signoff, "sim", CONFIG, bench, "--corner", corner, "-j", "1",
                   "--out", f"{OUT}/runs/{name}"]
        start = time.monotonic()
        with open(log_path, "w") as log:
            process = subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        text = log_path.read_text(errors="replace")
        figures, reason = parse_summary(text, bench, corner)
        if process.returncode != 0 and reason is None:
            reason = f"signoff exited with code {process.returncode}"
        result = {
            "bench": bench, "corner": corner, "figures": figures if reason is None else None,
            "reason": reason, "cpu_s": usage.ru_utime + usage.ru_stime,
            "wall_s": time.monotonic() - start, "log": str(log_path.relative_to(ROOT)),
        }
        with self.lock:
            self.done += 1
            state = "ran" if reason is None else f"FAILED ({reason})"
            print(f"crossings: [{self.done}/{self.total}] {bench} at {corner} {state}, "
                  f"{result['cpu_s']:.0f} s CPU", flush=True)
        return result

    def run_all(self, pairs):
        self.total = len(pairs)
        with concurrent.futures.ThreadPoolExecutor(max_workers=self.jobs) as pool:
            futures = [pool.submit(self.run_one, bench, corner) for bench, corner in pairs]
            return [future.result() for future in futures]


def worst(values, bound):
    """The end of a printed range that lies nearest its bound, and whether the range holds."""
    least, greatest = values
    holds = (bound["min"] is None or least >= bound["min"]) and (bound["max"] is None or greatest <= bound["max"])
    if bound["max"] is not None and (bound["min"] is None or greatest > bound["max"]):
        return greatest, holds
    return least, holds


def limit_text(bound):
    if bound["max"] == 0 and bound["min"] is None:
        return "0"
    parts = []
    if bound["min"] is not None:
        parts.append(f"at least {bound['min']:g}")
    if bound["max"] is not None:
        parts.append(f"at most {bound['max']:g}")
    return " and ".join(parts) + (f" {bound['unit']}" if bound["unit"] not in ("", "count") else "")


def figure_text(value):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.4g}"


def cell_text(results, bench, corner, figure, bound, problems):
    result = results[(bench, corner)]
    if result["figures"] is None:
        return "failed"
    name = figure.split(".", 1)[1]
    if name not in result["figures"]:
        problems.append(f"{bench} at {corner} printed no {name}.")
        return "not printed"
    value, holds = worst(result["figures"][name], bound)
    if holds:
        return figure_text(value)
    problems.append(f"{bench} at {corner}: {name} = {figure_text(value)}, against {limit_text(bound)}.")
    return f"**{figure_text(value)} missed**"


def passives_text():
    """What the res and cap corners move in the blocks."""
    text = "".join(path.read_text(errors="replace") for path in sorted((ROOT / "spice").glob("*.spice")))
    resistors = re.search(r"sky130_fd_pr__res_", text) is not None
    capacitors = re.search(r"sky130_fd_pr__cap_mim", text) is not None
    if resistors:
        return "Both the res and the cap corners move devices of the blocks."
    if capacitors:
        return ("No resistor of the kit is used in the blocks, so the res corner changes nothing there and the cap "
                "corner moves only the MIM capacitors. Low capacitance lowers Cf, and with it the feedback factor, "
                "and gives a larger output step for the same charge. High capacitance loads the outputs most.")
    return "The blocks use neither resistors nor capacitors of the kit, so the res and cap corners change nothing."


def write_doc(document, config, benches, corners, bounds, results, run_info):
    ci_corners = read_toml(LIMITS).get("corner", [])
    ci_names = ", ".join(corner["name"] for corner in ci_corners)
    lines = ["# Crossing runs", ""]
    lines += [
        f"CI holds HUTIN at the corners {ci_names}. The corners below cross the ends of the "
        "specification's ranges (1.7 to 1.9 V and 0 to 100 C) in other ways, and each "
        "block's shortest bench is run once at each of them, outside CI. You run them again with "
        "`make crossings`, which rewrites this file. A run that fails to simulate is listed as failed.",
        "",
        "## Corners",
        "",
        "| Corner | Process | Supply | Temperature | Resistors and capacitors | Purpose |",
        "|---|---|---|---|---|---|",
    ]
    for corner in config["corner"]:
        if corner["name"] not in corners:
            continue
        passives = corner.get("res", "typ")
        passives = "typical" if passives == "typ" else passives
        purpose = PURPOSE.get(corner["name"], "")
        twin = same_corner(corner, ci_corners)
        if twin:
            purpose += f", the same as the CI corner {twin}"
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} V | {corner['temp']} C | "
                     f"{passives} | {purpose} |")
    lines += [
        "",
        "The passive crossings are placed at 1.7 V and 100 C, where settling is slowest. gm/ID of the input "
        "pair falls as the temperature rises, so the unity-gain frequency is lowest when hot, and the "
        "switches have the least drive at low supply. " + passives_text(),
        "",
        "## Benches",
        "",
        "| Bench | Block | What it shows |",
        "|---|---|---|",
        "| settle | Integrator and OTA | Settling to 0.5% of a 0.4 V step from the column's packet |",
        "| loop | OTA | Unity-gain frequency and phase margin of the differential loop |",
        "| cmloop | CMFB | Phase margin of the common-mode loop |",
        "| startup | Bias, phases and sequencer | Supply ramp to correct fire bits, with the output common mode "
        "within 50 mV at every strobe |",
        "| comparator | Comparator | The comparator check (benches/comparator_check.spice) without its own "
        "supply and temperature, as a command bench |",
        "",
        "The limits are the specification's rows, except those of the comparator, which has none. It is held "
        "to its function in the frame: no wrong decision, and a decision within the 2.5 ns of the strobe.",
        "",
        "## Results",
        "",
        f"The figures below come from one run of {run_info['command']} on commit {run_info['commit']}, "
        f"on {run_info['date']}. It took {run_info['cpu_min']:.1f} CPU-minutes and {run_info['wall_min']:.1f} "
        f"minutes with {plural(run_info['jobs'], 'run')} at a time. {netlists.describe(config)} The start-up bench's sequencer is simulated from the kit's standard-cell SPICE netlists. A missed limit is marked in bold.",
        "",
    ]
    if run_info["changed"]:
        lines += [
            "These files changed while the runs were going, so the figures may come from different versions "
            "of them, and the run does not count: " + ", ".join(run_info["changed"]) + ".",
            "",
        ]
    header = "| Figure | Limit | " + " | ".join(corners) + " |"
    lines += [header, "|" + "---|" * (len(corners) + 2)]
    problems = []
    for bench in benches:
        for figure, bound in bounds.items():
            if not figure.startswith(bench + "."):
                continue
            cells = [cell_text(results, bench, corner, figure, bound, problems) for corner in corners]
            lines.append(f"| {bound['about']} ({figure}) | {limit_text(bound)} | " + " | ".join(cells) + " |")
    failures = [results[(bench, corner)] for bench in benches for corner in corners
                if results[(bench, corner)]["figures"] is None]
    lines += ["", "## Failures and misses", ""]
    if not failures and not problems:
        lines.append("Every bench ran at every crossing and met every limit.")
    if run_info["changed"]:
        lines.append("- Files that the runs read changed during the run: " + ", ".join(run_info["changed"]) + ".")
    for result in failures:
        lines.append(f"- {result['bench']} at {result['corner']} failed to simulate: {result['reason']} "
                     f"(log in {result['log']}).")
    for problem in problems:
        lines.append(f"- {problem}")
    lines += ["", "## CPU time", "", "| Bench | CPU over all crossings | Longest run |", "|---|---|---|"]
    for bench in benches:
        runs = [results[(bench, corner)] for corner in corners]
        longest = max(runs, key=lambda run: run["cpu_s"])
        lines.append(f"| {bench} | {sum(run['cpu_s'] for run in runs) / 60:.1f} min | "
                     f"{longest['cpu_s']:.0f} s at {longest['corner']} |")
    lines += [
        "",
        "## Not covered",
        "",
        "The neuron, flip, mismatch, noise and psrr benches are not run at the crossings. The output "
        "common-mode row (neuron.vocm_error_mv) is covered there only by the startup bench's condition of "
        "50 mV at every strobe, and the fire bits only by the startup bench's frames.",
        "",
    ]
    (ROOT / document).write_text("\n".join(lines))
    return failures, problems


def chosen(known, requested, kind):
    """The requested names in the configuration's order, all when none is requested, None for an unknown one."""
    if not requested:
        return known
    unknown = set(requested) - set(known)
    if unknown:
        print(f"crossings: unknown {kind} {sorted(unknown)}", file=sys.stderr)
        return None
    return [name for name in known if name in requested]


def run(args):
    config = read_toml(CONFIG)
    corners = [corner["name"] for corner in config["corner"]]
    benches = [bench["name"] for bench in config["bench"]]
    corners = chosen(corners, args.corners, "corners")
    benches = chosen(benches, args.benches, "benches")
    if corners is None or benches is None:
        return 2
    bounds = bounds_for(benches)

    # Check the tools and the configuration before any run
    print(f"crossings: checking tools and {CONFIG}", flush=True)
    missing = [tool for tool in (args.signoff, "ngspice") if shutil.which(tool) is None]
    if missing:
        print(f"crossings: {', '.join(missing)} not found", file=sys.stderr)
        return 1
    check = subprocess.run([args.signoff, "validate", CONFIG], cwd=ROOT, capture_output=True, text=True)
    if check.returncode != 0:
        print(check.stdout + check.stderr, file=sys.stderr)
        print(f"crossings: {CONFIG} is not valid", file=sys.stderr)
        return 1

    # Run every bench at every crossing, the long ones first
    document = DOC if not (args.corners or args.benches) else f"{OUT}/partial.md"
    commit = revision()
    (ROOT / OUT / "logs").mkdir(parents=True, exist_ok=True)
    order = sorted(benches, key=lambda bench: bench != "startup")
    pairs = [(bench, corner) for bench in order for corner in corners]
    print(f"crossings: {plural(len(pairs), 'run')} on {commit}, {args.jobs} at a time", flush=True)
    start = time.monotonic()
    watched = inputs(config)
    before = fingerprints(watched)
    runner = Runner(args.signoff, args.jobs)
    results = {(result["bench"], result["corner"]): result for result in runner.run_all(pairs)}
    run_info = {
        "commit": commit,
        "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d"),
        "cpu_min": sum(result["cpu_s"] for result in results.values()) / 60,
        "wall_min": (time.monotonic() - start) / 60,
        "jobs": args.jobs,
        "command": "`make crossings`" if document == DOC else "`scripts/crossings.py run` on part of the crossings",
        "changed": changed_files(before, fingerprints(watched)),
    }

    # Write the document, or a scratch copy for a partial run, and report what failed
    failures, problems = write_doc(document, config, benches, corners, bounds, results, run_info)
    print(f"crossings: wrote {document}", flush=True)
    for result in failures:
        print(f"crossings: {result['bench']} at {result['corner']} failed: {result['reason']}")
    for problem in problems:
        print(f"crossings: {problem}")
    if run_info["changed"]:
        print(f"crossings: files changed during the run: {', '.join(run_info['changed'])}")
    if failures or problems or run_info["changed"]:
        print(f"crossings: {len(failures)} failed, {len(problems)} missed")
        return 1
    print("crossings: every run met its limits")
    return 0


def comparator_deck(text, header, netlist):
    """The comparator check with the kit, supply and temperature taken from signoff."""
    lines = text.splitlines()
    kept = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        if re.match(r"\s*\.lib\s", line, re.I):
            continue
        if re.match(r"\s*\.include\s+\S*(bias|phases|comparator)\.spice\s*$", line, re.I):
            continue
        if re.match(rf"\s*\.param\s+vdd\s*=\s*{NUMBER}\s*$", line, re.I):
            continue
        if re.match(r"\s*\.temp\s", line, re.I):
            continue
        kept.append(line)
    deck = "\n".join(kept) + "\n"
    own = re.search(r"^\s*(\.param\b.*\bvdd\s*=|\.options?\b.*\btemp\s*=|\.include\s+\.\.)", deck, re.I | re.M)
    if own:
        raise ValueError(f"the comparator check sets its own supply, temperature or cell: {own.group(0).strip()}")
    return deck


def comparator(args):
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        print(f"crossings: {', '.join(missing)} not set; this runs inside signoff", file=sys.stderr)
        return 2
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])

    # Write the deck from the comparator check
    try:
        deck = comparator_deck((ROOT / COMPARATOR_DECK).read_text(), os.environ["SIGNOFF_HEADER"],
                               os.environ["SIGNOFF_NETLIST"])
    except (OSError, ValueError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    (folder / "comparator_check.spice").write_text(deck)
    print(f"crossings: running the comparator check at {os.environ.get('SIGNOFF_CORNER', '?')}",
          file=sys.stderr, flush=True)

    # Run it and check the log
    with open(folder / "comparator_check.log", "w") as log:
        process = subprocess.run(["ngspice", "-b", "comparator_check.spice"], cwd=folder,
                                 stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "comparator_check.log").read_text(errors="replace")
    errors = [line for line in text.splitlines() if re.match(r"\s*error\b", line, re.I) or "failed" in line.lower()]
    if process.returncode != 0 or errors:
        print(f"crossings: ngspice exited with {process.returncode}", file=sys.stderr)
        for line in errors[:10]:
            print(f"crossings: {line.strip()}", file=sys.stderr)
        return 1

    # Print the figures, every one required
    figures = dict(re.findall(rf"^(\w+) = ({NUMBER})\s*$", text, re.M))
    absent = [name for name in COMPARATOR_FIGURES if name not in figures]
    if absent:
        print(f"crossings: the comparator check printed no {', '.join(absent)}", file=sys.stderr)
        return 1
    if float(figures["tran_end_ns"]) < COMPARATOR_STOP_NS - 0.01:
        print(f"crossings: the transient stopped at {figures['tran_end_ns']} ns", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    run_parser = commands.add_parser("run", help="run the benches at the crossings and write the document")
    run_parser.add_argument("--jobs", type=int, default=MOST_JOBS, choices=range(1, MOST_JOBS + 1),
                            help="runs at a time, each one ngspice thread, at most three on the shared machine")
    run_parser.add_argument("--signoff", default="signoff", help="the sign-off command")
    run_parser.add_argument("--corners", nargs="*", help="only these crossings")
    run_parser.add_argument("--benches", nargs="*", help="only these benches")
    commands.add_parser("comparator", help="the comparator check as a command bench, inside signoff")
    args = parser.parse_args()
    os.chdir(ROOT)
    return run(args) if args.command == "run" else comparator(args)


if __name__ == "__main__":
    sys.exit(main())
