#!/usr/bin/env python3
"""Comparator flip-point search"""

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIBRARY = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"
CORNERS = {
    "tt": ("tt", 1.8, 27),
    "ss_cold": ("ss", 1.7, 0),
    "ss_hot": ("ss", 1.7, 100),
    "ff_hot": ("ff", 1.9, 100),
}
VOCM = 0.9

DECK_HEAD = """\
* comparator flip search at {corner}
.lib {library} {section}
.include {netlist}
.param vdd={vdd}
.temp {temp}
.options reltol=1e-4 abstol=1e-13 vntol=1e-7

* supply and clock, one preset decision then the trial
vdd vdd 0 {{vdd}}
vclk clks 0 PULSE(0 {{vdd}} 2.45n 100p 100p 2.4n 40n)
rclk clks clk 200

* inputs through 1 kohm, the preset source pushes the first decision to {preset_name}
vinp inpa 0 dc {vocm}
vprep inps inpa PWL(0 {preset} 30n {preset} 30.1n 0)
vinn inna 0 dc {vocm}
vpren inns inna PWL(0 {preset_n} 30n {preset_n} 30.1n 0)
vthp thps 0 dc {vocm}
vthn thns 0 dc {vocm}
rinp inps inp 1k
rinn inns inn 1k
rthp thps thp 1k
rthn thns thn 1k

xdut vdd 0 inp inn thp thn clk q qb comparator
cq q 0 5f
cqb qb 0 5f

.control
set num_threads=1
set half = {half}
"""

TRIAL = """\
  let vp = {vocm} + $dv/2
  let vn = {vocm} - $dv/2
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  tran 20p 46n 0 20p
  meas tran qfirst find v(q) at=40n
  meas tran qtrial find v(q) at=46n
  let preset_ok = ({preset_check})
  let decided = (qtrial gt $half)
  set ok = "$&preset_ok"
  set up = "$&decided"
  destroy all
"""

POINT = """\
* point {tag}
echo "point {tag} vth={vth} cm_shift={shift}"
let tp = {vocm} + {shift} + {vth}/2
let tn = {vocm} + {shift} - {vth}/2
alter vthp dc = $&tp
alter vthn dc = $&tn
set lo = {lo}
set hi = {hi}
set dv = $lo
{trial}
set lo_ok = $ok
set lo_up = $up
set dv = $hi
{trial}
set hi_ok = $ok
set hi_up = $up
echo "bracket {tag} lo_ok=$lo_ok lo_up=$lo_up hi_ok=$hi_ok hi_up=$hi_up"
repeat {steps}
  let mid = ($lo + $hi)/2
  set dv = "$&mid"
{trial}
  if $up
    set hi = $dv
  else
    set lo = $dv
  end
  if $ok eq 0
    echo "preset_fail {tag}"
  end
end
let flip = ($lo + $hi)/2
echo "flip {tag} $&flip"
"""


def parse_args():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--section", help="model section, default the corner's (tt_mm for mismatch)")
    parser.add_argument("--vth", default="-0.57,-0.3,0,0.3,0.57", help="thresholds in V, comma separated")
    parser.add_argument("--cm-shift", default="0", help="threshold common-mode shifts in V, comma separated")
    parser.add_argument("--seeds", default="", help="mismatch seeds, for example 1-10")
    parser.add_argument("--preset", choices=["low", "high"], default="low", help="decision before the trial")
    parser.add_argument("--steps", type=int, default=14, help="bisection steps a point")
    parser.add_argument("--window", type=float, default=0.02, help="half width of the search in V")
    parser.add_argument("--netlist", default=os.path.join(ROOT, "spice", "comparator.spice"))
    parser.add_argument("--workdir", help="folder for the generated deck and log")
    return parser.parse_args()


def seed_list(text):
    seeds = []
    for part in filter(None, text.split(",")):
        if "-" in part:
            first, last = part.split("-")
            seeds += list(range(int(first), int(last) + 1))
        else:
            seeds.append(int(part))
    return seeds


def tag_of(vth, shift, seed):
    text = f"vth{vth * 1000:+.0f}_cm{shift * 1000:+.0f}"
    return text + (f"_seed{seed}" if seed is not None else "")


