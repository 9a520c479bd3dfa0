"""Budget model of the lane: peak-distortion eye of the victim's pulse, dual-Dirac jitter and bounded voltage terms.

The worst-case eye is found by peak-distortion analysis as in Casper, Haycock and Mooney, "An Accurate and
Efficient Analysis Method for Multi-Gb/s Chip-to-chip Signaling Schemes". Jitter follows the dual-Dirac model,
which closes the eye's width linearly with DJ and RJ, as in Kang et al., "BER Simulator Development for Link
Compliance Analysis", Section III.1.
"""

import dataclasses
import math

import numpy as np
from scipy import ndimage
from scipy.stats import norm

# shortest pulse record in UI after the launch edge, for superposition, which sums the record as it is,
# and for the budget, which adds the cursors past the record as the tail's remainder
MIN_RECORD_UI = 100
MIN_BUDGET_UI = 70

# the remainder is fitted to the record's last 30 UI in two halves, and trusted only for a tail
# whose time constant is 100 UI or less
TAIL_UI = 30
TAIL_MAX_TAU_UI = 100

# below 1 uV a cursor over the last 30 UI the tail has ended, and the solver's own error decides the fit
TAIL_FLOOR = 1e-6


class ModelError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Assumptions:
    ber: float = 1e-12
    dj_ui: float = 0.1
    rj: float = 2.5e-12
    noise: float = 1e-3
    offset: float = 15e-3


@dataclasses.dataclass(frozen=True)
class Eye:
    phases: np.ndarray      # s after the launch edge
    ones_low: np.ndarray    # V, lowest one at each phase
    zeros_high: np.ndarray  # V, highest zero at each phase


@dataclasses.dataclass(frozen=True)
class Budget:
    eye_height: float       # V, peak-distortion eye at its best phase, no jitter
    eye_width: float        # UI, peak-distortion eye at 0 V, no jitter
    crosstalk: float        # V on each level
    noise: float            # V on each level, Q times the rms noise
    offset: float           # V on each level
    slicer: float           # V on each level
    total_jitter: float     # UI, DJ plus 2 Q RJ
    jitter_height: float    # V of height lost to jitter at the best phase
    opening: float          # V at the best phase and the target error rate
    opening_width: float    # UI at the target error rate
    phase: float            # s after the launch edge, best phase
    tail: float             # V, victim cursors past the record at the best phase
    crosstalk_tail: float   # V, aggressor cursors past the record at its worst phase

    @property
    def bounded(self):
        return self.crosstalk + self.noise + self.offset + self.slicer


def q_factor(ber):
    if not 0 < ber < 0.5:
        raise ModelError(f"error rate {ber} must lie between 0 and 0.5")
    return float(norm.isf(ber))


def samples_per_ui(step, ui):
    count = ui / step
    if not (step > 0 and ui > 0) or abs(count - round(count)) > 1e-6 or round(count) < 4:
        raise ModelError(f"a UI of {ui} s is not a whole number of at least 4 steps of {step} s")
    return int(round(count))


def checked_pulse(samples, step, ui, name="pulse", minimum=MIN_RECORD_UI):
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or not np.all(np.isfinite(samples)):
        raise ModelError(f"the {name} must be a finite series")
    count = samples_per_ui(step, ui)
    if len(samples) - 1 < minimum * count:
        raise ModelError(f"the {name} covers {(len(samples) - 1) / count:.1f} UI, under the {minimum} UI needed")
    return samples, count


