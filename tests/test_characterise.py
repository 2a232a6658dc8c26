"""Characterisation table: summary parsing, statistics, worst corners and refusals."""

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("characterise", ROOT / "scripts" / "characterise.py")
characterise = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(characterise)

Spread = characterise.Spread
CharacteriseError = characterise.CharacteriseError

NOMINAL_LINE = "gain ss_cold: op_vcmfb_v=0.80781, offset_mv=-1.7e-10, open_loop_gain_db=56.407"
MISMATCH_LINE = ("gain ss_cold mismatch: offset_mv=-3.1035..2.2839(sigma 2.03), "
                 "open_loop_gain_db=55.729..56.593(sigma 0.327)")


def _figure(statistic, sense="max", kind="mismatch", bench="gain", name="offset_mv"):
    return characterise.Figure(bench, name, "label", "mV", kind, statistic, sense)


def test_nominal_and_mismatch_lines_are_read():
    text = f"reading\n{NOMINAL_LINE}\n{MISMATCH_LINE}\nNot a sign-off.\n"
    nominal = characterise.parse_summary(text, "gain", "ss_cold", "nominal")
    mismatch = characterise.parse_summary(text, "gain", "ss_cold", "mismatch")
    print("nominal:", nominal)
    print("mismatch:", mismatch)
    assert nominal["open_loop_gain_db"] == Spread(56.407, 56.407, None)
    assert mismatch["offset_mv"] == Spread(-3.1035, 2.2839, 2.03)
    assert set(mismatch) == {"offset_mv", "open_loop_gain_db"}


def test_other_corner_or_kind_is_not_taken():
    with pytest.raises(CharacteriseError, match="no 'gain tt:' line"):
        characterise.parse_summary(NOMINAL_LINE, "gain", "tt", "nominal")
    with pytest.raises(CharacteriseError, match="no 'gain ss_cold mismatch:' line"):
        characterise.parse_summary(NOMINAL_LINE, "gain", "ss_cold", "mismatch")
    print("a line of another corner or kind is not taken")


def test_garbled_or_repeated_line_fails():
    with pytest.raises(CharacteriseError, match="unparsed figure 'open_loop_gain_db=abc'"):
        characterise.parse_summary("gain tt: offset_mv=1, open_loop_gain_db=abc", "gain", "tt", "nominal")
    with pytest.raises(CharacteriseError, match="2 'gain tt:' lines"):
        characterise.parse_summary("gain tt: offset_mv=1\ngain tt: offset_mv=2", "gain", "tt", "nominal")
    print("a garbled figure and a repeated line raise")


@pytest.mark.parametrize(
    "statistic, spread, expected",
    [
        ("max", Spread(1.0, 3.0, 0.5), 3.0),
        ("min", Spread(1.0, 3.0, 0.5), 1.0),
        ("abs", Spread(-3.0, 2.0, 0.5), -3.0),
        ("abs", Spread(-2.0, 3.0, 0.5), 3.0),
        ("sigma", Spread(-2.0, 3.0, 0.5), 0.5),
        ("value", Spread(4.0, 4.0, None), 4.0),
    ],
)
def test_statistic_of_a_spread(statistic, spread, expected):
    value = characterise.statistic(spread, _figure(statistic))
    print(f"{statistic} of {spread} = {value}")
    assert value == expected


def test_statistic_refuses_what_it_cannot_take():
    with pytest.raises(CharacteriseError, match="range"):
        characterise.statistic(Spread(1.0, 2.0, None), _figure("value", kind="nominal"))
    with pytest.raises(CharacteriseError, match="sigma"):
        characterise.statistic(Spread(1.0, 2.0, None), _figure("sigma"))
    print("a range for one value and a missing sigma raise")


@pytest.mark.parametrize("value", [0.0, float("nan"), float("inf")])
def test_zero_or_non_finite_figure_is_refused(value):
    with pytest.raises(CharacteriseError, match="not a measured figure"):
        characterise.judged(value, _figure("max"), "tt")


# Values inside every row's limit
INSIDE = {"ugf_mhz": 200.0, "pm_deg": 90.0, "psrr_db": 80.0, "output_noise_mvrms": 0.8, "settle_ns": 10.0}


def _values(figure_values):
    """Table values with each figure equal at every corner except the given ones."""
    values = {}
    for index, figure in enumerate(characterise.FIGURES):
        for corner in characterise.CORNERS:
            values[(index, corner)] = figure_values.get((index, corner), INSIDE.get(figure.name, 10.0 + index))
    return values


def _index(bench, name, kind="nominal"):
    for index, figure in enumerate(characterise.FIGURES):
        if (figure.bench, figure.name, figure.kind) == (bench, name, kind):
            return index
    raise AssertionError(f"no figure {bench}.{name}")


ROWS = [
    {"name": "ota_ugf_mhz", "figure": "loop.ugf_mhz", "min": 120, "unit": "MHz"},
    {"name": "settling_ns", "figure": "settle.settle_ns", "max": 20, "unit": "ns"},
    {"name": "psrr_db", "figure": "psrr.psrr_db", "min": 50, "unit": "dB", "samples": 30, "stretch": True},
]


