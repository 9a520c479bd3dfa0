"""Behavioural link between the logic's serializer words and its demultiplexer words."""

import dataclasses
import json
import math
from pathlib import Path

import numpy as np
from scipy import stats as scipy_stats

from . import model, prbs, pulse

CODES = 128
TRIM_MAGNITUDE = 31
WINDOW_DEFAULT = 6
WINDOW_MOST = 15
TRIM_SAMPLES = 64
MARGIN_BITS = (16, 8, 4, 2, 1)
WORD_BITS = 8
PRBS7_PERIOD = 127
PRBS9_PERIOD = 511

# a pass or fail at the sweep's edges is read this many noise sigmas either side
NOISE_SIGMAS = 4.0

# the trim's count at the farther code may fall below the nearer one's by this many standard
# deviations of the two counts before the nearer code is required
COUNT_SIGMAS = 3.0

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
    "window": (int, WINDOW_DEFAULT),
}


# the line's symbols of each serializer word, d0 first
SYMBOLS = 2 * ((np.arange(256)[:, None] >> np.arange(WORD_BITS)[None, :]) & 1).astype(np.int8) - 1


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
    | window | codes | narrowest run accepted at ±h by the margin search, 1 to 15, default 6 |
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
    window: int = WINDOW_DEFAULT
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
    if not 1 <= values["window"] <= WINDOW_MOST:
        raise LinkError(f"{where}: window {values['window']} is not in 1..{WINDOW_MOST}")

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


def shifted(bits, shift):
    """Trim bits moved by shift codes, and whether the threshold stopped at an end of the range."""
    if shift == 0:
        return int(bits), False
    code = trim_code(bits) + shift
    limited = max(-TRIM_MAGNITUDE, min(TRIM_MAGNITUDE, code))
    return trim_bits(limited), limited != code


def delay_code(lines):
    """Delay code from delay_line's th0..th126, bit k being th(k); a pattern that is no thermometer fails."""
    value = int(lines)
    count = bin(value).count("1") if value >= 0 else -1
    if count < 0 or count >= CODES or value != (1 << count) - 1:
        raise LinkError(f"delay lines {value:#x} are not a thermometer code")
    return count


