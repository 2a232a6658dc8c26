"""Raw file reader tests."""

import math
import re
import shutil

import numpy as np
import pytest

from hutin import raw
from hutin.raw import RawError

# RC pole
R_POLE = 1e3
C_POLE = 1e-9
F_POLE = 1 / (2 * math.pi * R_POLE * C_POLE)

# Divider
R_INPUT = 1e3
R_SUPPLY = 3e3
V_INPUT = 0.9
V_SUPPLY = 1.8


def _copy(simulate, deck, raw_name, tmp_path):
    source = simulate(deck) / f"{raw_name}.raw"
    target = tmp_path / f"{raw_name}.raw"
    shutil.copy(source, target)
    return target


def _data_start(data, plot_index):
    """Byte offset just after the data keyword of the given plot."""
    starts = [match.end() for match in re.finditer(rb"(Binary|Values):\n", data)]
    return starts[plot_index]


def test_binary_ac_and_transient(rc_pole):
    ac, transient = rc_pole
    print(f"plots: {ac.name!r}, {transient.name!r}")
    assert ac.title == "rc pole of 1 kohm and 1 nf"
    assert ac.name == "AC Analysis" and ac.complex
    assert transient.name == "Transient Analysis" and not transient.complex
    assert ac.scale == "frequency" and transient.scale == "time"
    assert set(ac.vectors) == {"frequency", "v(in)", "v(out)", "v(loop)"}

    # Check the scales
    freq = ac.get("frequency")
    assert freq.dtype == float and ac.points == 501
    assert freq[0] == pytest.approx(1e3, rel=1e-12) and freq[-1] == pytest.approx(1e8, rel=1e-12)
    time = transient.get("time")
    assert time.dtype == float and time[-1] == pytest.approx(21e-6, rel=1e-12)

    # Compare the AC response with the pole
    out = ac.get("V(OUT)")
    assert out.dtype == complex
    expected = 1 / (1 + 1j * freq / F_POLE)
    error = np.max(np.abs(out - expected))
    print(f"largest AC error against the pole: {error:.3g}")
    assert error < 1e-9


def test_ascii_matches_binary(simulate, rc_pole):
    ascii_plots = raw.read(simulate("rc_pole") / "rc_pole_ascii.raw")
    assert [plot.name for plot in ascii_plots] == [plot.name for plot in rc_pole]
    for binary_plot, ascii_plot in zip(rc_pole, ascii_plots):
        assert list(ascii_plot.vectors) == list(binary_plot.vectors)
        for name, vector in binary_plot.vectors.items():
            other = ascii_plot.get(name)
            assert other.dtype == vector.dtype
            scale = max(np.max(np.abs(vector)), 1e-30)
            assert np.max(np.abs(other - vector)) <= 1e-13 * scale, name
        print(f"{ascii_plot.name}: ASCII equals binary over {ascii_plot.points} points")


def test_divider_plots_and_current_sign(divider):
    op, input_sweep, supply_sweep, ac = divider
    print(f"plots: {[plot.name for plot in divider]}")
    assert op.name == "Operating Point" and op.points == 1
    assert input_sweep.points == 201 and supply_sweep.points == 37
    assert ac.complex and not input_sweep.complex

    vout = 0.75 * V_INPUT + 0.25 * V_SUPPLY
    assert op.get("v(out)")[0] == pytest.approx(vout, rel=1e-9)

    # Check that i(V) is the current entering the positive terminal
    current = op.get("i(vsup)")[0]
    print(f"i(vsup) = {current:.6g} A")
    assert current == pytest.approx(-(V_SUPPLY - vout) / R_SUPPLY, rel=1e-9)
    assert op.get("i(vin)")[0] == pytest.approx(-(V_INPUT - vout) / R_INPUT, rel=1e-9)


def test_noise_plots_are_real(rc_noise):
    spectrum, total = rc_noise
    assert not spectrum.complex and spectrum.scale == "frequency"
    assert spectrum.get("onoise_spectrum").dtype == float
    assert total.points == 1
    print(f"onoise_total = {total.get('v(onoise_total)')[0]:.6g} V")


def test_missing_vector_is_named(rc_pole):
    with pytest.raises(RawError, match=r"v\(nowhere\)"):
        rc_pole[0].get("v(nowhere)")
    print("missing vector raises RawError naming it")


def test_missing_file(tmp_path):
    with pytest.raises(RawError, match="cannot read"):
        raw.read(tmp_path / "absent.raw")
    print("missing file raises RawError")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(RawError, match="empty"):
        raw.read(path)
    path.write_bytes(b"\n\n")
    with pytest.raises(RawError, match="empty"):
        raw.read(path)
    print("empty file raises RawError")


