"""Behavioural link between the logic's serializer words and its demultiplexer words."""

import dataclasses
import json
import math
from pathlib import Path

import numpy as np

from . import model, prbs, pulse

CODES = 128
TRIM_MAGNITUDE = 31
WORD_BITS = 8
PRBS7_PERIOD = 127
PRBS9_PERIOD = 511

# a pass or fail at the sweep's edges is read this many noise sigmas either side
NOISE_SIGMAS = 4.0

REQUIRED = {
    "pulse": str,
    "route": str,
    "tx_enabled": bool,
    "offset_even_mv": float,
    "offset_odd_mv": float,
    "trim_step_mv": float,
    "phase0_s": float,
    "step_s": float,
    "latency_s": float,
}
OPTIONAL = {
    "noise_mv": (float, 0.0),
    "seed": (int, 1),
    "tx_latency_bits": (int, 0),
    "rx_latency_words": (int, None),
}


class LinkError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Params:
    """Link parameters, read from one JSON object.

    | key | unit | meaning |
    |---|---|---|
    | pulse | | pulse file (lullground.pulse), relative to the parameter file |
    | route | | "long" or "short", as the pulse file's own |
    | tx_enabled | | false for a dead data driver, whatever tx_en says |
    | offset_even_mv, offset_odd_mv | mV | slicer input offset at trim code 0 |
    | trim_step_mv | mV | threshold change per trim code |
    | phase0_s | s | sampling instant of delay code 0 after the bit's launch edge |
    | step_s | s | sampling instant change per delay code |
    | latency_s | s | from a code change to the first decision that carries it at the logic's input |
    | noise_mv | mV rms | slicer input noise, default 0 |
    | seed | | noise generator seed, default 1 |
    | tx_latency_bits | bits | from a serializer word's capture to its d0's launch, default 0 |
    | rx_latency_words | words | from a sample to the word that returns it, default the least that is causal |
    """

    pulse: pulse.Pulse
    route: str
    tx_enabled: bool
    offset_even_mv: float
    offset_odd_mv: float
    trim_step_mv: float
    phase0_s: float
    step_s: float
    latency_s: float
    noise_mv: float = 0.0
    seed: int = 1
    tx_latency_bits: int = 0
    rx_latency_words: int | None = None
    source: str = ""

    @property
    def ui(self):
        return self.pulse.ui

    @property
    def trim_range_mv(self):
        return TRIM_MAGNITUDE * self.trim_step_mv


def _typed(key, value, kind, where):
    if kind is float:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise LinkError(f"{where}: {key} must be a finite number, got {value!r}")
        return float(value)
    if kind is int:
        if isinstance(value, bool) or not isinstance(value, int):
            raise LinkError(f"{where}: {key} must be a whole number, got {value!r}")
        return value
    if not isinstance(value, kind):
        raise LinkError(f"{where}: {key} must be a {kind.__name__}, got {value!r}")
    return value


