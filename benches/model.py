#!/usr/bin/env python3
"""Model parameters from block simulations, and the model against the transistors."""

import argparse
import concurrent.futures
import importlib.util
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from hutin import model, raw, spicelog  # noqa: E402
from hutin.measure import MeasureError  # noqa: E402

BENCHES = ROOT / "benches"
SEQUENCER_NETLIST = ROOT / "build" / "sequencer" / "sequencer.spice"
WIRING = ROOT / "spice" / "wiring.spice"
CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SOURCES = (ROOT / "benches" / "model_frames.sv", ROOT / "model" / "hutin.sv", ROOT / "rtl" / "sequencer.sv")

VOCM = 0.9

# Eight charges across full scale as cells on colp and coln, single-sided ones on both sides,
# after one empty frame that leaves every cell node as a running frame does
FRAMES = [(0, 0), (8, 0), (0, 8), (5, 0), (0, 3), (4, 4), (6, 2), (1, 7), (1, 0)]
COMPARED = slice(1, None)
FRAME0_NS = 20.0
FRAME_NS = 40.0
CHANGE_NS = 2.0
EDGE_NS = 0.2

# Column: eight cells on for the sequencer's 25 ns of integ
COLUMN_CELLS = 8
WINDOW = 25e-9

# Comparator searches: thresholds, input common-mode gap and bisection to 40 uV
THRESHOLD = 0.5
GAP = 0.005
SEARCH_WINDOW = 0.04
SEARCH_STEPS = 11

SEARCH = """\
* Search {index}: vth {vth:+.3f} V, input common mode {gap:+.3f} V from the threshold's
alter vthp dc = {vthp:.6f}
alter vthn dc = {vthn:.6f}
set lo = {lo:.6f}
set hi = {hi:.6f}
set presets = 1
set dv = $lo
{trial}
set low_up = $up
set dv = $hi
{trial}
set high_up = $up
repeat {steps}
  let mid = ($lo + $hi) / 2
  set dv = "$&mid"
{trial}
  if $up
    set hi = $dv
  else
    set lo = $dv
  end
end
let flip = ($lo + $hi) / 2 - {vth:.6f}
echo "model_comparator {index} vth {vth:.6f} gap {gap:.6f} flip $&flip low $low_up high $high_up preset $presets"
"""

TRIAL = """\
  let vp = {common:.6f} + $dv / 2
  let vn = {common:.6f} - $dv / 2
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  tran 20p 80n 0 100p
  meas tran q_preset find v(q) at=39.8n
  meas tran q_trial find v(q) at=79.8n
  let preset_high = q_preset gt {half:.6f}
  let decided = q_trial gt {half:.6f}
  set up = "$&decided"
  if preset_high
    set presets = 0
  end
  destroy all"""


def report(text):
    print(f"model: {text}", flush=True)


def environment():
    """Files and tools the bench needs, all of which must exist."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "PDK_ROOT")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(", ".join(missing) + " not set; run the bench with signoff")
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    cells = pathlib.Path(os.environ["PDK_ROOT"]) / CELLS
    for path in (header, netlist, cells, SEQUENCER_NETLIST, *SOURCES):
        if not path.is_file():
            raise MeasureError(f"{path} is missing")
    for tool in ("ngspice", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasureError(f"{tool} is not on the PATH")
    return header, netlist, cells, float(os.environ["SIGNOFF_VDD"])


def write_deck(folder, name, template, includes, replacements=None):
    """Deck from a bench template: its title line, the includes, then its body."""
    text = template.read_text()
    for key, value in (replacements or {}).items():
        if key not in text:
            raise MeasureError(f"{template.name} has no {key}")
        text = text.replace(key, value)
    title, body = text.split("\n", 1)
    lines = [title] + [f".include {path}" for path in includes]
    path = folder / f"{name}.spice"
    path.write_text("\n".join(lines) + "\n" + body)
    return path


def simulate(folder, name):
    """Run one deck on one thread, and return its log."""
    log = folder / f"{name}.log"
    report(f"simulating {name}")
    with log.open("w") as output:
        completed = subprocess.run(["ngspice", "-b", f"{name}.spice"], cwd=folder,
                                   stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if completed.returncode != 0:
        raise MeasureError(f"ngspice exited with {completed.returncode} on {name}, see {log}")
    spicelog.check_log(text)
    return text


def word_lines():
    """Word-line sources of the frames, each cell's gate at vcell while its frame needs it."""
    lines = []
    for side, index in (("p", 0), ("n", 1)):
        for cell in range(1, 9):
            points = ["0n", "0"]
            level = 0
            for number, frame in enumerate(FRAMES):
                wanted = 1 if frame[index] >= cell else 0
                change = FRAME0_NS + FRAME_NS * number + CHANGE_NS
                points += [f"{change:g}n", str(level), f"{change + EDGE_NS:g}n", str(wanted)]
                level = wanted

            # Hold the last level, since pwl() in a B source extrapolates its last segment
            points += ["1e6n", str(level)]
            name = f"w{side}{cell}"
            lines.append(f"B{name} {name}_src 0 V = v(vcell) * pwl(time, {', '.join(points)})")
            lines.append(f"R{name} {name}_src {name} 1k")
    return "\n".join(lines)


