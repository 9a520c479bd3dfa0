import numpy as np
import pytest

from lullground import bathtubplot
from lullground.bathtubplot import PlotError
from lullground.pulse import Pulse

UI = 500e-12
FIRST = 0.1e-9


def record(delay, wobble, bits=64, after=0.0):
    """A launch phase rising every 2 UI from FIRST and a pad that crosses 0 V delay plus wobble[j % len] after launch j."""
    t = np.arange(0, (bits + 4) * UI, 1e-12)
    rises = FIRST + np.arange(0, bits + 4, 2) * UI
    edges = np.sort(np.concatenate((rises - 10e-12, rises + 10e-12, rises + UI - 10e-12, rises + UI + 10e-12)))
    launch = np.interp(t, edges, np.resize([0.0, 1.2, 1.2, 0.0], len(edges)), left=0.0)
    crossings = FIRST + np.arange(bits) * UI + delay + np.resize(np.asarray(wobble), bits)
    middles = (crossings[:-1] + crossings[1:]) / 2
    levels = np.where(np.arange(len(middles)) % 2 == 0, 0.1, -0.1)
    points = np.sort(np.concatenate((crossings, middles)))
    values = np.zeros(len(points))
    values[1::2] = levels
    pad = np.interp(t, points, values, left=-0.1, right=0.0)
    return t, pad, launch


def test_edges_of_a_known_crossing_spread():
    # crossings 280 to 330 ps after launch: the eye opens at 330 ps and closes at 280 + 500 ps
    t, pad, launch = record(300e-12, [-20e-12, 0.0, 30e-12])
    left, right = bathtubplot.pad_edges(t, pad, launch, 2e-9)
    assert (left, right) == pytest.approx((330e-12, 780e-12), abs=0.5e-12)


def test_edges_of_a_spread_across_a_ui_boundary():
    # 470 to 520 ps after launch is 470 to 500 and 0 to 20 ps modulo a UI, gathered about 495 ps
    t, pad, launch = record(490e-12, [-20e-12, 0.0, 30e-12])
    left, right = bathtubplot.pad_edges(t, pad, launch, 2e-9)
    assert (left, right) == pytest.approx((520e-12, 970e-12), abs=0.5e-12)


@pytest.mark.parametrize("middle, expected", [(1.25e-9, (830e-12, 1280e-12)), (1.4e-9, (1330e-12, 1780e-12))])
def test_edges_moved_to_hold_the_middle(middle, expected):
    assert bathtubplot.around((330e-12, 780e-12), middle) == pytest.approx(expected, abs=1e-18)


def test_wrapped_phase_lies_within_half_a_ui():
    assert bathtubplot.wrapped(244e-12, 1.25e-9) == pytest.approx(1.244e-9)
    assert bathtubplot.wrapped(10e-12, 1.25e-9) == pytest.approx(1.01e-9)
    assert bathtubplot.wrapped(490e-12, 1.25e-9) == pytest.approx(1.49e-9)


def test_bad_records_are_refused():
    t, pad, launch = record(300e-12, [0.0])
    with pytest.raises(PlotError, match="does not toggle"):
        bathtubplot.pad_edges(t, pad, np.zeros_like(t), 2e-9)
    with pytest.raises(PlotError, match="fewer than twice"):
        bathtubplot.pad_edges(t, np.full_like(t, 0.05), launch, 2e-9)
    # crossings a fifth of a UI apart over four fifths of it
    _, closed, _ = record(300e-12, [-100e-12, 0.0, 100e-12, 200e-12])
    with pytest.raises(PlotError, match="closed"):
        bathtubplot.pad_edges(t, closed, launch, 2e-9)


def test_counted_errors_either_side_of_a_known_edge():
    # 50 mV from 0.5 to 1.5 UI: at 0.3 UI every change of bit fails, at 1.0 UI none does, jitter and offset included
    x = np.arange(101 * 500 + 1) / 500
    shape = Pulse("synthetic", "short", 1e-12, UI, np.where((x >= 0.5) & (x < 1.5), 0.05, 0.0), None)
    phases, errors = bathtubplot.counted(shape, 0.3 * UI, 1.0 * UI, 0.0, bits=127 * 20, step=0.7 * UI)
    assert phases == pytest.approx([0.3 * UI, 1.0 * UI])
    assert list(errors) == [64 * 20, 0]