def params_from(data, folder=Path("."), where="parameters", pulse_data=None):
    """Params from a decoded JSON object; pulse_data stands in for the pulse file when given."""
    if not isinstance(data, dict):
        raise LinkError(f"{where}: not a JSON object")
    unknown = sorted(set(data) - set(REQUIRED) - set(OPTIONAL))
    if unknown:
        raise LinkError(f"{where}: unknown keys {', '.join(unknown)}")
    missing = [key for key in REQUIRED if key not in data]
    if missing:
        raise LinkError(f"{where}: lacks {', '.join(missing)}")

    values = {key: _typed(key, data[key], kind, where) for key, kind in REQUIRED.items()}
    for key, (kind, default) in OPTIONAL.items():
        values[key] = _typed(key, data[key], kind, where) if key in data else default

    if values["route"] not in pulse.ROUTES:
        raise LinkError(f"{where}: route {values['route']!r} is neither long nor short")
    if values["trim_step_mv"] <= 0:
        raise LinkError(f"{where}: trim_step_mv must be positive")
    if values["step_s"] <= 0:
        raise LinkError(f"{where}: step_s must be positive")
    if values["latency_s"] < 0 or values["noise_mv"] < 0 or values["tx_latency_bits"] < 0:
        raise LinkError(f"{where}: latency_s, noise_mv and tx_latency_bits must not be negative")

    if pulse_data is None:
        path = Path(values["pulse"])
        if not path.is_absolute():
            path = folder / path
        try:
            pulse_data = pulse.read(path)
        except pulse.PulseError as error:
            raise LinkError(f"{where}: {error}") from None
    if pulse_data.route != values["route"]:
        raise LinkError(f"{where}: route {values['route']} but the pulse is of the {pulse_data.route} route")
    values["pulse"] = pulse_data

    # sample k needs every bit launched up to its own instant
    reach = values["phase0_s"] + (CODES - 1) * values["step_s"]
    least = math.ceil((max(0.0, reach) / pulse_data.ui + 1) / WORD_BITS) + 1
    if values["rx_latency_words"] is None:
        values["rx_latency_words"] = least
    elif values["rx_latency_words"] < least:
        raise LinkError(f"{where}: rx_latency_words {values['rx_latency_words']} is not causal, {least} at least")
    return Params(source=str(where), **values)