def released_cells():
    """Cells of each side that were on in the frame before and are off now."""
    previous = (0, 0)
    counts = []
    for frame in FRAMES:
        counts.append(tuple(max(before - now, 0) for before, now in zip(previous, frame)))
        previous = frame
    return counts


def neuron(folder, header, netlist, cells):
    """Outputs of the transistor neuron at the strobe of each frame."""
    includes = [header, netlist, cells, SEQUENCER_NETLIST, ROOT / "spice" / "hutin.spice",
                ROOT / "benches" / "column.spice"]
    stop = FRAME0_NS + FRAME_NS * len(FRAMES)
    write_deck(folder, "neuron", BENCHES / "model_neuron.spice", includes,
               {"@PATTERN@": word_lines(), "@STOP@": f"{stop:g}n", "@FRAMES@": str(len(FRAMES))})
    return model.records(simulate(folder, "neuron"), "model_neuron", ("vout", "vcm", "qp", "qn"))


def loop_figures(folder, header, netlist):
    """Loop gain at 10 kHz, feedback factor and crossover from the loop bench's own deck."""
    body = []
    for line in (BENCHES / "loop.spice").read_text().splitlines():
        if re.match(r"\s*\.(lib|include)\s+\S*spice/", line) or re.match(r"\s*\.lib\s", line):
            continue
        body.append(line.replace("$ROOT", str(ROOT)))
    template = folder / "loop_template.spice"
    template.write_text("\n".join(body) + "\n")
    write_deck(folder, "loop", template, [header, netlist, WIRING])
    simulate(folder, "loop")

    # Read both runs with the loop bench's own post script
    specification = importlib.util.spec_from_file_location("loop_post", BENCHES / "loop_post.py")
    loop_post = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(loop_post)
    try:
        plots = raw.read(folder / "loop.raw")
        figures = loop_post.differential(plots)
        _, loop, _ = loop_post.differential_loop(plots)
    except (raw.RawError, loop_post.PostError) as error:
        raise MeasureError(f"loop: {error}") from None
    figures["loop_gain_low"] = abs(loop[0])
    return figures


