"""Neuron bench frame judging tests."""

import pytest

from hutin import neuron
from hutin.measure import MeasureError


def frame(number, vout, vth, fired, vcm=0.905, place=0.0):
    return {"number": number, "vout": vout, "vth": vth, "vcm": vcm, "fired": fired, "place": place}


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
