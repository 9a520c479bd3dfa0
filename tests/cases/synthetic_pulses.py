"""Synthetic pulse responses for the link and logic test cases; run it to write the .pulse files beside it."""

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


def narrow_eye():
    # an echo of equal height one UI less 5 ps later leaves a 13 ps eye, where the bit and its own echo overlap
    step = 2.5e-12
    t = np.arange(12 * 200) * step
    launch = 120e-12
    body = edge(t, launch, 2e-12) - edge(t, launch + UI, 2e-12)
    echo = edge(t, launch + 0.99 * UI, 2e-12) - edge(t, launch + 1.99 * UI, 2e-12)
    return Pulse("synthetic", "short", step, UI, np.round(0.1 * body + 0.1 * echo, 7), None)


if __name__ == "__main__":
    folder = Path(__file__).resolve().parent
    write(folder / "long_synthetic.pulse", long_route())
    write(folder / "short_synthetic.pulse", short_route())
    write(folder / "narrow_synthetic.pulse", narrow_eye())
