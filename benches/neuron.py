#!/usr/bin/env python3
"""Neuron on twenty-two frames of known charge, in two runs side by side."""

import concurrent.futures
import os
import pathlib
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from hutin import model, neuron, spicelog  # noqa: E402
from hutin.measure import MeasureError  # noqa: E402

BENCHES = ROOT / "benches"
SEQUENCER = ROOT / "build" / "sequencer" / "sequencer.spice"
CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
FIELDS = ("number", "vout", "vth", "vcm", "icm", "fired", "place")

# The fixed frames, and the placed frames after the last fixed frame again
RUNS = {
    "fixed": ("neuron_fixed.spice", "neuron_fixed_pattern.spice", 12, ("cf", "idd", "wordline", "residue")),
    "placed": ("neuron_placed.spice", "neuron_placed_pattern.spice", 11, ("cf",)),
}


def report(text):
    print(f"neuron: {text}", flush=True)


def includes():
    """Files each deck includes, all of which must exist."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(", ".join(missing) + " not set; run the bench with signoff")
    paths = [pathlib.Path(os.environ["SIGNOFF_HEADER"]), pathlib.Path(os.environ["SIGNOFF_NETLIST"]),
             pathlib.Path(os.environ["PDK_ROOT"]) / CELLS, SEQUENCER, ROOT / "spice" / "hutin.spice",
             BENCHES / "column.spice", BENCHES / "neuron_circuit.spice"]
    for path in paths:
        if not path.is_file():
            raise MeasureError(f"{path} is missing")
    if shutil.which("ngspice") is None:
        raise MeasureError("ngspice is not on the PATH")
    return paths


def run(name, folder, paths, cf_wiring):
    """Write and simulate one run's deck, and return its frames and its summary."""
    deck, pattern, count, summary = RUNS[name]
    title, body = (BENCHES / deck).read_text().replace("@CF_WIRING@", f"{cf_wiring:.6e}").split("\n", 1)
    lines = [title] + [f".include {path}" for path in [*paths, BENCHES / pattern]]
    (folder / f"{name}.spice").write_text("\n".join(lines) + "\n" + body)
    report(f"simulating the {name} frames")
    log = folder / f"{name}.log"
    with log.open("w") as output:
        completed = subprocess.run(["ngspice", "-b", f"{name}.spice"], cwd=folder, stdout=output,
                                   stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if completed.returncode != 0:
        raise MeasureError(f"ngspice exited with {completed.returncode} on the {name} frames, see {log}")
    spicelog.check_log(text)
    frames = model.records(text, "neuron_frame", FIELDS)
    if len(frames) != count:
        raise MeasureError(f"the {name} run gave {len(frames)} frames, not {count}")
    values = model.records(text, f"neuron_{name}", summary)
    return frames, values[0]


def main():
    try:
        paths = includes()
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        cf_wiring = neuron.plate_coupling(paths[1].read_text())
        report(f"wiring across Cf in the integrator's netlist: {cf_wiring * 1e15:.3f} fF")

        # Simulate both runs side by side
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            futures = {name: pool.submit(run, name, folder, paths, cf_wiring) for name in RUNS}
            results = {name: future.result() for name, future in futures.items()}
        frames = results["fixed"][0] + results["placed"][0]
        judged = neuron.judge(frames)
        slope, intercept = neuron.common_mode_slope(frames)
    except MeasureError as error:
        print(f"neuron: error: {error}", file=sys.stderr)
        return 1

    # Print every frame, then the figures
    for frame in frames:
        distance = (frame["vout"] - frame["vth"]) * 1e3
        report(f"frame {frame['number']:.0f}: charge output {frame['vout']:+.5f} V, threshold {frame['vth']:+.5f} V, "
               f"distance {distance:+.3f} mV, fire {frame['fired']:.0f}, strobe common mode {frame['vcm']:.5f} V "
               f"at {frame['icm'] * 1e6:.2f} uA of column common-mode current")
    summary = results["fixed"][1]
    if judged.misplaced:
        report(f"{judged.misplaced} placed frames lie more than 1 mV from their place beside the threshold")
    report(f"output common mode furthest from vocm at frame {judged.cm_frame}")
    print(f"cf_pf = {summary['cf'] * 1e12:.5f}")
    print(f"cf_placed_pf = {results['placed'][1]['cf'] * 1e12:.5f}")
    print(f"placed_error_mv = {abs(judged.placed_error) * 1e3:.4f}")
    print(f"wordline_delay_ns = {summary['wordline'] * 1e9:.4f}")
    print(f"reset_residue_mv = {summary['residue'] * 1e3:.4f}")
    print(f"idd_ma = {summary['idd'] * 1e3:.5f}")
    print(f"vocm_at_no_current_mv = {(intercept - neuron.VOCM) * 1e3:.4f}")
    print(f"vocm_per_column_current_mv_per_ua = {slope * 1e-3:.5f}")
    print(f"vocm_error_mv = {judged.cm_error * 1e3:.4f}")
    print(f"wrong_fires = {judged.wrong + judged.misplaced}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
