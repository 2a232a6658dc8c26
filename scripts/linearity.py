#!/usr/bin/env python3
"""Full-scale linearity and flip points on the model."""

import argparse
import pathlib
import re
import shutil
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from hutin import linearity, model, netlists  # noqa: E402
from hutin.measure import MeasureError  # noqa: E402

SOURCES = (ROOT / "benches" / "model_frames.sv", ROOT / "model" / "hutin.sv", ROOT / "rtl" / "sequencer.sv")
FULL_SCALE = 0.6
WINDOW = 25e-9

# Output sweep past full scale, and flip sweeps 20 mV either side of each threshold, all in 1 mV steps
SWEEP_TOP = 0.62
STEP = 1e-3
THRESHOLDS = [round(-0.55 + 0.05 * index, 2) for index in range(23)]
FLIP_SPAN = 0.02


def report(text):
    print(f"linearity: {text}", flush=True)


def read_parameters(path):
    """The model bench's parameters.svh as a dict of floats."""
    if not path.is_file():
        raise MeasureError(f"{path} is missing; run the model bench first")
    values = {}
    for line in path.read_text().splitlines():
        found = re.fullmatch(r"localparam real (\w+) = (\S+);", line.strip())
        if not found:
            raise MeasureError(f"garbled line in {path}: {line}")
        values[found.group(1)] = float(found.group(2))
    for name in ("CF", "A0", "BETA", "CELL_HIGH"):
        if name not in values:
            raise MeasureError(f"{path} has no {name}")
    return values


def cells_per_volt(parameters):
    """Cells of output per volt, from the cell current at the top line level."""
    gain = model.closed_loop_gain(parameters["A0"], parameters["BETA"])
    return parameters["CF"] / (gain * parameters["CELL_HIGH"] * WINDOW)


