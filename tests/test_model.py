"""Model parameter and agreement tests."""

import math
import pathlib
import shutil
import subprocess

import pytest

from hutin import model, spicelog
from hutin.measure import MeasureError

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# Integrator frames: 1.2 pF, 0.48 pC packets, 1 mV of offset, 2 pF at each input
CF = 1.2e-12
PACKET = 0.48e-12
VOS = 1e-3
CIN = 2e-12
VICM = 0.4


def frames(cf_p=CF, cf_n=CF, gain=1.0):
    """Four integrator frames: none, colp packet, coln packet, none."""
    drop = 0.5 * PACKET / CIN
    return [
        {"vout": 0.0, "vcm": 0.9, "vicm": VICM, "qp": 0.0, "qn": 0.0},
        {"vout": gain * PACKET / cf_p + VOS, "vcm": 0.905, "vicm": VICM - drop, "qp": PACKET, "qn": 0.0},
        {"vout": -gain * PACKET / cf_n + VOS, "vcm": 0.907, "vicm": VICM - drop, "qp": 0.0, "qn": PACKET},
        {"vout": VOS, "vcm": 0.9, "vicm": VICM, "qp": 0.0, "qn": 0.0},
    ]


def test_records_reads_numbered_lines():
    text = "model_neuron 1 vout 0.5 vcm 0.9\nother line\nmodel_neuron 2 vout -0.25 vcm 0.91\n"
    result = model.records(text, "model_neuron", ("vout", "vcm"))
    assert result == [{"vout": 0.5, "vcm": 0.9}, {"vout": -0.25, "vcm": 0.91}]


@pytest.mark.parametrize("text", [
    "",
    "model_neuron 1 vout 0.5\n",
    "model_neuron 1 vout 0.5 vcm\n",
    "model_neuron 1 vout 0.5 vcm abc\n",
    "model_neuron 1 vout 0.5 vcm nan\n",
    "model_neuron 1 vout 0.5 vout 0.9\n",
    "model_neuron 1 vout 0.5 size 0.9\n",
    "model_neuron one vout 0.5 vcm 0.9\n",
    "model_neuron 1 vout 0.5 vcm 0.9\nmodel_neuron 1 vout 0.5 vcm 0.9\n",
    "model_neuron 1 vout 0.5 vcm 0.9\nmodel_neuron 3 vout 0.5 vcm 0.9\n",
])
def test_records_refuses_missing_or_garbled_lines(text):
    with pytest.raises(MeasureError):
        model.records(text, "model_neuron", ("vout", "vcm"))


def test_check_log_refuses_a_failed_simulation():
    spicelog.check_log("Circuit: deck\nmodel_neuron 1 vout 0.5\n")
    with pytest.raises(MeasureError, match="(?i)timestep too small"):
        spicelog.check_log("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")
    with pytest.raises(MeasureError, match="not available"):
        spicelog.check_log("Warning from checkvalid: vector q_s is not available or has zero length.\n")


def test_closed_loop_gain():
    assert model.closed_loop_gain(1000, 0.5) == pytest.approx(1 / 1.002, rel=1e-12)
    with pytest.raises(MeasureError):
        model.closed_loop_gain(-1000, 0.5)


def test_integrator_known_answer():
    result = model.integrator(frames(), 1.0, 0.9)
    assert result.cf == pytest.approx(CF, rel=1e-9)
    assert result.vos == pytest.approx(VOS)
    assert result.vocm_error == pytest.approx(0.006)
    assert result.cin == pytest.approx(CIN, rel=1e-9)


def test_integrator_scales_by_the_closed_loop_gain():
    result = model.integrator(frames(gain=0.99), 0.99, 0.9)
    assert result.cf == pytest.approx(CF, rel=1e-9)


def test_integrator_catches_a_factor_of_two():
    result = model.integrator(frames(cf_p=CF / 2, cf_n=CF / 2), 1.0, 0.9)
    assert result.cf == pytest.approx(CF / 2, rel=1e-9)


@pytest.mark.parametrize("cf_p, cf_n", [(1.0e-12, 1.4e-12), (1.4e-12, 1.0e-12)])
def test_integrator_keeps_each_side(cf_p, cf_n):
    result = model.integrator(frames(cf_p, cf_n), 1.0, 0.9)
    assert (result.cf_p, result.cf_n) == (pytest.approx(cf_p), pytest.approx(cf_n))
    assert result.cf == pytest.approx(1.2e-12)


def test_integrator_refuses_a_swapped_sign():
    swapped = frames()
    swapped[1]["vout"], swapped[2]["vout"] = swapped[2]["vout"], swapped[1]["vout"]
    with pytest.raises(MeasureError, match="colp packet"):
        model.integrator(swapped, 1.0, 0.9)


def test_integrator_refuses_a_missing_frame():
    with pytest.raises(MeasureError, match="four"):
        model.integrator(frames()[:3], 1.0, 0.9)


def test_loop_known_answer():
    a0, tau = model.loop(300.0, 0.6, 150e6)
    assert a0 == pytest.approx(500.0)
    assert tau == pytest.approx(1 / (2 * math.pi * 150e6))


