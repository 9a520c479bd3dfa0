"""benches/regulated/clock_rx.sp and benches/regulated/clock_duty.sp on behavioural receivers of known gain, swing, duty and squelch."""

import math
from pathlib import Path

import pytest
from standin_bench import run_on_standins

ROOT = Path(__file__).resolve().parent.parent
STANDINS = ROOT / "tests" / "cases" / "regulated" / "clock_standins.spice"
VDD = 1.2

# six halvings of the 48 mV from 2 mV to 50 mV leave the search within 0.75 mV above the true amplitude
SEARCH_MV = 48 / 64


def run_deck(tmp_path, deck, instance, settings=None, cell="clock_rx", vdd=VDD):
    """Run a bench as signoff does, on the stand-in cells, with the receiver instance given its
    stand-in's parameters or another stand-in cell. Returns the figures and the error lines."""
    lines = (ROOT / "benches" / "regulated" / deck).read_text().splitlines()[1:]
    for index, line in enumerate(lines):
        if line.startswith(instance + " ") and line.split()[-1] == "clock_rx":
            words = line.split()[:-1] + [cell]
            lines[index] = " ".join(words) + "".join(f" {key}={value}" for key, value in (settings or {}).items())
    _, figures, errors = run_on_standins(tmp_path, "* clock bench on stand-in cells", STANDINS, lines, vdd, timeout=600)
    return figures, errors


def threshold_mv(gain, slope):
    return math.atanh(0.8) / (slope * gain) * 1e3


def slope_for(gain, amplitude_mv):
    return math.atanh(0.8) / (gain * amplitude_mv * 1e-3)


def test_gain_and_smallest_clock(tmp_path):
    figures, _ = run_deck(tmp_path, "clock_rx.sp", "xdut", dict(gain=25, slope=slope_for(25, 12), slopeb=slope_for(25, 12)))
    assert figures["gain_1ghz"] == pytest.approx(25, rel=0.01)
    assert 12 <= figures["min_clock_mv"] <= 12 + SEARCH_MV
    assert figures["missed_edges"] == 0


def test_gain_is_not_taken_from_ck(tmp_path):
    figures, _ = run_deck(tmp_path, "clock_rx.sp", "xdut", dict(gain=12, slope=slope_for(12, 12), slopeb=slope_for(12, 12)))
    assert figures["gain_1ghz"] == pytest.approx(12, rel=0.01)
    assert 12 <= figures["min_clock_mv"] <= 12 + SEARCH_MV


# the output that needs the larger clock sets the figure, whichever it is
@pytest.mark.parametrize("ck_mv, ckb_mv", [(9, 20), (20, 9)])
def test_smallest_clock_is_set_by_the_worse_output(tmp_path, ck_mv, ckb_mv):
    figures, _ = run_deck(tmp_path, "clock_rx.sp", "xdut", dict(gain=25, slope=slope_for(25, ck_mv), slopeb=slope_for(25, ckb_mv)))
    assert 20 <= figures["min_clock_mv"] <= 20 + SEARCH_MV
    assert figures["missed_edges"] == 0


def test_receiver_without_full_swing_at_50_mv_fails(tmp_path):
    figures, _ = run_deck(tmp_path, "clock_rx.sp", "xdut", dict(gain=25, slope=slope_for(25, 80), slopeb=slope_for(25, 80)))
    assert figures["missed_edges"] >= 1


def test_receiver_that_toggles_at_the_bottom_is_flagged(tmp_path):
    figures, _ = run_deck(tmp_path, "clock_rx.sp", "xdut", dict(gain=25, slope=slope_for(25, 0.01), slopeb=slope_for(25, 0.01)))
    assert figures["missed_edges"] == 1
    assert figures["min_clock_mv"] == pytest.approx(2)


# A squelch level of 8 mV on the mean of |pad| holds the 6 mV idle sine (3.8 mV mean) and passes the
# bench's pulse clock from 8/0.82 = 9.76 mV. The 50 mV clock starts at 30.3 ns and lifts the mean past
# the level 0.24 ns after its envelope is up at 30.4 ns, on a rising edge of the pad, so ck rises at once.
def test_squelch_holds_the_idle_wire(tmp_path):
    settings = dict(gain=25, slope=slope_for(25, 1), slopeb=slope_for(25, 1), level=8e-3)
    figures, _ = run_deck(tmp_path, "clock_rx.sp", "xdut", settings)
    assert figures["idle_edges"] == 0
    assert figures["squelch_held_mv"] < 9.76 <= figures["min_clock_mv"]
    assert figures["min_clock_mv"] - figures["squelch_held_mv"] <= SEARCH_MV
    assert figures["squelch_release_ns"] == pytest.approx(0.34, abs=0.1)
    assert figures["missed_edges"] == 0


# a level under the idle sine's mean lets it through, two edges a nanosecond on each output over the
# 20.3 ns counted
def test_idle_edges_above_the_squelch_level_are_counted(tmp_path):
    settings = dict(gain=25, slope=slope_for(25, 1), slopeb=slope_for(25, 1), level=2e-3)
    figures, _ = run_deck(tmp_path, "clock_rx.sp", "xdut", settings)
    assert figures["idle_edges"] == pytest.approx(81, abs=2)


def test_receiver_without_squelch_counts_idle_edges(tmp_path):
    figures, _ = run_deck(tmp_path, "clock_rx.sp", "xdut", dict(gain=25, slope=slope_for(25, 1), slopeb=slope_for(25, 1)))
    assert figures["idle_edges"] == pytest.approx(81, abs=2)


def test_free_running_output_is_no_clock(tmp_path):
    figures, _ = run_deck(tmp_path, "clock_rx.sp", "xdut", cell="clock_rx_free")
    assert figures["missed_edges"] >= 1


def test_missing_supply_parameter_fails(tmp_path):
    figures, errors = run_deck(tmp_path, "clock_rx.sp", "xdut", dict(gain=25), vdd=None)
    assert errors
    assert "gain_1ghz" not in figures or "min_clock_mv" not in figures or figures["missed_edges"] >= 1


# A crossing 5 mV above zero on 180 ps edges of a 50 mV pad clock shortens the high time of y by
# 18 ps and lengthens that of yb by as much, which the worse of the two reports.
@pytest.mark.parametrize("offset", [0.125, -0.125])
def test_duty_error_of_a_known_crossing(tmp_path, offset):
    figures, errors = run_deck(tmp_path, "clock_duty.sp", "xclock_rx", dict(gain=25, slope=2, slopeb=2, offset=offset))
    assert errors == []
    assert figures["duty_error_ps"] == pytest.approx(18, abs=0.5)
    assert figures["missed_edges"] == 0


def test_duty_of_a_symmetric_clock(tmp_path):
    figures, errors = run_deck(tmp_path, "clock_duty.sp", "xclock_rx", dict(gain=25, slope=2, slopeb=2, offset=0))
    assert errors == []
    assert figures["duty_error_ps"] < 0.5


def test_duty_without_edges_fails(tmp_path):
    figures, _ = run_deck(tmp_path, "clock_duty.sp", "xclock_rx", dict(gain=0, slope=20, slopeb=20, offset=0.125))
    assert figures["missed_edges"] >= 1
    assert figures["duty_error_ps"] >= 1000