@pytest.mark.parametrize("cut", [1, 5, 8, 4001])
def test_binary_cut_in_bytes(simulate, tmp_path, cut):
    path = _copy(simulate, "rc_pole", "rc_pole", tmp_path)
    data = path.read_bytes()
    path.write_bytes(data[:-cut])
    with pytest.raises(RawError, match="truncated"):
        raw.read(path)
    print(f"binary file short by {cut} bytes raises RawError")


def test_binary_cut_in_points(simulate, tmp_path):
    path = _copy(simulate, "rc_pole", "rc_pole", tmp_path)
    data = path.read_bytes()

    # Drop the last transient point and then the whole transient data
    point = 4 * 8
    path.write_bytes(data[:-point])
    with pytest.raises(RawError, match="truncated"):
        raw.read(path)
    path.write_bytes(data[:_data_start(data, 1)])
    with pytest.raises(RawError, match="truncated"):
        raw.read(path)

    # Cut the complex AC plot by one whole point
    ac_start = _data_start(data, 0)
    ac_point = 4 * 16
    path.write_bytes(data[:ac_start + 500 * ac_point])
    with pytest.raises(RawError, match="truncated"):
        raw.read(path)
    print("binary file short by whole points raises RawError")


@pytest.mark.parametrize("cut", [3, 30])
def test_ascii_cut_in_bytes(simulate, tmp_path, cut):
    path = _copy(simulate, "rc_pole", "rc_pole_ascii", tmp_path)
    data = path.read_bytes()
    path.write_bytes(data[:-cut])
    with pytest.raises(RawError, match="truncated"):
        raw.read(path)
    print(f"ASCII file short by {cut} bytes raises RawError")


def test_ascii_cut_in_points(simulate, tmp_path):
    path = _copy(simulate, "rc_pole", "rc_pole_ascii", tmp_path)
    data = path.read_bytes()
    last_point = data.rfind(b"\n 10525\t") + 1
    assert last_point > 0
    path.write_bytes(data[:last_point])
    with pytest.raises(RawError, match="truncated"):
        raw.read(path)
    print("ASCII file short by one point raises RawError")


def test_header_points_beyond_data(simulate, tmp_path):
    path = _copy(simulate, "divider", "divider", tmp_path)
    data = path.read_bytes()
    path.write_bytes(data.replace(b"No. Points: 31", b"No. Points: 32", 1))
    with pytest.raises(RawError, match="truncated"):
        raw.read(path)
    print("header declaring one point more than the data raises RawError")


@pytest.mark.parametrize(
    "old, new",
    [
        (b"Title:", b"Titel:"),
        (b"No. Points: 1\n", b"No. Points: one\n"),
        (b"No. Variables: 5", b"No. Variables: 0"),
        (b"Flags: real", b"Flags: imaginary"),
        (b"Plotname: Operating Point\n", b"Operating Point\n"),
        (b"\t1\tv(out)\tvoltage", b"\t7\tv(out)\tvoltage"),
        (b"Variables:\n", b"Variable list\n"),
        (b"Binary:\n", b"Bin\xffary:\n"),
    ],
)
def test_garbled_header(simulate, tmp_path, old, new):
    path = _copy(simulate, "divider", "divider", tmp_path)
    data = path.read_bytes()
    assert old in data
    path.write_bytes(data.replace(old, new, 1))
    with pytest.raises(RawError):
        raw.read(path)
    print(f"header edit {old!r} -> {new!r} raises RawError")


def test_garbage_after_data(simulate, tmp_path):
    path = _copy(simulate, "divider", "divider", tmp_path)
    path.write_bytes(path.read_bytes() + b"\x01\x02\x03 trailing bytes\n")
    with pytest.raises(RawError):
        raw.read(path)
    print("bytes after the last plot raise RawError")


def test_non_finite_real_data(simulate, tmp_path):
    path = _copy(simulate, "divider", "divider", tmp_path)
    data = bytearray(path.read_bytes())

    # Put a NaN in v(out) of the input sweep
    start = _data_start(bytes(data), 1)
    offset = start + 10 * 6 * 8 + 2 * 8
    data[offset:offset + 8] = np.array([np.nan], dtype="<f8").tobytes()
    path.write_bytes(bytes(data))
    with pytest.raises(RawError, match=r"non-finite values in 'v\(out\)'"):
        raw.read(path)
    print("NaN in a real plot raises RawError naming the vector")


def test_ascii_garbled_value(simulate, tmp_path):
    path = _copy(simulate, "rc_pole", "rc_pole_ascii", tmp_path)
    data = path.read_bytes()
    start = _data_start(data, 0)
    comma = data.index(b",", start)
    path.write_bytes(data[:comma] + b";" + data[comma + 1:])
    with pytest.raises(RawError, match="garbled"):
        raw.read(path)
    print("ASCII value without its comma raises RawError")