def blocks(folder, header, netlist, vdd):
    """Every block simulation that sets a model parameter."""
    parameters = {}

    # Loop: A0, beta and tau
    figures = loop_figures(folder, header, netlist)
    a0, tau = model.loop(figures["loop_gain_low"], figures["beta"], figures["f_c_mhz"] * 1e6)
    gain = model.closed_loop_gain(a0, figures["beta"])
    parameters.update(a0=a0, beta=figures["beta"], tau=tau, gain=gain)
    report(f"loop: A0 {a0:.4g}, beta {figures['beta']:.4f}, tau {tau * 1e9:.4f} ns, G {gain:.6f}")

    # Integrator: Cf, VOS and the common-mode error
    write_deck(folder, "integrator", BENCHES / "model_integrator.spice", [header, netlist,
               ROOT / "benches" / "column.spice", WIRING])
    frames = model.records(simulate(folder, "integrator"), "model_integrator",
                           ("vout", "vcm", "vicm", "qp", "qn"))
    integrator = model.integrator(frames, gain, VOCM)
    parameters["integrator"] = integrator
    report(f"integrator: Cf {integrator.cf * 1e12:.5f} pF (colp {integrator.cf_p * 1e12:.5f}, coln "
           f"{integrator.cf_n * 1e12:.5f}), VOS {integrator.vos * 1e3:+.3f} mV, "
           f"common mode {integrator.vocm_error * 1e3:+.3f} mV")

    # Column: the cell current against the line level, a released cell's node charge, the line's capacitance
    write_deck(folder, "column", BENCHES / "model_column.spice", [header, netlist,
               ROOT / "benches" / "column.spice", WIRING])
    levels = model.records(simulate(folder, "column"), "model_column", ("level", "on", "released", "line"))
    column = model.column(levels, COLUMN_CELLS, WINDOW)
    parameters["column"] = column
    report("column: " + ", ".join(f"{current * 1e6:.4f} uA at {level:.2f} V" for level, current in
                                  zip(column.levels, column.currents))
           + f" a cell, {column.node * 1e15:.3f} fC a released cell, line {column.line * 1e15:.1f} fF")

    # Comparator: offset and common-mode coefficient
    half = vdd / 2
    cases = [(0.0, 0.0)] + [(sign * THRESHOLD, shift * GAP) for sign in (1, -1) for shift in (1, -1)]
    searches = []
    for index, (vth, gap) in enumerate(cases, 1):
        trial = TRIAL.format(common=VOCM + gap, half=half)
        searches.append(SEARCH.format(index=index, vth=vth, gap=gap, vthp=VOCM + vth / 2, vthn=VOCM - vth / 2,
                                      lo=vth - SEARCH_WINDOW, hi=vth + SEARCH_WINDOW, steps=SEARCH_STEPS,
                                      trial=trial))
    write_deck(folder, "comparator", BENCHES / "model_comparator.spice", [header, netlist],
               {"@SEARCHES@": "\n".join(searches)})
    results = model.records(simulate(folder, "comparator"), "model_comparator",
                            ("vth", "gap", "flip", "low", "high", "preset"))
    flips = {}
    for (vth, gap), result in zip(cases, results):
        if result["low"] != 0 or result["high"] != 1 or result["preset"] != 1:
            raise MeasureError(f"the comparator search at vth {vth:+.2f} V, gap {gap:+.3f} V has no flip "
                               f"inside {SEARCH_WINDOW * 1e3:.0f} mV or lost its preset")
        flips[(vth, gap)] = result["flip"]
    parameters["comparator"] = model.comparator(flips, THRESHOLD, GAP)
    report(f"comparator: offset {parameters['comparator'].offset * 1e3:+.3f} mV, "
           f"common-mode coefficient {parameters['comparator'].cm:+.4f} /V")
    return parameters


