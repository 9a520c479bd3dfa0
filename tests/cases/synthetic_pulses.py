"""Synthetic pulse responses for the link and logic test cases; run it to write the .pulse files beside it.

Every .pulse file in this folder whose corner is synthetic is generated here.
"""

from pathlib import Path

import numpy as np
from scipy.special import ndtr

from lullground.pulse import Pulse, write

UI = 500e-12
STEP = 5e-12
RECORD_UI = 30


def edge(t, at, sigma):
    return ndtr((t - at) / sigma)


def long_route():
    # a lossy, terminated line: 104 mV of cursor, slow edges and a decaying post-cursor tail
    t = np.arange(RECORD_UI * 100) * STEP
    launch = 300e-12
    body = edge(t, launch, 70e-12) - edge(t, launch + UI, 70e-12)
    tail = (t > launch + UI) * np.exp(-(t - launch - UI) / 300e-12) * edge(t, launch + UI, 70e-12)
    victim = 0.090 * body + 0.018 * tail

    # far-end crosstalk follows the aggressor's slope, 6 mV at its peak
    slope = np.gradient(edge(t, launch + 20e-12, 60e-12) - edge(t, launch + 20e-12 + UI, 60e-12))
    aggressor = -0.006 * slope / np.max(np.abs(slope))
    return Pulse("synthetic", "long", STEP, UI, np.round(victim, 7), np.round(aggressor, 7))


def short_route():
    # an open short line with fast edges and one reflection, so its crossing is under 10 ps wide
    t = np.arange(RECORD_UI * 100) * STEP
    launch = 120e-12
    body = edge(t, launch, 20e-12) - edge(t, launch + UI, 20e-12)
    echo = edge(t, launch + UI, 20e-12) - edge(t, launch + 2 * UI, 20e-12)
    victim = 0.190 * body + 0.050 * echo
    return Pulse("synthetic", "short", STEP, UI, np.round(victim, 7), None)


def narrow_eye(echo_ui=0.99):
    # an echo of equal height echo_ui later leaves an eye where the bit and its own echo overlap, 13 ps wide at 0.99
    step = 2.5e-12
    t = np.arange(12 * 200) * step
    launch = 120e-12
    body = edge(t, launch, 2e-12) - edge(t, launch + UI, 2e-12)
    echo = edge(t, launch + echo_ui * UI, 2e-12) - edge(t, launch + (1 + echo_ui) * UI, 2e-12)
    return Pulse("synthetic", "short", step, UI, np.round(0.1 * body + 0.1 * echo, 7), None)


def lopsided():
    # a slow rise and a sharp fall, as at the slow corner, so the eye is tallest about 110 ps after the middle
    # of its zero-threshold window; 72 UI long for the budget model
    t = np.arange(72 * 100 + 1) * STEP
    launch = 300e-12
    rise = edge(t, launch, 30e-12) * (1 - np.exp(-np.clip(t - launch, 0, None) / 200e-12))
    body = rise * (1 - edge(t, launch + UI, 30e-12))
    tail = edge(t, launch + UI, 30e-12) * np.exp(-np.clip(t - launch - UI, 0, None) / 800e-12)
    victim = 0.085 * body + 0.017 * tail

    slope = np.gradient(edge(t, launch + 20e-12, 60e-12) - edge(t, launch + 20e-12 + UI, 60e-12))
    aggressor = -0.006 * slope / np.max(np.abs(slope))
    return Pulse("synthetic", "long", STEP, UI, np.round(victim, 7), np.round(aggressor, 7))


if __name__ == "__main__":
    folder = Path(__file__).resolve().parent
    write(folder / "long_synthetic.pulse", long_route())
    write(folder / "short_synthetic.pulse", short_route())
    write(folder / "narrow_synthetic.pulse", narrow_eye())
    write(folder / "window_synthetic.pulse", narrow_eye(0.9))
    write(folder / "lopsided_synthetic.pulse", lopsided())