@pytest.mark.parametrize("gain, beta, crossover", [(0.5, 0.6, 150e6), (300, 1.5, 150e6), (300, 0.6, -1)])
def test_loop_refuses_impossible_figures(gain, beta, crossover):
    with pytest.raises(MeasureError):
        model.loop(gain, beta, crossover)


def column_records(order):
    """Eight cells at three line levels: 3.6, 3.5 and 3.2 uA, 4 fC a released node, 0.55 pF of line."""
    table = {0.4: 3.6e-6, 0.3: 3.5e-6, 0.2: 3.2e-6}
    return [{"level": level, "on": 8 * table[level] * 25e-9, "released": 8 * 4e-15, "line": 0.55e-12}
            for level in order]


@pytest.mark.parametrize("order", [(0.4, 0.3, 0.2), (0.2, 0.3, 0.4)])
def test_column_known_answer_in_either_order(order):
    result = model.column(column_records(order), 8, 25e-9)
    assert result.levels == (0.4, 0.3, 0.2)
    assert result.currents == pytest.approx((3.6e-6, 3.5e-6, 3.2e-6), rel=1e-9)
    assert result.node == pytest.approx(4e-15)
    assert result.line == pytest.approx(0.55e-12)


def test_column_catches_a_factor_of_two():
    result = model.column(column_records((0.4, 0.3, 0.2)), 4, 25e-9)
    assert result.currents[0] == pytest.approx(7.2e-6, rel=1e-9)


@pytest.mark.parametrize("field, value", [("on", -1e-13), ("line", -1e-13), ("released", 1e-12)])
def test_column_refuses_a_wrong_sign_or_size(field, value):
    records = column_records((0.4, 0.3, 0.2))
    records[1][field] = value
    with pytest.raises(MeasureError):
        model.column(records, 8, 25e-9)


def test_column_needs_two_levels():
    with pytest.raises(MeasureError):
        model.column(column_records((0.4,)), 8, 25e-9)


def flip_table(offset, coefficient, threshold=0.5, gap=0.005):
    keys = [(0.0, 0.0)] + [(sign * threshold, shift * gap) for sign in (1, -1) for shift in (1, -1)]
    return {(vth, g): offset + coefficient * vth * g for vth, g in keys}


@pytest.mark.parametrize("coefficient", [-2.6, 2.6])
def test_comparator_known_answer_and_sign(coefficient):
    result = model.comparator(flip_table(1e-3, coefficient), 0.5, 0.005)
    assert result.offset == pytest.approx(1e-3)
    assert result.cm == pytest.approx(coefficient, rel=1e-9)


def test_comparator_refuses_a_missing_search():
    table = flip_table(0.0, 1.0)
    del table[(-0.5, 0.005)]
    with pytest.raises(MeasureError):
        model.comparator(table, 0.5, 0.005)


@pytest.mark.parametrize("transistor, predicted, index", [
    ([0.10, 0.20, -0.30], [0.10, 0.206, -0.303], 1),
    ([-0.30, 0.20, 0.10], [-0.303, 0.206, 0.10], 1),
    ([0.10, -0.30, 0.20], [0.101, -0.306, 0.203], 1),
])
def test_agreement_picks_the_worst_in_any_order(transistor, predicted, index):
    worst, found = model.agreement(transistor, predicted)
    assert worst == pytest.approx(1.0)
    assert found == index


def test_agreement_refuses_unequal_or_empty_records():
    with pytest.raises(MeasureError):
        model.agreement([0.1, 0.2], [0.1])
    with pytest.raises(MeasureError):
        model.agreement([], [])


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")
def test_model_integrates_a_known_charge(tmp_path):
    shutil.copy(CASES / "model_parameters.svh", tmp_path / "parameters.svh")
    frames_file = tmp_path / "frames.txt"
    frames_file.write_text("0 0 0 0 0\n8 0 0 0 0.5\n0 4 8 0 -0.1\n")
    sources = [ROOT / "benches" / "model_frames.sv", ROOT / "model" / "hutin.sv", ROOT / "rtl" / "sequencer.sv"]
    subprocess.run(["iverilog", "-g2012", "-I", str(tmp_path), "-o", str(tmp_path / "model.vvp"),
                    *map(str, sources)], check=True)
    completed = subprocess.run(["vvp", "-n", str(tmp_path / "model.vvp"), f"+frames={frames_file}"],
                               capture_output=True, text=True, check=True)
    result = model.records(completed.stdout, "model_frame", ("vout", "outp", "outn", "vth", "charge", "time"))

    # 8 cells of 3.6 uA for 25 ns on 1.2 pF, G = 1/(1 + 1/1000), then 4 cells on coln
    gain = 1 / (1 + 1 / 1000)
    assert [frame["vout"] for frame in result] == pytest.approx([0.0, 0.6 * gain, -0.3 * gain], abs=1e-4)
    assert result[1]["outp"] - 0.9 == pytest.approx(0.3 * gain, abs=1e-4)
    assert [frame["charge"] for frame in result] == pytest.approx([0.0, 720e-15, -360e-15], abs=1e-17)
    fires = [line.split()[3] for line in completed.stdout.splitlines() if line.startswith("model_fire")]
    assert fires == ["0", "1", "0"]