def _record(t, v, name):
    t = np.asarray(t, dtype=float) if t is not None else np.empty(0)
    v = np.asarray(v, dtype=float) if v is not None else np.empty(0)
    if t.ndim != 1 or v.shape != t.shape or len(t) < 2:
        raise ModelError(f"the {name} run needs times and levels of one length, at least two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ModelError(f"the {name} run holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise ModelError(f"the {name} run's times do not rise")
    return t, v


def _span(t, launch, times, name):
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or len(times) < 2 or np.any(np.diff(times) <= 0) or times[0] < 0:
        raise ModelError("pulse times must rise from 0 or later")
    if launch + times[0] < t[0] or launch + times[-1] > t[-1]:
        raise ModelError(f"the {name} run covers {t[0] * 1e9:.3f} to {t[-1] * 1e9:.3f} ns, not the pulse's "
                         f"{(launch + times[0]) * 1e9:.3f} to {(launch + times[-1]) * 1e9:.3f} ns")
    return launch + times


def victim_pulse(t_one, one, t_zeros, zeros, launch, times):
    """Pulse at times after launch, half the difference between a lone one and all zeros, as the driver is bipolar."""
    t_one, one = _record(t_one, one, "lone-one")
    t_zeros, zeros = _record(t_zeros, zeros, "all-zeros")
    at = _span(t_one, launch, times, "lone-one")
    _span(t_zeros, launch, times, "all-zeros")
    return 0.5 * (np.interp(at, t_one, one) - np.interp(at, t_zeros, zeros))


def aggressor_pulse(t, far, launch, times):
    """Neighbour's pulse at times after launch, half the difference between its lone one and the run's starting level.

    The run starts from its operating point with the neighbour sending zeros, so that level stands for all zeros.
    """
    t, far = _record(t, far, "aggressor")
    at = _span(t, launch, times, "aggressor")
    if launch <= t[0]:
        raise ModelError("the aggressor run starts after its lone one, so it has no starting level")
    return 0.5 * (np.interp(at, t, far) - far[0])


def tail_fit(samples, count):
    """The whole UI of a record, the second half of its last TAIL_UI at each phase, and the tail's ratio over that half.

    The ratio is that of the window's two halves, pooled over the phases, since one slow pole sets the
    decay at every phase while its sign and size differ. A silent window gives a ratio of 0.
    """
    whole = len(samples) // count
    half = TAIL_UI // 2
    if whole < TAIL_UI:
        raise ModelError(f"the pulse covers {whole} whole UI, under the {TAIL_UI} UI that its tail's fit needs")
    window = samples[(whole - 2 * half) * count:whole * count].reshape(2 * half, count)
    second = np.abs(window[half:].sum(axis=0))
    if np.abs(window).mean() < TAIL_FLOOR:
        return whole, second, 0.0
    first = np.abs(window[:half].sum(axis=0))
    ratio = second.sum() / first.sum() if first.sum() > 0 else math.inf
    tau = -half / math.log(ratio) if 0 < ratio < 1 else math.inf
    if not tau <= TAIL_MAX_TAU_UI:
        raise ModelError(f"the pulse's tail does not decay within {TAIL_MAX_TAU_UI} UI over its last {TAIL_UI} UI "
                         f"(ratio {ratio:.3g} over {half} UI), so its cursors past the record cannot be summed")
    return whole, second, ratio


def tail_remainder(samples, count):
    """Sum of |p| at each phase over the cursors past the record, from a geometric fit to its last TAIL_UI.

    Each phase adds its own second half of the fit's window times q / (1 - q), the closed form of the
    series beyond it. The cursor that a phase holds past the last whole UI is in the record already, so
    its remainder starts one UI later.
    """
    whole, second, ratio = tail_fit(samples, count)
    if ratio == 0.0:
        return np.zeros(count)
    remainder = second * ratio / (1 - ratio)
    remainder[:len(samples) - whole * count] *= ratio ** (1 / (TAIL_UI // 2))
    return remainder


def cursor_sums(samples, count):
    """Sum of |p| over every cursor at each phase of the UI, sample j standing for phases j, j + count, ...

    The cursors past the record are added as its tail's geometric remainder.
    """
    padded = np.concatenate((samples, np.zeros(-len(samples) % count)))
    return np.abs(padded).reshape(-1, count).sum(axis=0) + tail_remainder(samples, count)


def peak_distortion(samples, step, ui):
    """Worst one and worst zero at each phase from one UI before to one UI after the pulse's peak.

    A one is lowest when every other cursor subtracts from it (each bit chosen to give -|c|), and a zero
    highest when every other cursor adds to it, so ones and zeros are picked separately, cursor by cursor.
    """
    samples, count = checked_pulse(samples, step, ui, "victim pulse", MIN_BUDGET_UI)

    # causal, so zeros before the launch edge stand for the cursors there
    padded = np.concatenate((np.zeros(count), samples))
    total = cursor_sums(padded, count)
    peak = int(np.argmax(padded))
    index = np.arange(max(peak - count, 0), min(peak + count, len(padded) - 1) + 1)
    main = padded[index]
    others = total[index % count] - np.abs(main)
    ones_low = main - others
    zeros_high = -main + others
    return Eye((index - count) * step, ones_low, zeros_high)


def crosstalk(samples, step, ui):
    """Largest peak-distortion sum of the aggressor's pulse over its phase, taken on each level."""
    return crosstalk_terms(samples, step, ui)[0]


def crosstalk_terms(samples, step, ui):
    """Crosstalk on each level, and the part of it that the tail past the record adds at that phase."""
    samples, count = checked_pulse(samples, step, ui, "aggressor pulse", MIN_BUDGET_UI)
    sums = cursor_sums(samples, count)
    worst = int(np.argmax(sums))
    return float(sums[worst]), float(tail_remainder(samples, count)[worst])


def jittered(eye, total_jitter_s):
    """Worst one and worst zero over a sampling window of the total jitter centred on each phase."""
    step = eye.phases[1] - eye.phases[0]
    half = int(round(total_jitter_s / 2 / step))
    size = 2 * half + 1
    ones = ndimage.minimum_filter1d(eye.ones_low, size, mode="constant", cval=-np.inf)
    zeros = ndimage.maximum_filter1d(eye.zeros_high, size, mode="constant", cval=np.inf)
    return Eye(eye.phases, ones, zeros)


def best_phase(eye):
    height = eye.ones_low - eye.zeros_high
    best = int(np.argmax(height))
    return best, float(height[best])


def clear_span(eye, margin, threshold=0.0):
    """First and last phase in s around the tallest one where ones and zeros both clear threshold by margin.

    None where they do not clear it at the tallest phase.
    """
    opening = np.minimum(eye.ones_low - threshold, threshold - eye.zeros_high) - margin
    best, _ = best_phase(eye)
    if opening[best] <= 0:
        return None
    if opening[0] > 0 or opening[-1] > 0:
        raise ModelError("the eye is still open at the edge of the phase sweep")
    left = best
    while opening[left - 1] > 0:
        left -= 1
    right = best
    while opening[right + 1] > 0:
        right += 1
    phases = eye.phases
    start = phases[left - 1] + (phases[left] - phases[left - 1]) * (-opening[left - 1]) / (opening[left] - opening[left - 1])
    stop = phases[right] + (phases[right + 1] - phases[right]) * opening[right] / (opening[right] - opening[right + 1])
    return float(start), float(stop)


def width(eye, margin, ui, threshold=0.0):
    """Span in UI of the phases around the best one where ones and zeros both clear threshold by margin."""
    span = clear_span(eye, margin, threshold)
    return 0.0 if span is None else (span[1] - span[0]) / ui


def total_jitter_ui(assumptions, ui):
    """Dual-Dirac total jitter at the target error rate, DJ plus 2 Q RJ."""
    if assumptions.dj_ui < 0 or assumptions.rj < 0:
        raise ModelError(f"jitter must not be negative: {assumptions.dj_ui} UI DJ, {assumptions.rj} s RJ")
    return assumptions.dj_ui + 2 * q_factor(assumptions.ber) * assumptions.rj / ui


def _terms(pulse, assumptions, slicer):
    """Peak-distortion eye, bounded terms on each level and the aggressor's tail, as the budget takes them."""
    eye = peak_distortion(pulse.victim, pulse.step, pulse.ui)
    coupled, coupled_tail = crosstalk_terms(pulse.aggressor, pulse.step, pulse.ui) if pulse.aggressor is not None else (0.0, 0.0)
    terms = {"crosstalk": coupled, "noise": q_factor(assumptions.ber) * assumptions.noise, "offset": assumptions.offset,
             "slicer": slicer}
    if not all(math.isfinite(value) and value >= 0 for value in terms.values()):
        raise ModelError(f"bounded terms must be finite and not negative: {terms}")
    return eye, terms, coupled_tail


def budget(pulse, assumptions=Assumptions(), slicer=0.0):
    """Opening at the target error rate from a pulse and the bounded terms, slicer being its smallest resolvable input."""
    ui = pulse.ui
    eye, terms, coupled_tail = _terms(pulse, assumptions, slicer)
    level = sum(terms.values())
    total_jitter = total_jitter_ui(assumptions, ui)

    _, height = best_phase(eye)
    closed = jittered(eye, total_jitter * ui)
    best, jitter_height = best_phase(closed)
    open_width = width(eye, level, ui)
    count = samples_per_ui(pulse.step, ui)
    tail = tail_remainder(np.asarray(pulse.victim, dtype=float), count)[int(round(closed.phases[best] / pulse.step)) % count]
    return Budget(eye_height=height, eye_width=width(eye, 0.0, ui), total_jitter=total_jitter,
                  jitter_height=height - jitter_height, opening=jitter_height - 2 * level,
                  opening_width=max(open_width - total_jitter, 0.0), phase=float(closed.phases[best]),
                  tail=float(tail), crosstalk_tail=coupled_tail, **terms)


@dataclasses.dataclass(frozen=True)
class Opening:
    height: float           # V at the phase and the target error rate, below 0 where it is closed
    margin: float           # UI from the phase to the nearer edge of the opening, below 0 outside it
    phase: float            # s after the launch edge, the phase's image within a UI of the opening's middle
    start: float            # s, the opening's edges at the target error rate
    stop: float


def opening_at(pulse, phase, assumptions=Assumptions(), slicer=0.0):
    """Opening at one sampling phase, in s after the launch edge of the sampled bit, taken modulo one UI.

    The height is that of the jittered eye at the phase less both levels' bounded terms, as the budget
    takes it at its best phase. The edges are those of the budget's width, where both levels clear 0 V
    by the bounded terms, each moved inwards by half the total jitter. An eye that clears nowhere is
    taken as an opening of no width at its tallest phase, so its edges cross and the margin is below 0
    at every phase.
    """
    if isinstance(phase, bool) or not isinstance(phase, (int, float, np.floating, np.integer)) or not math.isfinite(phase):
        raise ModelError(f"sampling phase {phase!r} is not a finite number of seconds")
    ui = pulse.ui
    eye, terms, _ = _terms(pulse, assumptions, slicer)
    level = sum(terms.values())
    total_jitter = total_jitter_ui(assumptions, ui)

    span = clear_span(eye, level)
    if span is None:
        tallest = float(eye.phases[best_phase(eye)[0]])
        span = (tallest, tallest)
    start, stop = span[0] + total_jitter * ui / 2, span[1] - total_jitter * ui / 2

    # the image of the phase in the UI about the opening's middle, which holds the whole opening
    middle = (start + stop) / 2
    image = middle + (phase - middle + ui / 2) % ui - ui / 2
    closed = jittered(eye, total_jitter * ui)
    ones = np.interp(image, closed.phases, closed.ones_low)
    zeros = np.interp(image, closed.phases, closed.zeros_high)
    if not (math.isfinite(ones) and math.isfinite(zeros)):
        raise ModelError(f"phase {image * 1e12:.1f} ps lies beyond the eye's phase sweep")
    return Opening(height=float(ones - zeros - 2 * level), margin=float(min(image - start, stop - image) / ui),
                   phase=float(image), start=float(start), stop=float(stop))


def superpose(t, pulse, bits, start, aggressor_bits=None, aggressor_start=0.0):
    """Pad waveform at times t of the victim's bits launched from start and the aggressor's from aggressor_start.

    Bit i adds its pulse shifted by i UI, and a zero adds minus the pulse, as the driver is bipolar.
    Nothing is sent before the first bit, so the sums start there.
    """
    t = np.asarray(t, dtype=float)
    wave = _train(t, pulse.victim, pulse.step, pulse.ui, bits, start, "victim pulse")
    if aggressor_bits is not None:
        if pulse.aggressor is None:
            raise ModelError(f"the {pulse.route} route's pulse has no aggressor")
        wave += _train(t, pulse.aggressor, pulse.step, pulse.ui, aggressor_bits, aggressor_start, "aggressor pulse")
    return wave


def _train(t, samples, step, ui, bits, start, name):
    samples, count = checked_pulse(samples, step, ui, name)
    bits = np.asarray(bits)
    if bits.ndim != 1 or not np.isin(bits, (0, 1)).all():
        raise ModelError(f"bits for the {name} must be a series of 0 and 1")
    signs = 2.0 * bits - 1.0

    # on the pulse's own grid from the first bit, then interpolated
    grid = np.zeros(len(bits) * count + len(samples))
    for index, sign in enumerate(signs):
        grid[index * count:index * count + len(samples)] += sign * samples
    times = start + step * np.arange(len(grid))
    return np.interp(t, times, grid, left=0.0, right=0.0)


# bits of the long run handled at once, which keeps each table of cursors under about 7 MB at 101 UI
CHUNK_BITS = 8192


@dataclasses.dataclass(frozen=True)
class Count:
    bits: int
    errors_high: int        # threshold raised by the offset
    errors_low: int         # threshold lowered by the offset
    phase: float            # s after the launch edge of each decided bit
    aggressor_phase: float  # s after the aggressor's launch, where its peak-distortion sum is largest

    @property
    def errors(self):
        return max(self.errors_high, self.errors_low)


def _cursor_grid(samples, count):
    # a UI of zeros ahead, since the pulse is causal, and room behind for the last cursor's neighbour
    return np.concatenate((np.zeros(count), samples, np.zeros(-len(samples) % count + 2 * count)))


def _sampled(grid, count, times, step, pattern, reference):
    """Sum over cursors k of bit reference - k (from a repeating pattern, 0 sending minus the pulse) times the pulse at times + k UI."""
    cursors = len(grid) // count - 3
    position = times / step + count
    index = np.floor(position).astype(np.int64)
    if index.min() < 0 or index.max() >= 3 * count:
        raise ModelError("a jittered sampling instant lies more than a UI outside the phase's own UI")
    fraction = (position - index)[:, None]
    offsets = index[:, None] + count * np.arange(cursors)[None, :]
    values = grid[offsets] * (1 - fraction) + grid[offsets + 1] * fraction
    signs = 2.0 * pattern[(reference[:, None] - np.arange(cursors)[None, :]) % len(pattern)] - 1.0
    return np.einsum("ij,ij->i", signs, values)


def _pattern(bits, name):
    bits = np.asarray(bits)
    if bits.ndim != 1 or len(bits) == 0 or not np.isin(bits, (0, 1)).all():
        raise ModelError(f"the {name} pattern must be a series of 0 and 1")
    return bits.astype(np.int8)


def long_run(pulse, phase, bits, seed, pattern, aggressor_pattern=None, assumptions=Assumptions(), slicer=0.0,
             chunk=CHUNK_BITS):
    """Errors counted bit by bit, sampling each bit at phase after its launch edge with a jitter of its own.

    The victim sends its repeating pattern and the aggressor its own, each bit adding its pulse shifted by
    its place, as superpose does. Each bit's sampling instant moves by DJ (half the peak-to-peak either way,
    equally likely) plus Gaussian RJ, both pulses are interpolated there, and Gaussian noise is added. The
    offset is bounded, so each sample is decided against the threshold raised and lowered by it, and a
    decision counts as right only where it clears that threshold by the slicer's band. The aggressor's
    phase against the victim is not fixed, so the victim samples it at its worst phase, as the budget's
    crosstalk term does. The draws come from their own streams of the seed, so the chunk does not change them.
    """
    if isinstance(bits, (bool, np.bool_)) or not isinstance(bits, (int, np.integer)) or bits < 1:
        raise ModelError(f"bit count {bits!r} must be a whole number above 0")
    if isinstance(phase, bool) or not isinstance(phase, (int, float, np.floating, np.integer)) or not math.isfinite(phase):
        raise ModelError(f"sampling phase {phase!r} is not a finite number of seconds")
    if not (isinstance(chunk, (int, np.integer)) and chunk > 0):
        raise ModelError(f"chunk {chunk!r} must be a whole number above 0")
    samples, count = checked_pulse(pulse.victim, pulse.step, pulse.ui, "victim pulse")
    ui, step = pulse.ui, pulse.step
    pattern = _pattern(pattern, "victim")
    if not all(math.isfinite(value) and value >= 0 for value in
               (assumptions.dj_ui, assumptions.rj, assumptions.noise, assumptions.offset, slicer)):
        raise ModelError(f"jitter, noise, offset and slicer band must be finite and not negative: {assumptions}, {slicer}")

    # the phase's image in its first UI, and the bit whose launch it follows
    whole = math.floor(phase / ui)
    within = phase - whole * ui
    grid = _cursor_grid(samples, count)

    neighbour = None
    aggressor_phase = 0.0
    if aggressor_pattern is not None:
        if pulse.aggressor is None:
            raise ModelError(f"the {pulse.route} route's pulse has no aggressor")
        coupled, _ = checked_pulse(pulse.aggressor, step, ui, "aggressor pulse")
        aggressor_phase = int(np.argmax(cursor_sums(coupled, count))) * step
        neighbour = (_cursor_grid(coupled, count), _pattern(aggressor_pattern, "aggressor"))

    streams = [np.random.default_rng(stream) for stream in np.random.SeedSequence(seed).spawn(3)]
    dj_stream, rj_stream, noise_stream = streams
    errors_high = errors_low = 0
    for first in range(0, bits, chunk):
        size = min(chunk, bits - first)
        decided = np.arange(first, first + size)
        jitter = np.where(dj_stream.random(size) < 0.5, -0.5, 0.5) * assumptions.dj_ui * ui + rj_stream.normal(0.0, 1.0, size) * assumptions.rj
        noise = noise_stream.normal(0.0, 1.0, size) * assumptions.noise

        level = _sampled(grid, count, within + jitter, step, pattern, decided + whole) + noise
        if neighbour is not None:
            level += _sampled(neighbour[0], count, aggressor_phase + jitter, step, neighbour[1], decided)
        sign = 2.0 * pattern[decided % len(pattern)] - 1.0
        errors_high += int(np.count_nonzero(sign * (level - assumptions.offset) <= slicer))
        errors_low += int(np.count_nonzero(sign * (level + assumptions.offset) <= slicer))
    return Count(bits, errors_high, errors_low, float(phase), float(aggressor_phase))


# largest Q of the bathtub, an error rate of about 1e-89
BATHTUB_Q_MAX = 20.0
BATHTUB_STEPS = 60


def bathtub(pulse, assumptions=Assumptions(), slicer=0.0, threshold=0.0):
    """Error rate at each phase of the peak-distortion eye, as the rate at which that phase is an edge of the opening.

    At an error rate with factor Q a phase is open where, over every phase within half the total jitter
    (DJ plus 2 Q RJ) of it, the worst one and the worst zero clear the threshold by the bounded terms with
    Q times the noise, which is the budget's own width. The rate is taken where that Q is found by bisection.
    A phase closed at Q = 0 gets 0.5, and one still open at BATHTUB_Q_MAX gets that Q's rate.
    Returns the phases in s after the launch edge and the rates.
    """
    ui, step = pulse.ui, pulse.step
    eye, terms, _ = _terms(pulse, assumptions, slicer)
    fixed = terms["crosstalk"] + terms["offset"] + terms["slicer"]

    # refuses negative jitter
    total_jitter_ui(assumptions, ui)
    clear = np.minimum(eye.ones_low - threshold, threshold - eye.zeros_high)

    def half_window(q):
        return np.rint((assumptions.dj_ui * ui + 2 * q * assumptions.rj) / 2 / step).astype(np.int64)

    # clearance over each half window, one row per half window in steps
    widest = int(half_window(np.array([BATHTUB_Q_MAX]))[0])
    rows = [clear]
    for _ in range(widest):
        last = rows[-1]
        rows.append(np.minimum(last, np.minimum(np.concatenate(([-np.inf], last[:-1])), np.concatenate((last[1:], [-np.inf])))))
    table = np.array(rows)
    columns = np.arange(len(clear))

    def opened(q):
        return table[half_window(q), columns] - fixed - q * assumptions.noise > 0

    low, high = np.zeros(len(clear)), np.full(len(clear), BATHTUB_Q_MAX)
    at_zero, at_top = opened(low), opened(high)
    for _ in range(BATHTUB_STEPS):
        middle = (low + high) / 2
        inside = opened(middle)
        low, high = np.where(inside, middle, low), np.where(inside, high, middle)
    q = np.where(at_top, BATHTUB_Q_MAX, np.where(at_zero, low, 0.0))
    return eye.phases, norm.sf(q)
