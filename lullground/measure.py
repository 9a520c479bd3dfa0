import math
from dataclasses import dataclass

import numpy as np


class MeasureError(ValueError):
    pass


def _record(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise MeasureError(f"time and value must be one-dimensional, got {t.shape} and {v.shape}")
    if t.size != v.size:
        raise MeasureError(f"{t.size} time points but {v.size} values")
    if t.size < 2:
        raise MeasureError("a record needs at least two points")
    if not (np.isfinite(t).all() and np.isfinite(v).all()):
        raise MeasureError("record holds a non-finite value")
    if (np.diff(t) <= 0).any():
        raise MeasureError("time does not increase")
    return t, v


def _bits(bits, name="bits"):
    array = np.asarray(bits)
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise MeasureError(f"{name} is empty")
    if not np.isin(array, (0, 1)).all():
        raise MeasureError(f"{name} must hold only 0 and 1")
    return array.astype(np.int8)


def _count(value, name):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)) or value < 0:
        raise MeasureError(f"{name} must be a non-negative integer, got {value!r}")
    return int(value)


def _positive(value, name):
    value = float(value)
    if not (math.isfinite(value) and value > 0):
        raise MeasureError(f"{name} must be positive, got {value}")
    return value


def crossings(t, v, level, direction="both"):
    """Times at which v crosses level, linearly interpolated.

    A sample exactly at the level belongs to the side it came from, so a
    waveform that only touches the level does not cross it.
    """
    t, v = _record(t, v)
    if direction not in ("rise", "fall", "both"):
        raise MeasureError(f"direction must be 'rise', 'fall' or 'both', got {direction!r}")
    level = float(level)

    above = v > level
    change = np.flatnonzero(above[1:] != above[:-1])
    rising = above[change + 1]
    if direction == "rise":
        change = change[rising]
    elif direction == "fall":
        change = change[~rising]

    fraction = (level - v[change]) / (v[change + 1] - v[change])
    return t[change] + fraction * (t[change + 1] - t[change])


def sample(t, v, times, threshold):
    """Bits of a digital waveform at the given times (1 where v > threshold)."""
    t, v = _record(t, v)
    times = np.atleast_1d(np.asarray(times, dtype=float))
    if not np.isfinite(times).all():
        raise MeasureError("sample times must be finite")
    outside = (times < t[0]) | (times > t[-1])
    if outside.any():
        raise MeasureError(
            f"{int(outside.sum())} sample times outside the record "
            f"[{t[0]:.6e}, {t[-1]:.6e}], first {times[outside][0]:.6e}"
        )
    return (np.interp(times, t, v) > threshold).astype(np.uint8)


def regular_edges(t, v, level, period, tolerance, t_from=None):
    """Rising edges of a clock from t_from on, each one period after the last.

    An edge missing, added or moved by more than tolerance raises, so bits
    counted on these edges are numbered by the clock's own words.
    """
    period = _positive(period, "period")
    tolerance = _positive(tolerance, "tolerance")
    edges = crossings(t, v, level, "rise")
    if t_from is not None:
        edges = edges[edges >= float(t_from)]
    if edges.size < 2:
        raise MeasureError(f"clock has {edges.size} rising edges after {t_from}, at least 2 needed")
    gaps = np.diff(edges)
    bad = np.flatnonzero(np.abs(gaps - period) > tolerance)
    if bad.size:
        first = int(bad[0])
        raise MeasureError(
            f"clock period {gaps[first]:.4e} s between edges at {edges[first]:.6e} s and "
            f"{edges[first + 1]:.6e} s, {period:.4e} s expected"
        )
    return edges


def align_bits(sent, received, search):
    """Latency in bits, -search..search, at which received[i + latency] best matches sent[i].

    Every latency is scored on the same bits of sent, those that every
    latency can reach. A best score shared by two latencies is ambiguous
    (the span reaching a period of the pattern) and raises, and so does a
    best score of a quarter errors or more, so an inverted or unrelated
    stream is never taken as a match.
    """
    sent = _bits(sent, "sent")
    received = _bits(received, "received")
    search = _count(search, "search")

    first, stop = search, min(sent.size, received.size - search)
    window = stop - first
    if window < 32:
        raise MeasureError(
            f"only {max(window, 0)} bits to align on ({sent.size} sent, "
            f"{received.size} received, search {search} each way), at least 32 needed"
        )

    latencies = np.arange(-search, search + 1)
    errors = np.array(
        [np.count_nonzero(sent[first:stop] != received[first + latency:stop + latency])
         for latency in latencies]
    )
    best = int(np.argmin(errors))
    if 4 * errors[best] >= window:
        raise MeasureError(
            f"no latency in -{search}..{search} matches: best {latencies[best]} has "
            f"{errors[best]} errors in {window} bits"
        )
    tied = latencies[errors == errors[best]]
    if tied.size > 1:
        raise MeasureError(
            f"latencies {tied.tolist()} match equally well ({errors[best]} errors in {window} bits)"
        )
    return int(latencies[best])


