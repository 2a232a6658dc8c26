"""Tests of the sentence that names the extracted cells."""

from hutin import netlists


def test_every_cell_drawn():
    config = {"cell": [{"name": "ota", "layout": "a.gds"}, {"name": "bias", "layout": "b.gds"}]}
    text = netlists.describe(config)
    assert text.startswith("The cells ota, bias are simulated as extracted")
    assert "schematic" not in text


def test_some_cells_from_schematics():
    config = {"cell": [{"name": "ota", "layout": "a.gds"}, {"name": "bias"}, {"name": "phases"}]}
    text = netlists.describe(config)
    assert "The cells ota are simulated as extracted" in text
    assert text.endswith("and bias, phases from their schematics.")


def test_no_cell_drawn():
    assert netlists.describe({"cell": [{"name": "bias"}]}) == "Every cell is simulated from its schematic."
    assert netlists.describe({}) == "Every cell is simulated from its schematic."
