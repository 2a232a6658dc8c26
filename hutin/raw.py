"""ngspice raw files."""

import dataclasses
import pathlib

import numpy as np


class RawError(Exception):
    """A raw file that cannot be read whole and exactly."""


@dataclasses.dataclass
class Plot:
    """One plot of a raw file.

    In a complex plot the scale (frequency) is returned as a real array
    when its imaginary part is zero, as ngspice always writes it. Every
    other vector of a complex plot stays complex.
    """

    title: str
    name: str
    scale: str
    vectors: dict
    date: str = ""
    complex: bool = False

    def get(self, name):
        """Return the vector called name (case-insensitive)."""
        key = name.lower()
        if key not in self.vectors:
            known = ", ".join(self.vectors)
            raise RawError(f"plot '{self.name}' has no vector '{name}' (it has {known})")
        return self.vectors[key]

    @property
    def points(self):
        return len(self.vectors[self.scale])


# Header keys that ngspice writes
_TEXT_KEYS = ("title", "date", "plotname", "flags", "no. variables", "no. points")
_IGNORED_KEYS = ("command", "option", "dimensions")


def read(path):
    """Read every plot of an ngspice raw file, binary or ASCII."""
    path = pathlib.Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawError(f"{path}: cannot read ({error.strerror})") from None
    if not data.strip():
        raise RawError(f"{path}: empty file")

    plots = []
    position = 0
    for _ in range(len(data)):
        plot, position = _read_plot(data, position, path)
        plots.append(plot)
        if not data[position:].strip():
            break
    return plots


def _next_line(data, position, path):
    end = data.find(b"\n", position)
    if end < 0:
        raise RawError(f"{path}: header ends without a data section")
    try:
        line = data[position:end].decode("ascii")
    except UnicodeDecodeError:
        raise RawError(f"{path}: garbled header near byte {position}") from None
    return line.rstrip("\r"), end + 1


def _read_plot(data, position, path):
    header = {}
    names = []

    # Read header lines up to the data section
    for _ in range(len(data)):
        line, position = _next_line(data, position, path)
        if not line.strip():
            raise RawError(f"{path}: blank line inside a header")
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon:
            raise RawError(f"{path}: garbled header line '{line}'")
        if key in _TEXT_KEYS:
            if key in header:
                raise RawError(f"{path}: header repeats '{key}'")
            header[key] = value.strip()
        elif key in _IGNORED_KEYS:
            pass
        elif key == "variables":
            count = _header_count(header, "no. variables", path)
            for index in range(count):
                line, position = _next_line(data, position, path)
                names.append(_variable_name(line, index, path))
        elif key in ("binary", "values"):
            break
        else:
            raise RawError(f"{path}: unknown header line '{line}'")
    else:
        raise RawError(f"{path}: header ends without a data section")

    # Check the header is whole
    for required in _TEXT_KEYS:
        if required != "date" and required not in header:
            raise RawError(f"{path}: header has no '{required}' line")
    if not names:
        raise RawError(f"{path}: header has no variables")
    if len(set(names)) != len(names):
        raise RawError(f"{path}: plot '{header['plotname']}' repeats a vector name")
    variables = len(names)
    points = _header_count(header, "no. points", path)
    flags = header["flags"].lower().split()
    if not flags or flags[0] not in ("real", "complex") or not set(flags[1:]) <= {"padded"}:
        raise RawError(f"{path}: unsupported flags '{header['flags']}'")
    is_complex = flags[0] == "complex"

    # Read the data section
    if key == "binary":
        table, position = _binary_table(data, position, points, variables, is_complex, path)
    else:
        table, position = _ascii_table(data, position, points, variables, is_complex, path)

    plot_name = header["plotname"]
    if not is_complex and not np.all(np.isfinite(table)):
        column = int(np.nonzero(~np.all(np.isfinite(table), axis=0))[0][0])
        raise RawError(f"{path}: plot '{plot_name}' has non-finite values in '{names[column]}'")

    vectors = {}
    for column, name in enumerate(names):
        vector = np.array(table[:, column])
        if is_complex and column == 0 and not np.any(vector.imag):
            vector = vector.real.copy()
        vectors[name] = vector
    plot = Plot(
        title=header["title"],
        name=plot_name,
        scale=names[0],
        vectors=vectors,
        date=header.get("date", ""),
        complex=is_complex,
    )
    return plot, position


def _header_count(header, key, path):
    if key not in header:
        raise RawError(f"{path}: header has no '{key}' line before the variables")
    text = header[key]
    if not text.isdigit() or int(text) == 0:
        raise RawError(f"{path}: bad '{key}' value '{text}'")
    return int(text)


def _variable_name(line, index, path):
    fields = line.split()
    if len(fields) < 3 or fields[0] != str(index):
        raise RawError(f"{path}: garbled variable line '{line.strip()}'")
    return fields[1].lower()


def _binary_table(data, position, points, variables, is_complex, path):
    width = 2 if is_complex else 1
    count = points * variables * width
    available = (len(data) - position) // 8
    if available < count:
        raise RawError(
            f"{path}: truncated binary data ({len(data) - position} bytes, "
            f"{count * 8} needed for {points} points of {variables} variables)"
        )
    values = np.frombuffer(data, dtype="<f8", count=count, offset=position)
    if is_complex:
        values = values[0::2] + 1j * values[1::2]
    return values.reshape(points, variables), position + count * 8


def _ascii_table(data, position, points, variables, is_complex, path):
    tokens = []

    # Collect data lines up to the next header
    for _ in range(len(data)):
        if position >= len(data) or data[position:position + 1] not in (b" ", b"\t", b"\n", b"\r"):
            break
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: truncated ASCII data (last line has no end)")
        tokens.extend(data[position:end].split())
        position = end + 1

    expected = points * (variables + 1)
    if len(tokens) < expected:
        raise RawError(
            f"{path}: truncated ASCII data ({len(tokens)} fields, {expected} needed "
            f"for {points} points of {variables} variables)"
        )
    if len(tokens) > expected:
        raise RawError(f"{path}: more ASCII data than the header declares")

    table = np.empty((points, variables), dtype=complex if is_complex else float)
    for point in range(points):
        row = tokens[point * (variables + 1):(point + 1) * (variables + 1)]
        if row[0] != str(point).encode():
            raise RawError(f"{path}: garbled ASCII data at point {point}")
        try:
            for column, token in enumerate(row[1:]):
                table[point, column] = _ascii_value(token, is_complex)
        except ValueError:
            raise RawError(f"{path}: garbled ASCII value at point {point}") from None
    return table, position


def _ascii_value(token, is_complex):
    text = token.decode("ascii", errors="replace")
    if not is_complex:
        return float(text)
    real, comma, imaginary = text.partition(",")
    if not comma:
        raise ValueError(text)
    return complex(float(real), float(imaginary))
