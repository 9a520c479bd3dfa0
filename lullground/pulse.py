import dataclasses
import math
from pathlib import Path

import numpy as np

TITLE = "lull-ground pulse 1"
KEYS = ("corner", "route", "step", "ui", "samples", "aggressor")
ROUTES = ("long", "short")
END = "end"


class PulseError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Pulse:
    """Pulse responses at the victim's receiver pad, sample k at k*step after the launch.

    victim is half the difference between a lone one and all zeros, timed from the rising edge of the
    phase that opens the bit's drive window. aggressor is the same for the neighbouring lane's lone one,
    timed from the start of its source's edge, and is None on the short route.
    """

    corner: str
    route: str
    step: float
    ui: float
    victim: np.ndarray
    aggressor: np.ndarray | None


def check(pulse):
    if pulse.route not in ROUTES:
        raise PulseError(f"route {pulse.route!r} is neither long nor short")
    if not pulse.corner or any(character.isspace() for character in pulse.corner):
        raise PulseError(f"corner {pulse.corner!r} must be one word")
    if not (math.isfinite(pulse.step) and pulse.step > 0 and math.isfinite(pulse.ui) and pulse.ui > 0):
        raise PulseError(f"step {pulse.step} and ui {pulse.ui} must be positive")
    if abs(pulse.ui / pulse.step - round(pulse.ui / pulse.step)) > 1e-6:
        raise PulseError(f"ui {pulse.ui} is not a whole number of steps of {pulse.step}")
    victim = np.asarray(pulse.victim)
    if victim.ndim != 1 or len(victim) < 2 or not np.all(np.isfinite(victim)):
        raise PulseError("the victim pulse must be a finite series of at least two samples")
    if pulse.aggressor is not None:
        aggressor = np.asarray(pulse.aggressor)
        if aggressor.shape != victim.shape or not np.all(np.isfinite(aggressor)):
            raise PulseError("the aggressor pulse must be finite and as long as the victim's")


def write(path, pulse):
    """Plain text: a title line, one "key = value" line for each of KEYS, "data", one line of samples
    for each time step (victim, then aggressor where there is one) and "end".
    """
    check(pulse)
    has_aggressor = pulse.aggressor is not None
    header = {"corner": pulse.corner, "route": pulse.route, "step": repr(float(pulse.step)), "ui": repr(float(pulse.ui)),
              "samples": str(len(pulse.victim)), "aggressor": "yes" if has_aggressor else "no"}
    lines = [TITLE, *(f"{key} = {header[key]}" for key in KEYS), "data"]
    columns = [pulse.victim, pulse.aggressor] if has_aggressor else [pulse.victim]
    lines += [" ".join(repr(float(value)) for value in row) for row in zip(*columns)]
    lines.append(END)
    Path(path).write_text("\n".join(lines) + "\n")


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise PulseError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise PulseError(f"{where}: {text!r} is not finite")
    return value


def read(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise PulseError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise PulseError(f"{path}: cannot be read ({error})") from None
    if not lines or lines[0].strip() != TITLE:
        raise PulseError(f"{path}: first line is not {TITLE!r}")

    # header
    header = {}
    number = 1
    while number < len(lines) and lines[number].strip() != "data":
        key, equals, value = lines[number].partition("=")
        if not equals:
            raise PulseError(f"{path}:{number + 1}: header line {lines[number]!r} has no '='")
        header[key.strip()] = value.strip()
        number += 1
    if number == len(lines):
        raise PulseError(f"{path}: no data section")
    missing = [key for key in KEYS if key not in header]
    if missing:
        raise PulseError(f"{path}: header lacks {', '.join(missing)}")
    if header["aggressor"] not in ("yes", "no"):
        raise PulseError(f"{path}: aggressor is {header['aggressor']!r}, not yes or no")
    try:
        samples = int(header["samples"])
    except ValueError:
        raise PulseError(f"{path}: samples {header['samples']!r} is not a whole number") from None
    columns = 2 if header["aggressor"] == "yes" else 1

    # samples and end marker
    body = lines[number + 1:]
    if not body or body[-1].strip() != END:
        raise PulseError(f"{path}: no end marker, so the file is truncated")
    rows = body[:-1]
    if len(rows) != samples:
        raise PulseError(f"{path}: {len(rows)} samples where the header gives {samples}")
    table = np.empty((samples, columns))
    for index, row in enumerate(rows):
        fields = row.split()
        where = f"{path}:{number + 2 + index}"
        if len(fields) != columns:
            raise PulseError(f"{where}: {len(fields)} columns where {columns} are expected")
        table[index] = [_number(field, where) for field in fields]

    pulse = Pulse(header["corner"], header["route"], _number(header["step"], f"{path}: step"), _number(header["ui"], f"{path}: ui"),
                  table[:, 0].copy(), table[:, 1].copy() if columns == 2 else None)
    try:
        check(pulse)
    except PulseError as error:
        raise PulseError(f"{path}: {error}") from None
    return pulse
