import numpy as np
import pytest

from lullground import lane
from lullground.lane import UI, LaneError
from lullground.step_study import LaneRun, compare_lane, edge_shift, pulse_figures, with_step

VDD = 1.2


def test_tran_line_is_replaced_and_klu_added():
    deck = "title\nr1 a 0 1k\n.tran 10p 4.000000e-08 0 10p uic\n.end"
    changed = with_step(deck, 15e-12, True)
    assert ".option klu\n.tran 1.500e-11 4.000000e-08 0 1.500e-11 uic\n.end" in changed
    assert "10p" not in changed
    assert with_step(deck, 5e-12, False, stop=2e-8).splitlines()[2] == ".tran 5.000e-12 2.000000e-08 0 5.000e-12 uic"


def test_klu_of_the_deck_is_dropped_for_the_reference():
    deck = "title\nr1 a 0 1k\n.option klu\n.tran 15p 4.000000e-08 0 15p uic\n.end"
    changed = with_step(deck, 5e-12, False)
    assert "klu" not in changed
    assert changed.count(".option klu") == 0
    assert with_step(deck, 15e-12, True).count(".option klu") == 1


@pytest.mark.parametrize("deck", ["title\n.end", "title\n.tran 10p 1n\n.tran 10p 2n\n.end"])
def test_deck_without_one_tran_line_fails(deck):
    with pytest.raises(LaneError):
        with_step(deck, 15e-12, True)


@pytest.mark.parametrize("shift", [3e-12, -3e-12])
def test_edge_shift_keeps_its_sign(shift):
    reference = np.arange(1, 6) * 1e-9
    late = edge_shift(reference, reference + shift)
    assert late == pytest.approx(np.full(5, shift), abs=1e-16)


def test_edge_shift_takes_the_nearest_edge_in_both_orders():
    reference = np.array([1e-9, 2e-9, 3e-9])
    edges = np.array([2.004e-9, 0.998e-9, 3.001e-9])
    assert edge_shift(reference, np.sort(edges)) * 1e12 == pytest.approx([-2, 4, 1], abs=1e-6)
    assert edge_shift(np.sort(edges), reference) * 1e12 == pytest.approx([2, -4, -1], abs=1e-6)


@pytest.mark.parametrize("edges", [np.array([]), np.array([1e-9, 2e-9])])
def test_edge_shift_with_missing_edges_fails(edges):
    with pytest.raises(LaneError):
        edge_shift(np.array([1e-9, 2e-9, 3e-9]), edges)


def lane_run(delay=0.0, offset=0.0, flip=None):
    """A settled run: a 1 GHz clock, a pad at 0.1 V swinging at 1 GHz, and 48 decisions."""
    t = np.arange(0, 40e-9, 1e-12)
    ck = np.arange(lane.SETTLE + 0.25e-9, 39e-9, 0.5e-9) + delay
    pad = 0.1 * np.sin(2 * np.pi * 1e9 * (t - delay) + 0.3) + offset
    bits = np.tile([0, 1, 1, 0], 12)
    if flip is not None:
        bits[flip] ^= 1
    return LaneRun(bits, ck, t, pad)


def test_lane_comparison_known_shifts():
    reference = lane_run()
    figures = compare_lane(reference, lane_run(delay=4e-12, offset=1e-3, flip=7))
    assert figures["decisions_changed"] == 1 and figures["decisions"] == 48
    assert figures["ck_edge_mean_ps"] == pytest.approx(4, abs=0.01)
    assert figures["ck_edge_max_ps"] == pytest.approx(4, abs=0.01)

    # the sine at 1 GHz moved by 4 ps and 1 mV: 2*pi*1e9*4e-12*0.1 V + 1 mV at the crossings, 1.6 ps earlier from the offset
    assert figures["pad_max_mv"] == pytest.approx(2.513 + 1, abs=0.05)
    assert figures["pad_edge_mean_ps"] == pytest.approx(4, abs=1.7)

    figures = compare_lane(reference, lane_run(delay=-4e-12))
    assert figures["ck_edge_mean_ps"] == pytest.approx(-4, abs=0.01)
    assert figures["pad_edge_mean_ps"] == pytest.approx(-4, abs=0.01)


def test_lane_comparison_with_a_missing_decision_fails():
    run = lane_run()
    short = LaneRun(run.bits[:-1], run.ck_edges, run.t, run.pad)
    with pytest.raises(LaneError):
        compare_lane(run, short)


def pulse_run(height=0.1, peak=1.2e-9, launch_word=10e-9):
    """s0 rises after the lone word, ph2 opens the window 0.3 ns later, and the pad carries a Gaussian pulse."""
    t = np.arange(0, 30e-9, 1e-12)
    s0 = np.where(t > launch_word + 1e-9, VDD, 0.0)
    ph2 = np.where((t % 2e-9) < 1e-9, VDD, 0.0)
    launch = 12e-9
    pad = 0.02 + height * np.exp(-((t - launch - peak) / 0.3e-9) ** 2)
    return t, {"v(pad_rx)": pad, "v(s0)": s0, "v(ph2)": ph2}, launch


def test_pulse_peak_and_cursors():
    t, data, launch = pulse_run()
    figures, peak_time = pulse_figures(t, data, VDD, 10e-9)
    assert peak_time == pytest.approx(1.2e-9, abs=1e-12)
    assert figures["peak_mv"] == pytest.approx(100, abs=0.01)
    assert figures["peak_ps"] == pytest.approx(1200, abs=1)
    assert figures["cursor+1_mv"] == pytest.approx(100 * np.exp(-(UI / 0.3e-9) ** 2), abs=0.01)
    assert figures["cursor-1_mv"] == pytest.approx(figures["cursor+1_mv"], abs=0.01)

    # cursors of a later pulse are taken at the reference's peak time
    t, data, _ = pulse_run(peak=1.3e-9)
    figures, _ = pulse_figures(t, data, VDD, 10e-9, peak_time)
    assert figures["peak_ps"] == pytest.approx(1300, abs=1)
    assert figures["cursor+0_mv"] == pytest.approx(100 * np.exp(-(0.1 / 0.3) ** 2), abs=0.01)


def test_pulse_without_the_lone_one_fails():
    t, data, _ = pulse_run()
    data["v(s0)"] = np.zeros_like(t)
    with pytest.raises(LaneError):
        pulse_figures(t, data, VDD, 10e-9)