def delay_lines(code):
    if not 0 <= code < CODES:
        raise LinkError(f"delay code {code} is not in 0..127")
    return (1 << code) - 1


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
        self._crosstalk = {}
        self._eyes = {}

        # words from this word back to the one whose outputs act at each bit's decision
        word_time = WORD_BITS * self.ui
        self._leads = [math.floor(((bit + 1 - WORD_BITS) * self.ui - params.latency_s) / word_time + 1e-9) + 1
                       for bit in range(WORD_BITS)]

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
            recent = lags <= lags[int(np.argmax(victim))] + 1
            self._taps[code] = (lags, victim, aggressor, recent)
        return self._taps[code][:3]

    def crosstalk_levels(self, code):
        """Aggressor level in V at a sample of each phase of its PRBS9, for one delay code."""
        if code not in self._crosstalk:
            lags, _, aggressor = self.taps(code)
            if aggressor is None:
                levels = np.zeros(PRBS9_PERIOD)
            else:
                rows = np.arange(PRBS9_PERIOD)
                levels = self.aggressor_bits[(rows[:, None] - lags[None, :]) % PRBS9_PERIOD] @ aggressor
            self._crosstalk[code] = levels
        return self._crosstalk[code]

    # serializer side

    def send(self, word, tx_en):
        """One serializer word (d0 first) at the transmit word clock."""
        start = WORD_BITS * self.sent + self.params.tx_latency_bits
        if start + WORD_BITS > len(self.symbols):
            self.symbols = np.concatenate((self.symbols, np.zeros(len(self.symbols), dtype=np.int8)))
        driven = bool(tx_en) and self.params.tx_enabled
        self.symbols[start:start + WORD_BITS] = SYMBOLS[int(word) & 0xFF] if driven else 0
        self.sent += 1

    # demultiplexer side

    def levels(self, samples, code, term_en=True):
        """Pad levels in V at increasing samples, all taken with one delay code."""
        self.taps(code)
        lags, victim, _, recent = self._taps[code]
        samples = np.asarray(samples, dtype=int)
        bits = samples[:, None] - lags[None, :]
        if bits.min() >= 0 and bits.max() < len(self.symbols):
            symbols = self.symbols[bits]
        else:
            valid = (bits >= 0) & (bits < len(self.symbols))
            symbols = np.where(valid, self.symbols[np.clip(bits, 0, len(self.symbols) - 1)], 0)
        level = symbols @ victim
        driven = symbols[:, recent].any(axis=1)

        # an undriven line with no termination keeps the pad's last charge
        if np.all(driven):
            self.held = float(level[-1])
        else:
            for index in range(len(samples)):
                if driven[index]:
                    self.held = float(level[index])
                else:
                    level[index] = 0.0 if term_en else self.held
        return level + self.crosstalk_levels(code)[samples % PRBS9_PERIOD]

    def pad(self, sample, code, term_en=True):
        """Pad level in V at one sample, taken with the given delay code."""
        return float(self.levels([sample], code, term_en)[0])

    def receive(self, dly, trim_even, trim_odd, term_en=True):
        """One demultiplexer word (q0 first).

        The arguments are the logic's outputs as they stood through the word clock period that ends at this
        edge, so they act from the start of that period.
        """
        self.history.append((int(dly), trim_code(trim_even), trim_code(trim_odd), bool(term_en)))
        last = len(self.history) - 1
        entries = [self.history[min(max(0, self.received + lead), last)] for lead in self._leads]
        first = WORD_BITS * (self.received - self.params.rx_latency_words)
        samples = first + np.arange(WORD_BITS)
        level = np.zeros(WORD_BITS)
        bit = max(0, -first)
        while bit < WORD_BITS:
            stop = bit + 1
            while stop < WORD_BITS and entries[stop][0] == entries[bit][0] and entries[stop][3] == entries[bit][3]:
                stop += 1
            level[bit:stop] = self.levels(samples[bit:stop], entries[bit][0], entries[bit][3])
            bit = stop
        step = self.params.trim_step_mv
        threshold = np.array([(self.params.offset_even_mv - entry[1] * step) if (first + bit) % 2 == 0
                              else (self.params.offset_odd_mv - entry[2] * step) for bit, entry in enumerate(entries)])
        if self.params.noise_mv > 0:
            threshold += self.rng.normal(0.0, self.params.noise_mv, WORD_BITS)
        self.received += 1
        return int(np.dot(level * 1e3 + threshold > 0, 1 << np.arange(WORD_BITS)))

    def decisions(self, samples, code, trim_even, trim_odd, term_en):
        samples = np.asarray(samples, dtype=int)
        level = np.zeros(len(samples))
        driven = samples >= 0
        if np.any(driven):
            level[driven] = self.levels(samples[driven], code, term_en)
        even = samples % 2 == 0
        offset = np.where(even, self.params.offset_even_mv, self.params.offset_odd_mv)
        trim = np.where(even, trim_even, trim_odd)
        noise = self.rng.normal(0.0, self.params.noise_mv, len(samples)) if self.params.noise_mv > 0 else 0.0
        return level * 1e3 + offset - trim * self.params.trim_step_mv + noise > 0

    def decide(self, sample, code, trim_even, trim_odd, term_en):
        return bool(self.decisions([sample], code, trim_even, trim_odd, term_en)[0])

    # what training should find

    def residual_mv(self, offset_mv, code):
        return offset_mv - code * self.params.trim_step_mv

    def trim_expected(self, offset_mv, code=0):
        """Trim codes that the search may settle on, none where the offset is out of range.

        Of the codes within one step of the offset, each is counted over TRIM_SAMPLES decisions at a grounded pad
        with the aggressor's crosstalk at delay code code, and a code whose count is farther from half than
        another's by more than COUNT_SIGMAS of their spread is left out, since the trim keeps the nearer code.
        """
        step = self.params.trim_step_mv
        codes = [trim for trim in range(-TRIM_MAGNITUDE, TRIM_MAGNITUDE + 1) if abs(offset_mv - trim * step) <= step]
        if not codes:
            return []
        crosstalk = 1e3 * self.crosstalk_levels(code)
        counts = {}
        for trim in codes:
            level = self.residual_mv(offset_mv, trim) + crosstalk
            if self.params.noise_mv > 0:
                ones = float(np.mean(scipy_stats.norm.cdf(level / self.params.noise_mv)))
            else:
                ones = float(np.mean((level > 0) + 0.5 * (level == 0)))
            counts[trim] = (TRIM_SAMPLES * abs(ones - 0.5), TRIM_SAMPLES * ones * (1 - ones))
        kept = []
        for trim in codes:
            distance, variance = counts[trim]
            if all(distance - other <= COUNT_SIGMAS * math.sqrt(variance + spread)
                   for other, spread in (counts[neighbour] for neighbour in codes if neighbour != trim)):
                kept.append(trim)
        return kept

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

    def _eye(self, worst):
        """Lowest one and highest zero in mV over PRBS7 at each delay code, with the aggressor at its worst when worst."""
        if worst not in self._eyes:
            victim_bits = 2 * prbs.prbs7(PRBS7_PERIOD).astype(float) - 1
            rows = np.arange(PRBS7_PERIOD)
            ones = np.empty(CODES)
            zeros = np.empty(CODES)
            cursor = np.zeros(CODES, dtype=int)
            for code in range(CODES):
                lags, victim, aggressor = self.taps(code)
                low = high = 0.0
                if worst and aggressor is not None:
                    crosstalk = self.crosstalk_levels(code)
                    low, high = 1e3 * crosstalk.min(), 1e3 * crosstalk.max()
                if not self.params.tx_enabled:
                    level = np.zeros(PRBS7_PERIOD)
                    expected = victim_bits
                else:
                    level = 1e3 * (victim_bits[(rows[:, None] - lags[None, :]) % PRBS7_PERIOD] @ victim)
                    main = int(np.argmax(victim))
                    cursor[code] = lags[main]
                    expected = victim_bits[(rows - lags[main]) % PRBS7_PERIOD]
                ones[code] = np.min(level[expected > 0]) + low
                zeros[code] = np.max(level[expected < 0]) + high
            self._eyes[worst] = (ones, zeros, cursor)
        return self._eyes[worst]

    def _sweep(self, trims, worst):
        ones, zeros, cursor = self._eye(worst)
        offsets = (self.params.offset_even_mv, self.params.offset_odd_mv)
        margin = np.full(CODES, math.inf)
        for bits_even, bits_odd in trims:
            for offset, bits in zip(offsets, (bits_even, bits_odd)):
                residual = self.residual_mv(offset, trim_code(bits))
                margin = np.minimum(margin, np.minimum(ones + residual, -(zeros + residual)))
        noise = NOISE_SIGMAS * self.params.noise_mv * (1 if worst else -1)
        return Sweep(margin - noise, cursor.copy())

    def sweep(self, trim_even, trim_odd, worst=True):
        """Margin of each delay code over PRBS7 with both slicers at their trimmed offsets.

        worst takes the aggressor at its worst and the noise at NOISE_SIGMAS against the eye, otherwise
        the aggressor is left out and the noise taken for the eye.
        """
        return self._sweep([(trim_even, trim_odd)], worst)

    def band(self, trim_even, trim_odd, shift, worst=True):
        """Margin of each delay code where it must pass with both thresholds raised and lowered by shift codes."""
        raised = (shifted(trim_even, shift)[0], shifted(trim_odd, shift)[0])
        lowered = (shifted(trim_even, -shift)[0], shifted(trim_odd, -shift)[0])
        return self._sweep([raised, lowered], worst)

    @staticmethod
    def _targets(strict, loose, least=1):
        """Centre ranges of every run that lies within a run of the loose reading and spans the strict reading's
        runs inside it, or at least least codes where it has none.

        An end code that fails on the strict reading may fail in a sweep where the rest of the run passes as on
        the loose one, which bounds a run that the loose reading leaves open, so those runs are loose runs too.
        """
        bounded = loose.margin.copy()
        for code in (0, CODES - 1):
            if not strict.passing[code]:
                bounded[code] = strict.margin[code]
        edged = Sweep(bounded, loose.cursor).runs()
        strict, loose = strict.runs(), loose.runs()
        loose += [run for run in edged if run not in loose]
        widest = max((last - first for first, last in strict), default=-1)
        targets = []
        for first, last in loose:
            if last - first < widest:
                continue
            inner = [(a, b) for a, b in strict if a <= last and b >= first]
            if inner:
                left = max(a for a, _ in inner)
                right = min(b for _, b in inner)
            elif last - first + 1 >= least:
                left, right = last - least + 1, first + least - 1
            else:
                continue
            targets.append(((first + right) / 2, (left + last) / 2))
        for first, last in strict:
            if last - first == widest and not any(a <= last and b >= first for a, b in loose):
                targets.append(((first + last) / 2, (first + last) / 2))
        return targets

    def delay_targets(self, trim_even, trim_odd):
        """Centre ranges (low, high) in codes of every eye that may be the widest bounded run.

        Each edge of an eye lies between its worst and its best reading, and the range spans the centres
        of every such pair of edges. An empty list means that no reading has a bounded run.
        """
        return self._targets(self.sweep(trim_even, trim_odd, True), self.sweep(trim_even, trim_odd, False))

    def margin_search(self, trim_even, trim_odd, window, worst=True):
        """Margin h that the logic's search finds on one reading, and the shifts that it tries on the way."""
        margin = 0
        tried = []
        for bit in MARGIN_BITS:
            trial = margin | bit
            tried.append(trial)
            runs = self.band(trim_even, trim_odd, trial, worst).runs()
            if max((last - first + 1 for first, last in runs), default=0) >= window:
                margin = trial
        return margin, tried

    def margin_targets(self, trim_even, trim_odd, window=None):
        """(h, centre ranges) for every margin h that training may find, 0 standing for a narrow eye.

        The margin lies between the searches on the worst and the best reading. At h of 1 or more the centre is
        that of the widest bounded run passing at both +h and -h, and at 0 that of the zero-threshold sweep.
        """
        window = self.params.window if window is None else window
        found = sorted(self.margin_search(trim_even, trim_odd, window, worst)[0] for worst in (True, False))
        targets = []
        for shift in range(found[0], found[1] + 1):
            if shift == 0:
                targets.append((0, self.delay_targets(trim_even, trim_odd)))
            else:
                targets.append((shift, self._targets(self.band(trim_even, trim_odd, shift, True),
                                                     self.band(trim_even, trim_odd, shift, False), window)))
        return targets

    def margin_saturation(self, trim_even, trim_odd, window=None):
        """True where a threshold must stop at an end of the trim range during the search, False where it must
        not, None where the readings differ."""
        window = self.params.window if window is None else window
        readings = set()
        for worst in (True, False):
            _, tried = self.margin_search(trim_even, trim_odd, window, worst)
            readings.add(any(shifted(bits, sign * trial)[1]
                             for trial in tried for sign in (1, -1) for bits in (trim_even, trim_odd)))
        return readings.pop() if len(readings) == 1 else None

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