def model_outputs(folder, parameters):
    """Outputs of the model at each frame's strobe, run in Icarus with the sequencer's RTL."""
    integrator = parameters["integrator"]
    comparator = parameters["comparator"]
    column = parameters["column"]
    if len(column.levels) != 3:
        raise MeasureError(f"the column model takes three line levels, not {len(column.levels)}")
    values = {
        "CF": integrator.cf, "VOS": integrator.vos, "VOCM_ERROR": integrator.vocm_error,
        "A0": parameters["a0"], "BETA": parameters["beta"], "TAU": parameters["tau"],
        "CMP_OFFSET": comparator.offset, "CMP_CM": comparator.cm,
        "LINE_CAPACITANCE": integrator.cin + column.line, "NODE_CHARGE": column.node,
        "LEVEL_HIGH": column.levels[0], "LEVEL_MIDDLE": column.levels[1], "LEVEL_LOW": column.levels[2],
        "CELL_HIGH": column.currents[0], "CELL_MIDDLE": column.currents[1], "CELL_LOW": column.currents[2],
    }
    (folder / "parameters.svh").write_text(
        "".join(f"localparam real {name} = {value:.9e};\n" for name, value in values.items()))
    (folder / "frames.txt").write_text("".join(
        f"{p} {n} {released_p} {released_n} 0.0\n"
        for (p, n), (released_p, released_n) in zip(FRAMES, released_cells())))

    # Compile and run
    report("running the model in Icarus")
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(folder / "model.vvp"),
                               *[str(path) for path in SOURCES]], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise MeasureError(f"iverilog failed: {compiled.stderr.strip()}")
    completed = subprocess.run(["vvp", "-n", str(folder / "model.vvp"), f"+frames={folder / 'frames.txt'}"],
                               cwd=folder, capture_output=True, text=True)
    (folder / "model.log").write_text(completed.stdout + completed.stderr)
    if completed.returncode != 0 or "$finish called" not in completed.stdout:
        raise MeasureError(f"the model run did not finish, see {folder / 'model.log'}")
    return model.records(completed.stdout, "model_frame", ("vout", "outp", "outn", "vth", "charge", "time"))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args()
    try:
        header, netlist, cells, vdd = environment()
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        report(f"{len(FRAMES)} frames on the transistors beside the block simulations, two workers")

        # Simulate the neuron beside the blocks
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            transistor_run = pool.submit(neuron, folder, header, netlist, cells)
            block_run = pool.submit(blocks, folder, header, netlist, vdd)
            parameters = block_run.result()
            transistor = transistor_run.result()
        if len(transistor) != len(FRAMES):
            raise MeasureError(f"the neuron gave {len(transistor)} frames, not {len(FRAMES)}")
        predicted = model_outputs(folder, parameters)
        if len(predicted) != len(FRAMES):
            raise MeasureError(f"the model gave {len(predicted)} frames, not {len(FRAMES)}")
        worst, index = model.agreement([frame["vout"] for frame in transistor[COMPARED]],
                                       [frame["vout"] for frame in predicted[COMPARED]])
    except MeasureError as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1

    # Print each frame, the parameters and the agreement
    for number, ((cells_p, cells_n), frame, prediction) in enumerate(zip(FRAMES, transistor, predicted)):
        gap = (prediction["vout"] - frame["vout"]) * 1e3
        role = "compared" if number in range(len(FRAMES))[COMPARED] else "not compared"
        report(f"frame {number} ({cells_p} cells on colp, {cells_n} on coln, {role}): transistors "
               f"{frame['vout']:+.5f} V, model {prediction['vout']:+.5f} V, model less transistors {gap:+.3f} mV")
        if role == "compared":
            print(f"frame{number}_gap_mv = {gap:.4f}")
    integrator = parameters["integrator"]
    print(f"cf_pf = {integrator.cf * 1e12:.5f}")
    print(f"cf_colp_pf = {integrator.cf_p * 1e12:.5f}")
    print(f"cf_coln_pf = {integrator.cf_n * 1e12:.5f}")
    print(f"vos_mv = {integrator.vos * 1e3:.4f}")
    print(f"vocm_error_mv = {integrator.vocm_error * 1e3:.4f}")
    print(f"a0 = {parameters['a0']:.5g}")
    print(f"beta = {parameters['beta']:.5f}")
    print(f"tau_ns = {parameters['tau'] * 1e9:.5f}")
    column = parameters["column"]
    for level, current in zip(column.levels, column.currents):
        print(f"cell_{round(level * 1e3)}mv_ua = {current * 1e6:.5f}")
    print(f"released_node_fc = {column.node * 1e15:.4f}")
    print(f"line_ff = {column.line * 1e15:.3f}")
    print(f"input_ff = {integrator.cin * 1e15:.3f}")
    print(f"comparator_offset_mv = {parameters['comparator'].offset * 1e3:.4f}")
    print(f"comparator_cm_per_v = {parameters['comparator'].cm:.5f}")
    report(f"largest gap at frame {index + COMPARED.start}, against the transistor neuron with the netlist that signoff "
           f"gave ({pathlib.Path(os.environ['SIGNOFF_NETLIST']).name}), extracted where drawn")
    print(f"agreement_pct = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