def run_model(folder, name, frames):
    """Run the model over frames of (differential cells, threshold) and return each frame's record."""
    lines = []
    previous = (0.0, 0.0)
    for cells, threshold in frames:
        now = (max(cells, 0.0), max(-cells, 0.0))
        released = tuple(max(before - after, 0.0) for before, after in zip(previous, now))
        lines.append(f"{now[0]:.6f} {now[1]:.6f} {released[0]:.6f} {released[1]:.6f} {threshold:.6f}\n")
        previous = now
    table = folder / f"{name}.txt"
    table.write_text("".join(lines))
    report(f"running {len(frames)} frames ({name})")
    completed = subprocess.run(["vvp", "-n", str(folder / "model.vvp"), f"+frames={table}"],
                               cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(completed.stdout + completed.stderr)
    if completed.returncode != 0 or "$finish called" not in completed.stdout:
        raise MeasureError(f"the model run {name} did not finish, see {folder / name}.log")
    records = model.records(completed.stdout, "model_frame", ("vout", "outp", "outn", "vth", "charge", "time"))
    fires = model.records(completed.stdout, "model_fire", ("fire", "cmp"))
    if len(records) != len(frames) or len(fires) != len(frames):
        raise MeasureError(f"{name}: {len(records)} strobes and {len(fires)} fire bits for {len(frames)} frames")
    for record, fire, (cells, _) in zip(records, fires, frames):
        record["fire"] = fire["fire"]
        record["cells"] = cells
    return records


def plot(path, sweep, code, flips):
    """Output against charge, its departure from the line against cells, and the flip error against threshold."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    charge = [record["charge"] * 1e12 for record in sweep]
    figure, axes = plt.subplots(1, 3, figsize=(11, 3.2))
    axes[0].plot(charge, [record["vout"] for record in sweep])
    axes[0].set_xlabel("Qp - Qn (pC)")
    axes[0].set_ylabel("vout at the strobe (V)")
    axes[1].plot([record["cells"] for record in sweep], code.residuals * 1e3)
    axes[1].set_xlabel("cells on colp less cells on coln")
    axes[1].set_ylabel("departure from the line (mV)")
    axes[2].plot([threshold for threshold, _ in flips], [error * 1e3 for _, error in flips], "o-")
    axes[2].set_xlabel("threshold (V)")
    axes[2].set_ylabel("flip less threshold (mV)")
    for axis in axes:
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def commit():
    """Short hash of HEAD, marked when the tree has changes."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        raise MeasureError("git cannot name the commit")
    dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True).stdout
    return head.stdout.strip() + (" with uncommitted changes" if dirty.strip() else "")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", default="signoff", help="the signoff command")
    parser.add_argument("--folder", default=str(ROOT / "build" / "linearity"), help="work folder")
    parser.add_argument("--doc", default=str(ROOT / "doc"), help="folder for linearity.md and linearity.png")
    arguments = parser.parse_args()
    folder = pathlib.Path(arguments.folder).resolve()
    doc = pathlib.Path(arguments.doc)

    try:
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise MeasureError(f"{tool} is not on the PATH")
        made_by = commit()
        with open(ROOT / "signoff" / "hutin.toml", "rb") as handle:
            config = tomllib.load(handle)

        # Take the model's parameters from the block simulations of the model bench at tt
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        report("running the model bench at tt for the block simulations")
        bench = subprocess.run([arguments.signoff, "sim", "signoff/hutin.toml", "model", "--corner", "tt",
                                "--out", str(folder / "bench")], cwd=ROOT, capture_output=True, text=True)
        (folder / "bench.log").write_text(bench.stdout + bench.stderr)
        run_folder = folder / "bench" / "spec" / "model" / "tt"
        if bench.returncode != 0 or not (run_folder / "parameters.svh").is_file():
            raise MeasureError(f"the model bench failed, see {folder / 'bench.log'}")
        agreement = re.search(r"agreement_pct = (\S+)", (run_folder / "command.log").read_text())
        if not agreement:
            raise MeasureError("the model bench printed no agreement_pct")
        parameters = read_parameters(run_folder / "parameters.svh")
        shutil.copy(run_folder / "parameters.svh", folder / "parameters.svh")

        # Compile the model with those parameters
        compiled = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(folder / "model.vvp"),
                                   *map(str, SOURCES)], capture_output=True, text=True)
        if compiled.returncode != 0:
            raise MeasureError(f"iverilog failed: {compiled.stderr.strip()}")

        # Sweep the output over full scale in 1 mV steps, one sign a side
        scale = cells_per_volt(parameters)
        count = round(2 * SWEEP_TOP / STEP)
        frames = [((-SWEEP_TOP + STEP * index) * scale, 0.0) for index in range(count + 1)]
        sweep = run_model(folder, "sweep", frames)
        inside = [record for record in sweep if abs(record["vout"]) <= FULL_SCALE]
        line = linearity.fit([record["charge"] for record in inside], [record["vout"] for record in inside])
        report(f"gain {line.gain * 1e-12:.5f} V/pC, largest departure {line.worst * 1e3:+.3f} mV at "
               f"{line.worst_charge * 1e12:+.4f} pC")
        code = linearity.fit([record["cells"] for record in inside], [record["vout"] for record in inside])
        report(f"against cells: {code.gain * 1e3:.3f} mV a cell, largest departure {code.worst * 1e3:+.3f} mV "
               f"at {code.worst_charge:+.3f} cells")

        # Sweep each threshold's neighbourhood and find the flip
        flips = []
        for threshold in THRESHOLDS:
            steps = round(FLIP_SPAN / STEP)
            frames = [((threshold + STEP * index) * scale, threshold) for index in range(-steps, steps + 1)]
            records = run_model(folder, f"flip_{round(threshold * 100):+d}", frames)
            point = linearity.flip([record["vout"] for record in records], [int(record["fire"]) for record in records])
            flips.append((threshold, point - threshold))
            report(f"threshold {threshold:+.2f} V: flips at {point:+.4f} V, {(point - threshold) * 1e3:+.2f} mV")
    except (MeasureError, OSError) as error:
        print(f"linearity: error: {error}", file=sys.stderr)
        return 1

    # Record the results with their source
    doc.mkdir(parents=True, exist_ok=True)
    plot(doc / "linearity.png", inside, code, flips)
    worst_flip = max(flips, key=lambda item: abs(item[1]))
    rows = "\n".join(f"| {threshold:+.2f} | {error * 1e3:+.2f} |" for threshold, error in flips)
    (doc / "linearity.md").write_text(f"""# Linearity on the model

Generated by scripts/linearity.py (`make linearity`) from commit {made_by}. The model's parameters come from the block simulations of the model bench at tt, in the same run that gave agreement_pct = {float(agreement.group(1)):.3f} against the transistor neuron. {netlists.describe(config)} The model (model/hutin.sv with rtl/sequencer.sv, in Icarus) then swept the output from -{SWEEP_TOP:.2f} to +{SWEEP_TOP:.2f} V in 1 mV steps, positive charge on colp and negative on coln, and swept each threshold from 20 mV below to 20 mV above in 1 mV steps.

## Output against charge

Over full scale ({len(inside)} frames within 0.6 V of zero), the output against the delivered charge Qp - Qn has a least-squares gain of {line.gain * 1e-12:.5f} V/pC and an offset of {line.offset * 1e3:+.3f} mV, and departs from that line by at most {line.worst * 1e3:+.3f} mV ({abs(line.worst) / FULL_SCALE * 100:.3f}% of full scale) at {line.worst_charge * 1e12:+.4f} pC. The model's integrator is linear in charge by its equation, so this departure is only the lag at the strobe.

Against the number of column cells on, the gain is {code.gain * 1e3:.3f} mV a cell and the largest departure from the line is {code.worst * 1e3:+.3f} mV ({abs(code.worst) / FULL_SCALE * 100:.3f}% of full scale) at {code.worst_charge:+.3f} cells. That departure comes from the column bench's cells, whose current falls as the lines drop with the common-mode charge.

## Flip against threshold

The model fires when vout - vth exceeds the comparator's offset plus its common-mode term, so the flip moves with the threshold by the measured coefficient times the output common-mode error. The largest flip error is {worst_flip[1] * 1e3:+.2f} mV at {worst_flip[0]:+.2f} V. Note that the comparator's coefficient comes from the comparator alone with its four pins driven alike, while the transistor flip bench measures the whole neuron.

| Threshold (V) | Flip less threshold (mV) |
|---|---|
{rows}

![Linearity on the model](linearity.png)
""")
    report(f"wrote {doc / 'linearity.md'} and {doc / 'linearity.png'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
