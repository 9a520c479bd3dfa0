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

# shortest pulse record, in UI after the launch edge
MIN_RECORD_UI = 100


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


def checked_pulse(samples, step, ui, name="pulse"):
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or not np.all(np.isfinite(samples)):
        raise ModelError(f"the {name} must be a finite series")
    count = samples_per_ui(step, ui)
    if len(samples) - 1 < MIN_RECORD_UI * count:
        raise ModelError(f"the {name} covers {(len(samples) - 1) / count:.1f} UI, under the {MIN_RECORD_UI} UI needed")
    return samples, count


def cursor_sums(samples, count):
    """Sum of |p| over every cursor at each phase of the UI, sample j standing for phases j, j + count, ..."""
    padded = np.concatenate((samples, np.zeros(-len(samples) % count)))
    return np.abs(padded).reshape(-1, count).sum(axis=0)


def peak_distortion(samples, step, ui):
    """Worst one and worst zero at each phase from one UI before to one UI after the pulse's peak.

    A one is lowest when every other cursor subtracts from it (each bit chosen to give -|c|), and a zero
    highest when every other cursor adds to it, so ones and zeros are picked separately, cursor by cursor.
    """
    samples, count = checked_pulse(samples, step, ui, "victim pulse")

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
    samples, count = checked_pulse(samples, step, ui, "aggressor pulse")
    return float(cursor_sums(samples, count).max())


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


def width(eye, margin, ui, threshold=0.0):
    """Span in UI of the phases around the best one where ones and zeros both clear threshold by margin."""
    opening = np.minimum(eye.ones_low - threshold, threshold - eye.zeros_high) - margin
    best, _ = best_phase(eye)
    if opening[best] <= 0:
        return 0.0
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
    return float((stop - start) / ui)


def budget(pulse, assumptions=Assumptions(), slicer=0.0):
    """Opening at the target error rate from a pulse and the bounded terms, slicer being its smallest resolvable input."""
    q = q_factor(assumptions.ber)
    ui = pulse.ui
    eye = peak_distortion(pulse.victim, pulse.step, ui)

    # bounded terms, each on both inner levels
    terms = {"crosstalk": crosstalk(pulse.aggressor, pulse.step, ui) if pulse.aggressor is not None else 0.0,
             "noise": q * assumptions.noise, "offset": assumptions.offset, "slicer": slicer}
    if min(terms.values()) < 0 or assumptions.dj_ui < 0 or assumptions.rj < 0:
        raise ModelError(f"bounded terms and jitter must not be negative: {terms}")
    level = sum(terms.values())

    # dual-Dirac total jitter at the target rate
    total_jitter = assumptions.dj_ui + 2 * q * assumptions.rj / ui

    _, height = best_phase(eye)
    closed = jittered(eye, total_jitter * ui)
    best, jitter_height = best_phase(closed)
    open_width = width(eye, level, ui)
    return Budget(eye_height=height, eye_width=width(eye, 0.0, ui), total_jitter=total_jitter,
                  jitter_height=height - jitter_height, opening=jitter_height - 2 * level,
                  opening_width=max(open_width - total_jitter, 0.0), phase=float(closed.phases[best]), **terms)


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