def compare_bits(sent, received, latency, skip=0):
    """(errors, bits compared) of sent[i] against received[i + latency] for i >= skip.

    A negative latency leaves out the sent bits that come before received[0].
    """
    sent = _bits(sent, "sent")
    received = _bits(received, "received")
    if isinstance(latency, (bool, np.bool_)) or not isinstance(latency, (int, np.integer)):
        raise MeasureError(f"latency must be an integer, got {latency!r}")
    latency = int(latency)
    skip = _count(skip, "skip")

    start = max(skip, -latency)
    stop = min(sent.size, received.size - latency)
    if stop <= start:
        raise MeasureError(
            f"no bits to compare ({sent.size} sent, {received.size} received, "
            f"latency {latency}, skip {skip})"
        )
    errors = np.count_nonzero(sent[start:stop] != received[start + latency:stop + latency])
    return int(errors), int(stop - start)


def _fraction(before, after):
    """Where a linear opening changes sign between two phases, as a fraction of the step."""
    if math.isinf(before):
        return 1.0
    if math.isinf(after):
        return 0.0
    return before / (before - after)


@dataclass(frozen=True)
class Eye:
    height: float
    width: float
    phase: float
    centre: float
    phases: np.ndarray
    ones_low: np.ndarray
    zeros_high: np.ndarray


# phases within 1 nV of the best height count as one flat top
_PLATEAU = 1e-9


def eye(t, v, bits, t_first, ui, threshold=0.0, step=1e-12):
    """Eye of an NRZ record in which bit i occupies [t_first + i*ui, t_first + (i+1)*ui).

    Phases run from -ui/2 to 3*ui/2 about each bit's own start, so an eye
    that straddles a bit boundary because t_first is off by up to half a UI
    is still measured whole. Returns an Eye with height (V, the largest
    lowest-one minus highest-zero), width (UI, the longest run of phases in
    which the ones stay above threshold and the zeros below it, edges
    interpolated between phases), phase (s from the bit start, middle of the
    flat top of the height), centre (V, midway between the lowest one and
    the highest zero at that phase, against 0 V) and the per-phase levels.
    """
    t, v = _record(t, v)
    bits = _bits(bits)
    ui = _positive(ui, "ui")
    step = _positive(step, "step")
    t_first = float(t_first)
    threshold = float(threshold)
    if bits.all() or not bits.any():
        raise MeasureError("an eye needs both ones and zeros")
    if step > ui / 4:
        raise MeasureError(f"phase step {step:.3e} s is coarse for a UI of {ui:.3e} s")
    t_last = t_first + bits.size * ui
    if t_first < t[0] or t_last > t[-1]:
        raise MeasureError(
            f"bits span [{t_first:.6e}, {t_last:.6e}] but the record is "
            f"[{t[0]:.6e}, {t[-1]:.6e}]"
        )

    count = int(round(2 * ui / step))
    phases = -ui / 2 + step * np.arange(count + 1)
    times = t_first + ui * np.arange(bits.size)[:, None] + phases[None, :]
    levels = np.interp(times, t, v)
    inside = (times >= t[0]) & (times <= t[-1])
    ones = (bits == 1)[:, None] & inside
    zeros = (bits == 0)[:, None] & inside
    ones_low = np.min(np.where(ones, levels, np.inf), axis=0)
    zeros_high = np.max(np.where(zeros, levels, -np.inf), axis=0)

    # a phase that no one (or no zero) reaches inside the record counts as closed
    ones_low[~ones.any(axis=0)] = -np.inf
    zeros_high[~zeros.any(axis=0)] = np.inf

    height = ones_low - zeros_high
    best = int(np.argmax(height))
    top = height >= height[best] - _PLATEAU
    first = best
    while first > 0 and top[first - 1]:
        first -= 1
    last = best
    while last < count and top[last + 1]:
        last += 1
    phase = 0.5 * (phases[first] + phases[last])
    middle = (first + last) // 2
    centre = 0.5 * (ones_low[middle] + zeros_high[middle])

    opening = np.minimum(ones_low - threshold, threshold - zeros_high)
    is_open = opening > 0
    if is_open[0] or is_open[-1]:
        raise MeasureError(
            "eye is open at the edge of the phase span, so t_first is off by more than half a UI"
        )
    width = 0.0
    edges = np.flatnonzero(np.diff(is_open.astype(np.int8)))
    for start, stop in zip(edges[::2], edges[1::2]):
        left = phases[start] + step * _fraction(opening[start], opening[start + 1])
        right = phases[stop] + step * _fraction(opening[stop], opening[stop + 1])
        width = max(width, (right - left) / ui)

    return Eye(float(height[best]), float(width), float(phase), float(centre), phases, ones_low, zeros_high)