def build_deck(args, points, seeds):
    section, vdd, temp = CORNERS[args.corner]
    if args.section:
        section = args.section
    elif seeds:
        section = section + "_mm"
    preset = -0.025 if args.preset == "low" else 0.025
    preset_check = f"qfirst lt {vdd / 2}" if args.preset == "low" else f"qfirst gt {vdd / 2}"
    trial = TRIAL.format(vocm=VOCM, preset_check=preset_check)
    text = DECK_HEAD.format(corner=args.corner, library=LIBRARY, section=section,
                            netlist=os.path.abspath(args.netlist), vdd=vdd, temp=temp,
                            vocm=VOCM, preset=preset, preset_n=-preset, preset_name=args.preset, half=vdd / 2)
    for seed in seeds or [None]:
        if seed is not None:
            text += f"echo \"sample {seed}\"\nsetseed {seed}\nreset\n"
        for vth, shift in points:
            text += POINT.format(tag=tag_of(vth, shift, seed), vth=vth, shift=shift, vocm=VOCM,
                                 lo=vth - args.window, hi=vth + args.window,
                                 steps=args.steps, trial=trial)
    return text + ".endc\n.end\n"


def main():
    args = parse_args()
    seeds = seed_list(args.seeds)
    vths = [float(x) for x in args.vth.split(",")]
    shifts = [float(x) for x in args.cm_shift.split(",")]
    points = [(v, s) for v in vths for s in shifts]
    workdir = os.path.abspath(args.workdir or tempfile.mkdtemp(prefix="comparator_flip_"))
    os.makedirs(workdir, exist_ok=True)

    # Write and run the deck
    name = f"flip_{args.corner}" + ("_mm" if seeds else "")
    deck = os.path.join(workdir, name + ".spice")
    with open(deck, "w") as handle:
        handle.write(build_deck(args, points, seeds))
    print(f"running {deck}: {len(points)} points, {max(len(seeds), 1)} samples, {args.steps} steps each",
          flush=True)
    log_path = os.path.join(workdir, name + ".log")
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck], stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, cwd=workdir)
        lines = []
        for line in process.stdout:
            log.write(line)
            lines.append(line)
            if line.startswith(("point ", "sample ", "flip ")):
                print("  " + line.strip(), flush=True)
        process.wait()
    if process.returncode != 0:
        print(f"ngspice failed with code {process.returncode}, see {log_path}")
        return 1

    # Check brackets and presets
    failures = 0
    for line in lines:
        found = re.match(r"bracket (\S+) lo_ok=(\S+) lo_up=(\S+) hi_ok=(\S+) hi_up=(\S+)", line)
        if found:
            tag, lo_ok, lo_up, hi_ok, hi_up = found.groups()
            if not (float(lo_ok) == 1 and float(hi_ok) == 1 and float(lo_up) == 0 and float(hi_up) == 1):
                print(f"bracket failed at {tag}: {line.strip()}")
                failures += 1
        if line.startswith("preset_fail"):
            print(line.strip())
            failures += 1
        if re.search(r"\berror\b|too small|failed!", line, re.IGNORECASE):
            print("ngspice: " + line.strip())
            failures += 1

    # Report flip points
    flips = {}
    for line in lines:
        found = re.match(r"flip (\S+) (\S+)", line)
        if found:
            flips[found.group(1)] = float(found.group(2))
    expected = [tag_of(v, s, seed) for seed in (seeds or [None]) for v, s in points]
    missing = [tag for tag in expected if tag not in flips]
    for tag in missing:
        print(f"no flip point for {tag}")
    failures += len(missing)
    results = {}
    for seed in seeds or [None]:
        for vth, shift in points:
            tag = tag_of(vth, shift, seed)
            if tag in flips:
                error_mv = (flips[tag] - vth) * 1000
                results[(vth, shift, seed)] = error_mv
                print(f"flip_error_mv[{args.corner},{tag}] = {error_mv:.4f}")
    for vth in vths:
        if 0 in shifts and len(shifts) > 1 and not seeds:
            base = results.get((vth, 0.0, None))
            for shift in shifts:
                if shift != 0 and base is not None and (vth, shift, None) in results:
                    moved = results[(vth, shift, None)] - base
                    print(f"cm_shift_flip_mv[{args.corner},vth{vth * 1000:+.0f},cm{shift * 1000:+.0f}] = {moved:.4f}")
    if seeds:
        for vth in vths:
            for shift in shifts:
                errors = [results[(vth, shift, s)] for s in seeds if (vth, shift, s) in results]
                if len(errors) == len(seeds) and len(errors) > 1:
                    mean = sum(errors) / len(errors)
                    sigma = math.sqrt(sum((e - mean) ** 2 for e in errors) / (len(errors) - 1))
                    print(f"flip_mean_mv[{args.corner},{tag_of(vth, shift, None)}] = {mean:.4f}")
                    print(f"flip_sigma_mv[{args.corner},{tag_of(vth, shift, None)}] = {sigma:.4f}")
    print(f"failures = {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
