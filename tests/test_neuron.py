"""Neuron bench frame judging tests."""

import pytest

from hutin import neuron
from hutin.measure import MeasureError


def frame(number, vout, vth, fired, vcm=0.905, place=0.0, icm=0.0):
    return {"number": number, "vout": vout, "vth": vth, "vcm": vcm, "icm": icm, "fired": fired, "place": place}


def test_right_frames_pass():
    result = neuron.judge([frame(1, 0.5, 0.45, 1), frame(2, -0.2, -0.1, 0), frame(3, 0.0, -0.03, 1)])
    assert (result.wrong, result.misplaced) == (0, 0)
    assert result.cm_error == pytest.approx(0.005)


@pytest.mark.parametrize("fired", [0, 1])
def test_a_wrong_bit_of_either_sign_counts(fired):
    frames = [frame(1, 0.5, 0.45, 1), frame(2, 0.2, 0.2 + (0.01 if fired else -0.01), fired)]
    assert neuron.judge(frames).wrong == 1


def test_two_wrong_bits_count_two():
    frames = [frame(1, 0.5, 0.45, 0), frame(2, -0.5, -0.45, 1), frame(3, 0.1, 0.0, 1)]
    assert neuron.judge(frames).wrong == 2


def test_placed_frame_within_its_tolerance():
    result = neuron.judge([frame(13, 0.5598, 0.5348, 1, place=0.025)])
    assert result.misplaced == 0
    assert result.placed_error == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("miss", [0.0015, -0.0015])
def test_misplaced_frame_of_either_sign_counts(miss):
    result = neuron.judge([frame(13, 0.56 + miss, 0.535, 1, place=0.025), frame(14, -0.56, -0.535, 0, place=-0.025)])
    assert result.misplaced == 1
    assert result.placed_error == pytest.approx(miss)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_worst_common_mode_in_any_order(order):
    frames = [frame(1, 0.1, 0.0, 1, vcm=0.904), frame(2, 0.1, 0.0, 1, vcm=0.888), frame(3, 0.1, 0.0, 1, vcm=0.909)]
    result = neuron.judge([frames[index] for index in order])
    assert result.cm_error == pytest.approx(0.012)
    assert result.cm_frame == 2


@pytest.mark.parametrize("bad", [[], [frame(1, 0.1, 0.0, 0.5)]])
def test_refuses_no_frame_or_an_undecided_bit(bad):
    with pytest.raises(MeasureError):
        neuron.judge(bad)


def test_common_mode_slope_known_answer():
    frames = [frame(k, 0.0, 0.0, 0, vcm=0.9031 + 0.7e3 * current, icm=current)
              for k, current in enumerate([0.0, 3.6e-6, 14.4e-6, 28.8e-6])]
    slope, intercept = neuron.common_mode_slope(frames)
    print(f"slope {slope * 1e-3:.4f} mV/uA, intercept {intercept:.5f} V")
    assert slope == pytest.approx(0.7e3, rel=1e-9)
    assert intercept == pytest.approx(0.9031, abs=1e-12)


def test_common_mode_slope_sign_and_order():
    frames = [frame(1, 0.0, 0.0, 0, vcm=0.905, icm=20e-6), frame(2, 0.0, 0.0, 0, vcm=0.901, icm=0.0)]
    for ordered in (frames, frames[::-1]):
        slope, _ = neuron.common_mode_slope(ordered)
        assert slope == pytest.approx(200.0, rel=1e-9)
    falling = [frame(1, 0.0, 0.0, 0, vcm=0.895, icm=20e-6), frame(2, 0.0, 0.0, 0, vcm=0.901, icm=0.0)]
    assert neuron.common_mode_slope(falling)[0] == pytest.approx(-300.0, rel=1e-9)


@pytest.mark.parametrize("frames, message", [
    ([frame(1, 0.0, 0.0, 0, icm=1e-6)], "at least two"),
    ([frame(1, 0.0, 0.0, 0, icm=1e-6), frame(2, 0.0, 0.0, 0, icm=1e-6)], "same common-mode current"),
    ([frame(1, 0.0, 0.0, 0, icm=float("nan")), frame(2, 0.0, 0.0, 0, icm=1e-6)], "not finite"),
])
def test_common_mode_slope_rejects(frames, message):
    with pytest.raises(MeasureError, match=message):
        neuron.common_mode_slope(frames)


NETLIST = """* extracted cells
.subckt ota vdd vss inp inn outp outn
C1 outp outn 9f
.ends
.subckt integrator colp coln outp outn vcmi vocm rsti rstib rsto rstob vdd vss
X0 colp outp sky130_fd_pr__cap_mim_m3_1 l=12.18 w=12.18
Cw1 coln outn 5.34876e-14
Cw2 coln outp 3.8815e-16
Cw8 outn colp 3.8815e-16
Cw9 outp colp 53.4876f
Cw10 colp vss 8.14e-15
.ends
"""


def test_plate_coupling_known_answer():
    added = neuron.plate_coupling(NETLIST)
    print(f"added to Cf: {added * 1e15:.4f} fF")
    assert added == pytest.approx(53.4876e-15 - 0.38815e-15, rel=1e-9)


def test_plate_coupling_of_a_schematic_is_zero():
    schematic = ".subckt integrator colp coln outp outn\nX1 colp outp sky130_fd_pr__cap_mim_m3_1 W=12.18 L=12.18\n.ends\n"
    assert neuron.plate_coupling(schematic) == 0.0


@pytest.mark.parametrize("text, message", [
    (NETLIST.replace(".subckt integrator", ".subckt other"), "no subcircuit integrator"),
    (NETLIST.replace("5.34876e-14", "5.3x"), "not a capacitance"),
])
def test_plate_coupling_rejects(text, message):
    with pytest.raises(MeasureError, match=message):
        neuron.plate_coupling(text)