def _integral(t, v):
    """Running integral of the piecewise-linear record, exact at every sample."""
    return np.concatenate(([0.0], np.cumsum(0.5 * (v[1:] + v[:-1]) * np.diff(t))))


def _integral_at(t, v, running, times):
    index = np.clip(np.searchsorted(t, times, side="right") - 1, 0, t.size - 2)
    span = times - t[index]
    slope = (v[index + 1] - v[index]) / (t[index + 1] - t[index])
    return running[index] + v[index] * span + 0.5 * slope * span ** 2


def find_t_first(t, v, bits, ui, t_guess, span, step=1e-12):
    """Bit-boundary time t_first within t_guess +- span that maximises the
    correlation of v with the NRZ sequence of bits (+1 for a one, -1 for a zero).
    """
    t, v = _record(t, v)
    bits = _bits(bits)
    ui = _positive(ui, "ui")
    span = _positive(span, "span")
    step = _positive(step, "step")
    t_guess = float(t_guess)
    if bits.all() or not bits.any():
        raise MeasureError("alignment needs both ones and zeros")
    if t_guess - span < t[0] or t_guess + span + bits.size * ui > t[-1]:
        raise MeasureError(
            f"search [{t_guess - span:.6e}, {t_guess + span + bits.size * ui:.6e}] "
            f"leaves the record [{t[0]:.6e}, {t[-1]:.6e}]"
        )

    running = _integral(t, v)
    signs = 2.0 * bits - 1.0
    bounds = ui * np.arange(bits.size + 1)
    # window integrals telescope into weights on the bit boundaries
    weights = np.concatenate(([-signs[0]], signs[:-1] - signs[1:], [signs[-1]]))

    def correlation(offsets):
        offsets = np.atleast_1d(offsets)
        scores = np.empty(offsets.size)
        for first in range(0, offsets.size, 256):
            times = offsets[first:first + 256, None] + bounds[None, :]
            scores[first:first + 256] = _integral_at(t, v, running, times) @ weights
        return scores

    count = int(math.ceil(span / step))
    offsets = t_guess + step * np.arange(-count, count + 1)
    scores = correlation(offsets)
    best = int(np.argmax(scores))
    if best in (0, offsets.size - 1):
        raise MeasureError(
            f"correlation peaks at the edge of t_guess +- span ({offsets[best]:.6e} s)"
        )

    # a wide span can peak on a neighbouring bit of the wrong waveform, so the
    # match is scored against the record's own spread about its mean
    start, stop = offsets[best], offsets[best] + bits.size * ui
    level = (_integral_at(t, v, running, np.array([stop]))[0]
             - _integral_at(t, v, running, np.array([start]))[0]) / (stop - start)
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    spread = np.abs(np.interp(times, t, v) - level)
    spread = np.sum(0.5 * (spread[1:] + spread[:-1]) * np.diff(times))
    match = (scores[best] - level * ui * signs.sum()) / spread if spread > 0 else 0.0
    if match < 0.5:
        raise MeasureError(f"waveform matches the bits poorly (score {match:.2f}, 1 is ideal)")

    # golden-section refinement
    low, high = offsets[best - 1], offsets[best + 1]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        inner_low = high - ratio * (high - low)
        inner_high = low + ratio * (high - low)
        if correlation(inner_low)[0] >= correlation(inner_high)[0]:
            high = inner_high
        else:
            low = inner_low
    return float(0.5 * (low + high))


def energy(t, v, i, t_start, t_stop):
    """Energy (J) delivered by a source over [t_start, t_stop].

    ngspice counts current into the source's + terminal as positive, so the
    delivered power is -v*i. v may be a record or a constant supply voltage.
    """
    t = np.asarray(t, dtype=float)
    if np.ndim(v) == 0:
        v = np.full(t.shape, float(v))
    t, v = _record(t, v)
    _, i = _record(t, i)
    t_start, t_stop = float(t_start), float(t_stop)
    if not t_start < t_stop:
        raise MeasureError(f"window [{t_start:.6e}, {t_stop:.6e}] is empty or reversed")
    if t_start < t[0] or t_stop > t[-1]:
        raise MeasureError(
            f"window [{t_start:.6e}, {t_stop:.6e}] leaves the record [{t[0]:.6e}, {t[-1]:.6e}]"
        )

    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    power = -np.interp(times, t, v) * np.interp(times, t, i)
    return float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(times)))


def energy_per_bit(t, v, i, t_start, t_stop, ui):
    """energy over the window divided by its bits; the window must hold whole bits."""
    ui = _positive(ui, "ui")
    bits = (float(t_stop) - float(t_start)) / ui
    count = round(bits)
    if count < 1 or abs(bits - count) > 1e-6:
        raise MeasureError(f"window holds {bits:.6f} bits, not a whole number")
    return energy(t, v, i, t_start, t_stop) / count
