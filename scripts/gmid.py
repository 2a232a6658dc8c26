#!/usr/bin/env python3
"""gm/ID tables of the SKY130 core devices from ngspice sweeps."""

import argparse
import concurrent.futures
import csv
import os
import pathlib
import subprocess
import sys

import numpy

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = f"{PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice"

CORNERS = {
    "tt": ("tt", 1.8, 27),
    "ss_cold": ("ss", 1.7, 0),
    "ss_hot": ("ss", 1.7, 100),
    "ff_hot": ("ff", 1.9, 100),
}

DEVICES = {
    "nfet_01v8": ("n", [0.15, 0.25, 0.5, 1.0, 2.0]),
    "nfet_01v8_lvt": ("n", [0.15, 0.25, 0.5, 1.0, 2.0]),
    "pfet_01v8": ("p", [0.15, 0.25, 0.5, 1.0, 2.0]),
    "pfet_01v8_lvt": ("p", [0.35, 0.5, 1.0, 2.0]),
}

WIDTH = 5.0
VDS = 0.6
PARAMETERS = ["id", "gm", "gds", "cgg", "vth", "vdsat"]
COLUMNS = ["l", "vgs", "id_w", "gm_id", "gm_gds", "ft_hz", "vth", "vdsat", "cgg_w"]


def deck(device, corner):
    polarity, lengths = DEVICES[device]
    section, _, temp = CORNERS[corner]
    sign = -1 if polarity == "p" else 1
    junction = 0.29 * WIDTH
    perimeter = 2 * (WIDTH + 0.29)
    instances = []
    saves = ["v(g)"]
    for index, length in enumerate(lengths):
        instances.append(
            f"XM{index} d g 0 0 sky130_fd_pr__{device} W={WIDTH} L={length} nf=1 "
            f"ad={junction:.4f} as={junction:.4f} pd={perimeter:.4f} ps={perimeter:.4f}")
        name = f"m.xm{index}.msky130_fd_pr__{device}"
        saves += [f"@{name}[{p}]" for p in PARAMETERS]
    instance_text = "\n".join(instances)
    save_text = " ".join(saves)
    return f"""gm/ID sweep {device} {corner}
.lib {MODELS} {section}
.option temp={temp}
Vd d 0 {sign * VDS}
Vg g 0 0
{instance_text}
.control
set num_threads=1
save {save_text}
dc Vg 0 {sign * 1.8} {sign * 0.01}
wrdata table.txt {save_text}
.endc
.end
"""


def sweep(device, corner, workdir):
    folder = pathlib.Path(workdir) / f"{device}_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sweep.spice").write_text(deck(device, corner))
    result = subprocess.run(["ngspice", "-b", "sweep.spice"], cwd=folder,
                            capture_output=True, text=True)
    table = folder / "table.txt"
    if result.returncode != 0 or not table.exists():
        raise RuntimeError(f"ngspice failed for {folder.name}: {result.stderr[-400:]}")
    data = numpy.loadtxt(table)
    lengths = DEVICES[device][1]
    width = 2 * (1 + len(PARAMETERS) * len(lengths))
    if data.ndim != 2 or data.shape[1] != width or data.shape[0] < 150:
        raise RuntimeError(f"unexpected sweep table shape {data.shape} in {folder.name}")

    # Take every second column, because wrdata writes a scale before each vector
    values = data[:, 1::2]
    vgs = numpy.abs(values[:, 0])
    rows = []
    for index, length in enumerate(lengths):
        block = values[:, 1 + index * len(PARAMETERS):1 + (index + 1) * len(PARAMETERS)]
        current, gm, gds, cgg, vth, vdsat = (block[:, k] for k in range(len(PARAMETERS)))
        current = numpy.abs(current)
        for point in numpy.flatnonzero(current > 1e-12):
            rows.append([length, vgs[point], current[point] / WIDTH,
                         gm[point] / current[point], gm[point] / max(gds[point], 1e-15),
                         gm[point] / (2 * numpy.pi * max(abs(cgg[point]), 1e-18)),
                         abs(vth[point]), abs(vdsat[point]), abs(cgg[point]) / WIDTH])
    return rows


def build(outdir, jobs):
    outdir = pathlib.Path(outdir)
    workdir = outdir / "runs"
    jobs_list = [(d, c) for d in DEVICES for c in CORNERS]
    tables = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(sweep, d, c, workdir): (d, c) for d, c in jobs_list}
        for future in concurrent.futures.as_completed(futures):
            device, corner = futures[future]
            tables[(device, corner)] = future.result()
            print(f"swept {device} {corner}", flush=True)

    # Write one table per device and corner
    for (device, corner), rows in sorted(tables.items()):
        rows.sort(key=lambda r: (r[0], r[1]))
        path = outdir / f"{device}_{corner}.csv"
        with open(path, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(COLUMNS)
            writer.writerows([[f"{v:.6g}" for v in row] for row in rows])
        print(f"wrote {path}", flush=True)


def load(outdir, device, corner):
    path = pathlib.Path(outdir) / f"{device}_{corner}.csv"
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing; run make gmid")
    with open(path) as handle:
        reader = csv.DictReader(handle)
        rows = [{k: float(v) for k, v in row.items()} for row in reader]
    if not rows:
        raise ValueError(f"{path} is empty")
    return rows


def lookup(outdir, device, corner, length, gm_id):
    """Interpolate one length's row at a given gm/ID (strong-inversion side)."""
    rows = [r for r in load(outdir, device, corner) if abs(r["l"] - length) < 1e-9]
    if not rows:
        raise ValueError(f"no L={length} in the {device} {corner} table")
    rows = [r for r in rows if r["vgs"] > r["vth"] - 0.2]
    rows.sort(key=lambda r: r["gm_id"])
    gm_ids = numpy.array([r["gm_id"] for r in rows])
    if not gm_ids[0] <= gm_id <= gm_ids[-1]:
        raise ValueError(f"gm/ID {gm_id} outside {gm_ids[0]:.1f} to {gm_ids[-1]:.1f}")
    return {key: float(numpy.interp(gm_id, gm_ids, [r[key] for r in rows]))
            for key in COLUMNS}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    sub = parser.add_subparsers(dest="command", required=True)
    make = sub.add_parser("build")
    make.add_argument("--out", default="build/gmid")
    make.add_argument("--jobs", type=int, default=4)
    query = sub.add_parser("query")
    query.add_argument("device", choices=sorted(DEVICES))
    query.add_argument("corner", choices=sorted(CORNERS))
    query.add_argument("length", type=float)
    query.add_argument("gm_id", type=float)
    query.add_argument("--out", default="build/gmid")
    args = parser.parse_args()

    if args.command == "build":
        build(args.out, args.jobs)
        return 0
    row = lookup(args.out, args.device, args.corner, args.length, args.gm_id)
    for key in COLUMNS:
        print(f"{key} = {row[key]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