def read_params(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise LinkError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise LinkError(f"{path}: cannot be read ({error})") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise LinkError(f"{path}: not valid JSON ({error})") from None
    return params_from(data, path.parent, str(path))


def trim_code(bits):
    """Signed trim code of t5..t0; t5 = 1 raises the threshold, so it gives a positive code."""
    bits = int(bits)
    if not 0 <= bits < 64:
        raise LinkError(f"trim bits {bits:#x} are not six bits")
    magnitude = bits & 0x1F
    return magnitude if bits & 0x20 else -magnitude


def trim_bits(code):
    if not -TRIM_MAGNITUDE <= code <= TRIM_MAGNITUDE:
        raise LinkError(f"trim code {code} is beyond ±{TRIM_MAGNITUDE}")
    return (0x20 | code) if code > 0 else -code


def _thermometer(value, width, name):
    count = bin(value).count("1")
    if value != (1 << count) - 1 or count > width:
        raise LinkError(f"{name} lines {value:0{width}b} are not a thermometer code")
    return count


def delay_code(row, fine):
    """Delay code from delay_line's row0..row6 and fine0..fine14 lines, bit 0 being row0 or fine0."""
    return 16 * _thermometer(int(row), 7, "row") + _thermometer(int(fine), 15, "fine")


def delay_lines(code):
    if not 0 <= code < CODES:
        raise LinkError(f"delay code {code} is not in 0..127")
    return (1 << (code >> 4)) - 1, (1 << (code & 15)) - 1


@dataclasses.dataclass(frozen=True)
class Sweep:
    margin: np.ndarray
    cursor: np.ndarray

    @property
    def passing(self):
        return self.margin > 0

    def runs(self):
        """Passing runs as (first, last), each bounded on both sides by a failing code or a slip."""
        found = []
        first = None
        for code in range(CODES):
            if not self.passing[code]:
                first = None
                continue
            if first is None:
                first = code
            ends = code == CODES - 1 or not self.passing[code + 1] or self.cursor[code + 1] != self.cursor[code]
            if ends:
                if first > 0 and code < CODES - 1:
                    found.append((first, code))
                first = None
        return found

    def centres(self):
        runs = self.runs()
        if not runs:
            return []
        widest = max(last - first for first, last in runs)
        return [(first + last) / 2 for first, last in runs if last - first == widest]


class Link:
    def __init__(self, params):
        self.params = params
        self.ui = params.ui
        self.rng = np.random.default_rng(params.seed)
        self.symbols = np.zeros(4096, dtype=np.int8)
        self.aggressor_bits = 2 * prbs.prbs9(PRBS9_PERIOD).astype(np.int8) - 1
        self.sent = 0
        self.received = 0
        self.history = []
        self.held = 0.0
        self._taps = {}

    # taps of one delay code

    def taps(self, code):
        if code not in self._taps:
            shape = self.params.pulse
            tau = self.params.phase0_s + code * self.params.step_s
            end = (len(shape.victim) - 1) * shape.step
            first = math.ceil(-tau / self.ui)
            last = math.floor((end - tau) / self.ui)
            if last < first:
                raise LinkError(f"delay code {code} samples outside the pulse record")
            lags = np.arange(first, last + 1)
            times = np.arange(len(shape.victim)) * shape.step
            victim = np.interp(lags * self.ui + tau, times, shape.victim)
            aggressor = None if shape.aggressor is None else np.interp(lags * self.ui + tau, times, shape.aggressor)
            self._taps[code] = (lags, victim, aggressor)
        return self._taps[code]

    # serializer side

    def send(self, word, tx_en):
        """One serializer word (d0 first) at the transmit word clock."""
        start = WORD_BITS * self.sent + self.params.tx_latency_bits
        if start + WORD_BITS > len(self.symbols):
            self.symbols = np.concatenate((self.symbols, np.zeros(len(self.symbols), dtype=np.int8)))
        driven = bool(tx_en) and self.params.tx_enabled
        for bit in range(WORD_BITS):
            self.symbols[start + bit] = (1 if (int(word) >> bit) & 1 else -1) if driven else 0
        self.sent += 1

    # demultiplexer side

    def pad(self, sample, code, term_en=True):
        """Pad level in V at one sample, taken with the given delay code."""
        lags, victim, aggressor = self.taps(code)
        bits = sample - lags
        valid = (bits >= 0) & (bits < len(self.symbols))
        symbols = np.zeros(len(lags))
        symbols[valid] = self.symbols[bits[valid]]
        recent = lags <= lags[int(np.argmax(victim))] + 1
        if np.any(symbols[recent]):
            level = float(np.dot(victim, symbols))
            self.held = level
        else:
            # an undriven line with no termination keeps the pad's last charge
            level = 0.0 if term_en else self.held
        if aggressor is not None:
            level += float(np.dot(aggressor, self.aggressor_bits[bits % PRBS9_PERIOD]))
        return level

    def receive(self, dly, trim_even, trim_odd, term_en=True):
        """One demultiplexer word (q0 first).

        The arguments are the logic's outputs as they stood through the word clock period that ends at this
        edge, so they act from the start of that period.
        """
        self.history.append((int(dly), trim_code(trim_even), trim_code(trim_odd), bool(term_en)))
        word_time = WORD_BITS * self.ui
        word = 0
        for bit in range(WORD_BITS):
            decided = (WORD_BITS * self.received + bit + 1 - WORD_BITS) * self.ui - self.params.latency_s
            index = min(max(0, math.floor(decided / word_time + 1e-9) + 1), len(self.history) - 1)
            code, even, odd, term = self.history[index]
            sample = WORD_BITS * (self.received - self.params.rx_latency_words) + bit
            if self.decide(sample, code, even, odd, term):
                word |= 1 << bit
        self.received += 1
        return word

    def decide(self, sample, code, trim_even, trim_odd, term_en):
        level = self.pad(sample, code, term_en) if sample >= 0 else 0.0
        even = sample % 2 == 0
        offset = self.params.offset_even_mv if even else self.params.offset_odd_mv
        trim = trim_even if even else trim_odd
        noise = self.rng.normal(0.0, self.params.noise_mv) if self.params.noise_mv > 0 else 0.0
        return level * 1e3 + offset - trim * self.params.trim_step_mv + noise > 0

    # what training should find

    def residual_mv(self, offset_mv, code):
        return offset_mv - code * self.params.trim_step_mv

    def trim_expected(self, offset_mv):
        """Trim codes that leave at most one step of offset, none where the offset is out of range."""
        step = self.params.trim_step_mv
        return [code for code in range(-TRIM_MAGNITUDE, TRIM_MAGNITUDE + 1) if abs(offset_mv - code * step) <= step]

    def trim_timeout(self, offset_mv):
        """True where the trim must time out, False where it must not, None where noise and crosstalk decide."""
        spread = NOISE_SIGMAS * self.params.noise_mv + 1e3 * self.crosstalk_peak()
        beyond = abs(offset_mv) - self.params.trim_range_mv
        if beyond > spread:
            return True
        if beyond < -spread:
            return False
        return None

    def crosstalk_peak(self):
        shape = self.params.pulse
        if shape.aggressor is None:
            return 0.0
        samples = model.samples_per_ui(shape.step, shape.ui)
        folded = np.abs(shape.aggressor[: len(shape.aggressor) // samples * samples].reshape(-1, samples)).sum(axis=0)
        return float(folded.max())

    def sweep(self, trim_even, trim_odd, worst=True):
        """Margin of each delay code over PRBS7 with both slicers at their trimmed offsets.

        worst takes the aggressor at its worst and the noise at NOISE_SIGMAS against the eye, otherwise
        the aggressor is left out and the noise taken for the eye.
        """
        victim_bits = 2 * prbs.prbs7(PRBS7_PERIOD).astype(float) - 1
        residuals = [self.residual_mv(self.params.offset_even_mv, trim_code(trim_even)),
                     self.residual_mv(self.params.offset_odd_mv, trim_code(trim_odd))]
        noise = NOISE_SIGMAS * self.params.noise_mv * (1 if worst else -1)
        margin = np.empty(CODES)
        cursor = np.zeros(CODES, dtype=int)
        rows = np.arange(PRBS7_PERIOD)
        for code in range(CODES):
            lags, victim, aggressor = self.taps(code)
            low = high = 0.0
            if worst and aggressor is not None:
                rows9 = np.arange(PRBS9_PERIOD)
                crosstalk = self.aggressor_bits[(rows9[:, None] - lags[None, :]) % PRBS9_PERIOD] @ aggressor
                low, high = 1e3 * crosstalk.min(), 1e3 * crosstalk.max()
            if not self.params.tx_enabled:
                level = np.zeros(PRBS7_PERIOD)
                expected = victim_bits
            else:
                level = 1e3 * (victim_bits[(rows[:, None] - lags[None, :]) % PRBS7_PERIOD] @ victim)
                main = int(np.argmax(victim))
                cursor[code] = lags[main]
                expected = victim_bits[(rows - lags[main]) % PRBS7_PERIOD]
            worst_margin = math.inf
            for residual in residuals:
                ones = level + residual + low
                zeros = level + residual + high
                worst_margin = min(worst_margin, np.min(np.where(expected > 0, ones, -zeros)))
            margin[code] = worst_margin - noise
        return Sweep(margin, cursor)

    def delay_targets(self, trim_even, trim_odd):
        """Centre ranges (low, high) in codes of every eye that may be the widest bounded run.

        Each edge of an eye lies between its worst and its best reading, and the range spans the centres
        of every such pair of edges. An empty list means that no reading has a bounded run.
        """
        strict = self.sweep(trim_even, trim_odd, True).runs()
        loose = self.sweep(trim_even, trim_odd, False).runs()
        widest = max((last - first for first, last in strict), default=-1)
        targets = []
        for first, last in loose:
            if last - first < widest:
                continue
            inner = [(a, b) for a, b in strict if a <= last and b >= first]
            left = max([first] + [a for a, _ in inner])
            right = min([last] + [b for _, b in inner])
            targets.append(((first + right) / 2, (left + last) / 2))
        for first, last in strict:
            if last - first == widest and not any(a <= last and b >= first for a, b in loose):
                targets.append(((first + last) / 2, (first + last) / 2))
        return targets

    def sweep_timeout(self, trim_even, trim_odd):
        """True where the sweep must time out, False where it must not, None where the edges decide."""
        worst = self.sweep(trim_even, trim_odd, True)
        best = self.sweep(trim_even, trim_odd, False)
        readings = []
        for sweep in (worst, best):
            readings.append(not sweep.runs() or bool(np.all(sweep.passing)))
        if all(readings):
            return True
        if not any(readings):
            return False
        return None