@pytest.mark.parametrize("order", [(130.0, 300.0), (300.0, 130.0)])
def test_worst_corner_is_picked_in_both_orders(order):
    ugf = _index("loop", "ugf_mhz")
    values = _values({(ugf, "ss_cold"): order[0], (ugf, "ff_hot"): order[1], (ugf, "tt"): 200.0,
                      (ugf, "ss_hot"): 200.0})
    lines, misses = characterise.table(values, ROWS)
    row = next(line for line in lines if "loop.ugf_mhz" in line)
    print(row)
    corner = "ss_cold" if order[0] < order[1] else "ff_hot"
    assert row.endswith(f"| 130 at {corner} |")
    assert "at least 120 MHz" in row
    assert not misses


@pytest.mark.parametrize("order", [(-3.0, 2.0), (2.0, -3.0)])
def test_worst_magnitude_keeps_its_sign_in_both_orders(order):
    offset = _index("gain", "offset_mv", "mismatch") + 1
    assert characterise.FIGURES[offset].sense == "abs"
    values = _values({(offset, "tt"): order[0], (offset, "ss_cold"): 1.0, (offset, "ss_hot"): order[1],
                      (offset, "ff_hot"): -1.5})
    lines, _ = characterise.table(values, ROWS)
    row = next(line for line in lines if "largest of 30" in line and "offset" in line)
    print(row)
    corner = "tt" if order[0] == -3.0 else "ss_hot"
    assert row.endswith(f"| -3 at {corner} |")


def test_a_miss_is_marked_and_returned():
    settle = _index("settle", "settle_ns")
    psrr = _index("psrr", "psrr_db", "mismatch")
    values = _values({(settle, "ss_hot"): 21.5, (psrr, "tt"): 45.0})
    lines, misses = characterise.table(values, ROWS)
    text = "\n".join(lines)
    print(text)
    assert "**21.5 missed**" in text
    assert "**45 missed**" in text
    assert "at least 50 dB (stretch)" in text
    assert len(misses) == 2


def test_a_figure_without_a_row_has_no_limit():
    lines, _ = characterise.table(_values({}), ROWS)
    row = next(line for line in lines if "cmgain.cmrr_db" in line)
    print(row)
    assert "| none |" in row


def _runs(tmp_path, texts):
    """Runs whose logs hold the given summary text, under tmp_path."""
    runs = {}
    for key in characterise.planned_runs():
        bench, corner, kind = key
        log = tmp_path / f"{characterise.run_name(*key)}.log"
        log.write_text(texts.get(key, ""))
        runs[key] = {"returncode": 0, "cpu_s": 1.0, "wall_s": 1.0, "log": str(log)}
    return runs


def _full_texts(skip=None):
    """Summary lines with every figure of the table, less the one named by skip."""
    texts = {}
    for key in characterise.planned_runs():
        bench, corner, kind = key
        names = [figure.name for figure in characterise.FIGURES if (figure.bench, figure.kind) == (bench, kind)]
        parts = []
        for name in dict.fromkeys(names):
            if (bench, name, kind) == skip:
                continue
            value = INSIDE.get(name, 2.5)
            parts.append(f"{name}={value}..{value + 1}(sigma 0.3)" if kind == "mismatch" else f"{name}={value}")
        prefix = f"{bench} {corner}" + (" mismatch" if kind == "mismatch" else "")
        texts[key] = f"{prefix}: " + ", ".join(parts) + "\n"
    return texts


def test_collect_takes_every_figure(tmp_path):
    values = characterise.collect(_runs(tmp_path, _full_texts()), counter=lambda bench, corner: 30)
    assert len(values) == len(characterise.FIGURES) * len(characterise.CORNERS)
    print(f"{len(values)} figures collected")


def test_missing_figure_is_refused(tmp_path):
    runs = _runs(tmp_path, _full_texts(skip=("cmgain", "cmrr_db", "mismatch")))
    with pytest.raises(CharacteriseError, match="printed no cmrr_db"):
        characterise.collect(runs, counter=lambda bench, corner: 30)
    print("a figure missing from a summary line raises")


def test_failed_run_or_short_sample_set_is_refused(tmp_path):
    runs = _runs(tmp_path, _full_texts())
    with pytest.raises(CharacteriseError, match="ran 29 mismatch samples"):
        characterise.collect(runs, counter=lambda bench, corner: 29)
    runs[("noise", "ss_hot", "nominal")]["returncode"] = 1
    with pytest.raises(CharacteriseError, match="exited with 1"):
        characterise.collect(runs, counter=lambda bench, corner: 30)
    print("a failed run and a short sample set raise")


def test_nothing_is_written_on_a_missing_figure(tmp_path):
    runs = _runs(tmp_path, _full_texts(skip=("loop", "pm_deg", "nominal")))
    page = tmp_path / "characterisation.md"
    info = {"commit": "abc1234", "wall_min": 1.0, "jobs": 3}
    with pytest.raises(CharacteriseError):
        characterise.write(runs, info, path=page, counter=lambda bench, corner: 30)
    assert not page.exists()
    print("no page is written when a figure is missing")


def test_page_names_its_generator_commit_and_extraction(tmp_path):
    runs = _runs(tmp_path, _full_texts())
    page = tmp_path / "characterisation.md"
    info = {"commit": "abc1234 plus uncommitted changes", "wall_min": 1.0, "jobs": 3}
    misses = characterise.write(runs, info, path=page, counter=lambda bench, corner: 30)
    text = page.read_text()
    assert "generated by scripts/characterise.py" in text
    assert "commit abc1234 plus uncommitted changes" in text
    assert "extracted from their layout" in text
    assert not misses
    print(f"page of {len(text.splitlines())} lines written")
