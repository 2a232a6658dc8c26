"""Floorplan wiring estimate tests."""

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
LAYOUT = ROOT / "build" / "layout"


def _load():
    spec = importlib.util.spec_from_file_location("floorplan", ROOT / "scripts" / "floorplan.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


floorplan = _load()


def test_half_perimeter_known_answer():
    points = [("a", (0.0, 0.0)), ("b", (30.0, -10.0)), ("c", (12.0, 40.0))]
    assert floorplan.half_perimeter(points) == pytest.approx(30.0 + 50.0)


def test_mirrored_nets_take_the_longer_length():
    nets = {"outp": [("a", (0.0, 0.0)), ("b", (10.0, 0.0))],
            "outn": [("a", (0.0, 0.0)), ("b", (25.0, 5.0))],
            "vbp": [("a", (0.0, 0.0)), ("b", (7.0, 0.0))]}
    for order in (nets, dict(reversed(list(nets.items())))):
        length = floorplan.lengths(order)
        print(f"lengths: {length}")
        assert length["outp"] == length["outn"] == pytest.approx(30.0)
        assert length["vbp"] == pytest.approx(7.0)


def test_written_capacitance_is_0p2_ff_per_um(tmp_path):
    nets = {"vbp": [("bias", (0.0, 0.0)), ("ota", (40.0, 20.0))]}
    path = tmp_path / "wiring.spice"
    floorplan.write(nets, floorplan.lengths(nets), path, "Test wiring")
    line = [line for line in path.read_text().splitlines() if line.startswith("Cw_vbp")][0]
    print(line)
    assert line.startswith("Cw_vbp vbp 0 12.0f")


def test_a_missing_layout_fails(tmp_path):
    with pytest.raises(OSError, match="missing"):
        floorplan.wires(tmp_path)


def test_committed_wiring_matches_the_drawn_cells(tmp_path):
    if not (LAYOUT / "ota.gds").is_file():
        pytest.fail("build/layout has no cells; run make layout first")
    nets = floorplan.wires(LAYOUT)
    length = floorplan.lengths(nets)
    analog = {net: points for net, points in nets.items() if all(cell != "sequencer" for cell, _ in points)}
    sequencer = {net: points for net, points in nets.items() if net not in analog}
    for chosen, committed, title in ((analog, floorplan.WIRING, "Estimated wiring between the neuron's analog cells"),
                                     (sequencer, floorplan.SEQUENCER_WIRING,
                                      "Estimated wiring between the sequencer and the analog cells")):
        written = tmp_path / committed.name
        floorplan.write(chosen, length, written, title)
        assert written.read_text() == committed.read_text(), f"{committed.name} differs from the drawn cells"
        print(f"{committed.name} matches the drawn cells")


def test_a_missing_pin_label_fails(tmp_path):
    import gdstk
    for cell in floorplan.PLACEMENT:
        library = gdstk.read_gds(str(LAYOUT / f"{cell}.gds"))
        if cell == "ota":
            top = library.top_level()[0]
            for label in [label for label in top.labels if label.text == "vcmfb"]:
                top.remove(label)
        library.write_gds(str(tmp_path / f"{cell}.gds"))
    with pytest.raises(ValueError, match="no label for its port vcmfb"):
        floorplan.wires(tmp_path)
