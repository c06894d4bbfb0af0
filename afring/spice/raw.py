"""ngspice binary raw reader."""

from __future__ import annotations

from dataclasses import dataclass, field
from os import PathLike
from pathlib import Path

import numpy as np

HEADER_LINES = {
    "title": "Title:",
    "date": "Date:",
    "plotname": "Plotname:",
    "flags": "Flags:",
    "no. variables": "No. Variables:",
    "no. points": "No. Points:",
}


class RawError(ValueError):
    """Raw file that cannot be read in full."""


@dataclass
class Plot:
    """One plot of a raw file, with a vector per variable."""

    title: str
    date: str
    name: str
    flags: set[str]
    variables: list[tuple[str, str]]
    vectors: dict[str, np.ndarray] = field(repr=False)

    def __getitem__(self, name: str) -> np.ndarray:
        if name in self.vectors:
            return self.vectors[name]
        for key, vector in self.vectors.items():
            if key.casefold() == name.casefold():
                return vector
        raise KeyError(f"plot {self.name!r} has no vector {name!r}")


def read(path: str | PathLike) -> list[Plot]:
    """Read every plot of an ngspice binary raw file."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawError(f"{path}: cannot read raw file ({error.strerror})") from error
    if not data:
        raise RawError(f"{path}: raw file is empty")

    # read plots back to back until the data runs out
    plots = []
    offset = 0
    while offset < len(data):
        plot, offset = _read_plot(data, offset, f"{path}: plot {len(plots) + 1}")
        plots.append(plot)
    return plots


def _read_plot(data: bytes, offset: int, where: str) -> tuple[Plot, int]:
    # collect header lines up to the variable list
    header = {}
    while True:
        line, offset = _next_line(data, offset, where)
        if line == "Variables:":
            break
        key, colon, value = line.partition(":")
        key = key.strip().casefold()
        if not colon or not key:
            raise RawError(f"{where}: garbled header line {_shorten(line)}")
        if key in header and key in HEADER_LINES:
            raise RawError(f"{where}: header repeats {HEADER_LINES[key]}")
        header[key] = value.strip()
    missing = [label for key, label in HEADER_LINES.items() if key not in header]
    if missing:
        raise RawError(f"{where}: header has no {' '.join(missing)} line")

    # check counts and flags
    count = _count(header, "no. variables", where)
    points = _count(header, "no. points", where)
    if count == 0:
        raise RawError(f"{where}: No. Variables is 0")
    flags = set(header["flags"].lower().split())
    if len(flags & {"real", "complex"}) != 1:
        raise RawError(f"{where}: Flags {header['flags']!r} give neither real nor complex")
    if "unpadded" in flags:
        raise RawError(f"{where}: unpadded raw files are not supported")

    # parse one line per variable
    variables = []
    for index in range(count):
        line, offset = _next_line(data, offset, where)
        variables.append(_variable(line, index, where))
    names = [name for name, _ in variables]
    if len(set(names)) != len(names):
        raise RawError(f"{where}: variable names repeat")

    # expect the binary section right after the variables
    line, offset = _next_line(data, offset, where)
    if line == "Values:":
        raise RawError(f"{where}: ASCII raw file, only binary raw files are read")
    if line != "Binary:":
        raise RawError(f"{where}: expected Binary: after {count} variables, found {_shorten(line)}")

    # slice the point-major table and split it into columns
    dtype = np.dtype("<c16") if "complex" in flags else np.dtype("<f8")
    size = points * count * dtype.itemsize
    if len(data) - offset < size:
        raise RawError(
            f"{where}: truncated, {points} points of {count} variables need {size} bytes "
            f"but only {len(data) - offset} remain"
        )
    table = np.frombuffer(data, dtype=dtype, count=points * count, offset=offset)
    table = table.reshape(points, count)
    native = np.complex128 if "complex" in flags else np.float64
    vectors = {name: table[:, index].astype(native) for index, name in enumerate(names)}

    plot = Plot(
        title=header["title"],
        date=header["date"],
        name=header["plotname"],
        flags=flags,
        variables=variables,
        vectors=vectors,
    )
    return plot, offset + size


def _next_line(data: bytes, offset: int, where: str) -> tuple[str, int]:
    end = data.find(b"\n", offset)
    if end < 0:
        raise RawError(f"{where}: header ends early, no Binary: line found")
    line = data[offset:end].decode("utf-8", errors="replace").strip()
    return line, end + 1


def _count(header: dict[str, str], key: str, where: str) -> int:
    text = header[key]
    if not (text.isascii() and text.isdigit()):
        raise RawError(f"{where}: {HEADER_LINES[key]} {text!r} is not a count")
    return int(text)


def _variable(line: str, index: int, where: str) -> tuple[str, str]:
    # accept "index name type" followed by key=value options such as grid=3
    words = line.split()
    if (
        len(words) < 3
        or words[0] != str(index)
        or any("=" not in word for word in words[3:])
    ):
        raise RawError(f"{where}: bad line for variable {index}: {_shorten(line)}")
    return words[1], words[2]


def _shorten(line: str) -> str:
    return repr(line if len(line) <= 60 else line[:57] + "...")
