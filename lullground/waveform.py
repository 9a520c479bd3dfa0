import math
import re
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def _read_text(path):
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise WaveformError(f"{path}: no such file") from None
    except OSError as error:
        raise WaveformError(f"{path}: cannot be read ({error})") from None


def _number(field, where):
    try:
        value = float(field)
    except ValueError:
        raise WaveformError(f"{where}: {field!r} is not a number") from None
    if not math.isfinite(value):
        raise WaveformError(f"{where}: {field!r} is not a finite number")
    return value


def read_wrdata(path, names=None):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of float arrays keyed by the header's vector names, the
    scale (time) first. Every name in names must be among them.
    """
    text = _read_text(path)
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise WaveformError(f"{path}: empty file")

    header_line, header = lines[0]
    if len(header) < 2:
        raise WaveformError(f"{path}:{header_line}: header needs a scale and at least one vector")
    try:
        float(header[0])
    except ValueError:
        pass
    else:
        raise WaveformError(f"{path}:{header_line}: no header of vector names (set wr_vecnames)")
    if len(set(header)) != len(header):
        raise WaveformError(f"{path}:{header_line}: repeated vector name in {header}")

    rows = lines[1:]
    if not rows:
        raise WaveformError(f"{path}: header but no data")
    table = np.empty((len(rows), len(header)))
    for index, (number, fields) in enumerate(rows):
        if len(fields) != len(header):
            raise WaveformError(
                f"{path}:{number}: {len(fields)} columns where the header has {len(header)}"
            )
        table[index] = [_number(field, f"{path}:{number}") for field in fields]

    scale = table[:, 0]
    steps = np.diff(scale)
    if (steps <= 0).any():
        row = int(np.argmax(steps <= 0)) + 1
        raise WaveformError(
            f"{path}:{rows[row][0]}: {header[0]} does not increase "
            f"({scale[row - 1]:.6e} then {scale[row]:.6e})"
        )

    missing = [name for name in (names or ()) if name not in header]
    if missing:
        raise WaveformError(f"{path}: vectors {missing} not found among {header[1:]}")
    return {name: table[:, column].copy() for column, name in enumerate(header)}


_FIGURE = re.compile(
    r"^\s*([A-Za-z_][\w.#:\[\]()]*)\s*=\s*(\S+)(?:\s+(?:at|from|to|targ|trig)\s*=\s*\S+)*\s*$"
)


def parse_measures(text, names=None):
    """Collect `name = value` lines of ngspice meas, print and echo output.

    A meas line's trailing at=, from=, to=, targ= and trig= fields are
    dropped. ngspice prints no value for a meas that found no event, so every
    name in names must be present.
    """
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = _FIGURE.match(line)
        if not match:
            continue
        name, field = match.groups()
        value = _number(field, f"line {number} ({name})")
        if name in figures and figures[name] != value:
            raise WaveformError(
                f"line {number}: {name} printed twice ({figures[name]:.6e} and {value:.6e})"
            )
        figures[name] = value

    missing = [name for name in (names or ()) if name not in figures]
    if missing:
        raise WaveformError(f"measures {missing} not found; a failed meas prints no value")
    return figures


def read_measures(path, names=None):
    """parse_measures on the text of an ngspice log file."""
    text = _read_text(path)
    if not text.strip():
        raise WaveformError(f"{path}: empty file")
    try:
        return parse_measures(text, names)
    except WaveformError as error:
        raise WaveformError(f"{path}: {error}") from None
