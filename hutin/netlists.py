"""Extracted cells in words."""


def describe(config):
    """One sentence naming the cells simulated from their layout and those from their schematics."""
    cells = config.get("cell", [])
    drawn = [cell["name"] for cell in cells if "layout" in cell]
    schematic = [cell["name"] for cell in cells if "layout" not in cell]
    if not drawn:
        return "Every cell is simulated from its schematic."
    text = f"The cells {', '.join(drawn)} are simulated as extracted from their layout (capacitance only)"
    if schematic:
        return text + f", and {', '.join(schematic)} from their schematics."
    return text + ", with the floorplan's estimated wiring between them."
