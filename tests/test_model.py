import numpy as np
import pytest
from scipy.stats import norm

from lullground import model
from lullground.model import Assumptions, Eye, ModelError
from lullground.pulse import Pulse

UI = 500e-12
STEP = 1e-12
COUNT = 500
RECORD = 101 * COUNT + 1

# Q at 1e-12, from a table of the normal distribution
Q12 = 7.0345

NONE = Assumptions(ber=1e-12, dj_ui=0.0, rj=0.0, noise=0.0, offset=0.0)


def trapezoid(amplitude=0.1):
    """Rises over half a UI, flat for half a UI and falls over half a UI, so its eye is open from 0.25 UI to 1.25 UI."""
    x = np.arange(RECORD) / COUNT
    return amplitude * np.interp(x, [0, 0.5, 1.0, 1.5], [0, 1, 1, 0], right=0.0)


def triangle(amplitude=0.1):
    """Peaks at 1 UI and spans 2 UI, so its lowest one falls by 2 amplitude a UI either side of the peak."""
    x = np.arange(RECORD) / COUNT
    return amplitude * np.clip(1 - np.abs(x - 1), 0, None)


def make(victim, aggressor=None):
    return Pulse("tt", "long" if aggressor is not None else "short", STEP, UI, victim, aggressor)


def assume(**changes):
    return Assumptions(**{**NONE.__dict__, **changes})


def test_known_eye():
    result = model.budget(make(trapezoid()), NONE)
    assert result.eye_height == pytest.approx(0.2, abs=1e-12)
    assert result.eye_width == pytest.approx(1.0, abs=1e-9)
    assert result.opening == pytest.approx(0.2, abs=1e-12)
    assert result.opening_width == pytest.approx(1.0, abs=1e-9)
    assert 0.5 * UI <= result.phase <= 1.0 * UI


def test_dj_closes_width_by_its_size():
    widths = [model.budget(make(trapezoid()), assume(dj_ui=dj)).opening_width for dj in (0.0, 0.1, 0.3)]
    assert widths[0] - widths[2] == pytest.approx(0.3, abs=1e-9)
    assert widths[0] - widths[1] == pytest.approx(0.1, abs=1e-9)


def test_rj_closes_width_by_two_q_sigma():
    sigma = 5e-12
    width = model.budget(make(trapezoid()), assume(rj=sigma)).opening_width
    assert 1.0 - width == pytest.approx(2 * Q12 * sigma / UI, rel=1e-4)
    assert model.q_factor(1e-12) == pytest.approx(Q12, abs=1e-4)


def test_jitter_on_height():
    # a window of 0.2 UI about the peak loses 0.2 of the lowest one, on both levels
    result = model.budget(make(triangle()), assume(dj_ui=0.2))
    assert result.eye_height == pytest.approx(0.2, abs=1e-12)
    assert result.opening == pytest.approx(0.2 * 0.8, abs=1e-9)
    assert result.jitter_height == pytest.approx(0.04, abs=1e-9)
    assert result.opening_width == pytest.approx(1.0 - 0.2, abs=1e-6)


@pytest.mark.parametrize("change, size", [({"offset": 15e-3}, 15e-3), ({"noise": 1e-3}, Q12 * 1e-3)])
def test_each_assumed_term_removes_twice_its_size(change, size):
    result = model.budget(make(trapezoid()), assume(**change))
    assert 0.2 - result.opening == pytest.approx(2 * size, rel=1e-4)


def test_slicer_term_removes_twice_its_size():
    result = model.budget(make(trapezoid()), NONE, slicer=4e-3)
    assert 0.2 - result.opening == pytest.approx(8e-3, abs=1e-12)
    # the width shrinks where either level comes within 4 mV of 0 V, on slopes of 0.4 V a UI
    assert result.opening_width == pytest.approx(1.0 - 2 * 4e-3 / 0.4, abs=1e-9)


def test_crosstalk_term_removes_twice_its_peak_distortion_sum():
    aggressor = np.zeros(RECORD)
    aggressor[1000] = 3e-3
    aggressor[1500] = -1e-3
    aggressor[1200] = 2e-3
    result = model.budget(make(trapezoid(), aggressor), NONE)
    assert result.crosstalk == pytest.approx(4e-3, abs=1e-15)
    assert 0.2 - result.opening == pytest.approx(8e-3, abs=1e-12)


def test_crosstalk_takes_the_worst_phase_in_either_order():
    for first, second in ((3e-3, 1e-3), (1e-3, 3e-3)):
        aggressor = np.zeros(RECORD)
        aggressor[1000] = first
        aggressor[1250] = -second
        assert model.crosstalk(aggressor, STEP, UI) == pytest.approx(3e-3, abs=1e-15)


def test_every_cursor_taken_against_the_bit():
    for sign in (1, -1):
        victim = np.zeros(RECORD)
        victim[1000] = 0.1
        victim[500] = sign * 0.02
        victim[1500] = -sign * 0.01
        eye = model.peak_distortion(victim, STEP, UI)
        at = np.argmin(np.abs(eye.phases - 1000 * STEP))
        assert eye.ones_low[at] == pytest.approx(0.07, abs=1e-12)
        assert eye.zeros_high[at] == pytest.approx(-0.07, abs=1e-12)


def test_jitter_window_picks_ones_and_zeros_apart():
    phases = np.arange(21) * 10e-12
    for order in (1, -1):
        ones = np.full(21, 0.1)
        zeros = np.full(21, -0.1)
        ones[10 - 2 * order] = 0.06
        zeros[10 + 2 * order] = -0.08
        ones[0] = ones[-1] = -0.1
        zeros[0] = zeros[-1] = 0.1
        closed = model.jittered(Eye(phases, ones, zeros), 40e-12)
        assert closed.ones_low[10] == pytest.approx(0.06)
        assert closed.zeros_high[10] == pytest.approx(-0.08)
        # a window of 20 ps reaches neither
        assert model.jittered(Eye(phases, ones, zeros), 20e-12).ones_low[10] == pytest.approx(0.1)


def test_best_phase_in_either_order():
    phases = np.arange(5) * 10e-12
    for order in (1, -1):
        ones = np.array([-0.1, 0.05, 0.02, 0.08, -0.1])[::order]
        best, height = model.best_phase(Eye(phases, ones, -ones))
        assert height == pytest.approx(0.16)
        assert best == (3 if order == 1 else 1)


def test_superposition_of_a_known_pulse():
    victim = np.zeros(RECORD)
    victim[:COUNT] = 1.0
    victim[COUNT:2 * COUNT] = 0.5
    aggressor = np.zeros(RECORD)
    aggressor[:COUNT] = 0.01
    pulse = make(victim, aggressor)
    start, aggressor_start = 2e-9, 2.2e-9
    t = start + (np.arange(6) + 0.5) * UI
    wave = model.superpose(t, pulse, [1, 0, 1], start)
    assert wave == pytest.approx([1.0, 0.5 - 1.0, -0.5 + 1.0, 0.5, 0.0, 0.0])
    both = model.superpose(t, pulse, [1, 0, 1], start, [0, 1], aggressor_start)
    # aggressor bits cover [2.2, 2.7) and [2.7, 3.2) ns
    assert both - wave == pytest.approx([-0.01, 0.01, 0.0, 0.0, 0.0, 0.0])
    assert model.superpose([start - 1e-12], pulse, [1, 0, 1], start)[0] == 0.0


def test_short_pulse_refused():
    short = trapezoid()[:100 * COUNT]
    with pytest.raises(ModelError, match="under the 100 UI"):
        model.superpose([0.0], make(short), [1], 0.0)
    with pytest.raises(ModelError, match="under the 70 UI"):
        model.budget(make(short[:70 * COUNT]), NONE)
    with pytest.raises(ModelError, match="aggressor pulse covers"):
        model.budget(make(trapezoid(), np.zeros(69 * COUNT)), NONE)


def test_bad_inputs():
    with pytest.raises(ModelError, match="between 0 and 0.5"):
        model.q_factor(0.7)
    with pytest.raises(ModelError, match="whole number"):
        model.peak_distortion(trapezoid(), 3e-12, UI * 1.001)
    with pytest.raises(ModelError, match="0 and 1"):
        model.superpose([0.0], make(trapezoid()), [1, 2], 0.0)


def test_slicer_band_and_threshold_in_either_order():
    from lullground import blocks
    assert blocks.slicer_resolution("slicer_plus_mv = 4.0\nslicer_minus_mv = -8.0\n") == pytest.approx((6e-3, -2e-3))
    assert blocks.slicer_resolution("slicer_plus_mv = 8.0\nslicer_minus_mv = -4.0\n") == pytest.approx((6e-3, 2e-3))


def test_slicer_band_that_moves_with_the_previous_decision():
    from lullground import blocks
    # the threshold after a negative decision lies below the one after a positive decision
    assert blocks.slicer_resolution("slicer_plus_mv = -6.09\nslicer_minus_mv = -5.55\n") == pytest.approx((0.27e-3, -5.82e-3))
    assert blocks.slicer_resolution("slicer_plus_mv = -5.55\nslicer_minus_mv = -6.09\n") == pytest.approx((0.27e-3, -5.82e-3))
    assert blocks.slicer_resolution("slicer_plus_mv = 3.0\nslicer_minus_mv = 9.0\n") == pytest.approx((3e-3, 6e-3))


def test_slicer_search_failures():
    from lullground import blocks
    from lullground.lane import LaneError
    from lullground.waveform import WaveformError
    with pytest.raises(WaveformError, match="not found"):
        blocks.slicer_resolution("slicer_plus_mv = 4.0\n")
    with pytest.raises(WaveformError, match="not a number"):
        blocks.slicer_resolution("slicer_plus_mv = 4.o\nslicer_minus_mv = -8.0\n")
    edge = blocks.SLICER_SPAN * 1e3
    with pytest.raises(LaneError, match="not inside"):
        blocks.slicer_resolution(f"slicer_plus_mv = {edge}\nslicer_minus_mv = -8.0\n")
    with pytest.raises(LaneError, match="not inside"):
        blocks.slicer_resolution(f"slicer_plus_mv = -8.0\nslicer_minus_mv = {-edge}\n")


def test_launch_edge_is_the_window_after_the_one():
    from lullground import blocks
    from lullground.lane import LaneError
    t = np.arange(0, 12e-9, 1e-12)
    s0 = 1.2 * ((t > 8.2e-9) & (t < 10.2e-9))
    ph2 = 1.2 * ((t % 2e-9) < 1e-9)
    shifted = 1.2 * (((t - 0.3e-9) % 2e-9) < 1e-9)
    data = {"v(s0)": s0, "v(ph2)": ph2}
    assert blocks.launch_edge(t, data, 1.2, 5e-9) == pytest.approx(10e-9, abs=1e-12)
    assert blocks.launch_edge(t, {"v(s0)": s0, "v(ph2)": shifted}, 1.2, 5e-9) == pytest.approx(8.3e-9, abs=1e-12)
    with pytest.raises(LaneError, match="never reached s0"):
        blocks.launch_edge(t, data, 1.2, 9e-9)


# pulse extraction from the block runs

def lone_bit(t, launch, low, high):
    """A level that steps from low to high at launch and back one UI later, with 50 ps edges."""
    return low + (high - low) * np.interp(t, [launch, launch + 50e-12, launch + UI, launch + UI + 50e-12], [0, 1, 1, 0])


def test_victim_pulse_is_half_the_difference():
    launch = 3e-9
    t_one = np.arange(0, 60e-9, 2e-12)
    t_zeros = np.arange(0, 60e-9, 3e-12)
    one = lone_bit(t_one, launch, -0.104, 0.096)
    zeros = np.full_like(t_zeros, -0.104)
    times = np.arange(101 * COUNT + 1) * STEP
    victim = model.victim_pulse(t_one, one, t_zeros, zeros, launch, times)
    assert victim[COUNT // 2] == pytest.approx(0.1, abs=1e-12)
    assert victim[2 * COUNT] == pytest.approx(0.0, abs=1e-12)
    assert victim[0] == pytest.approx(0.0, abs=1e-12)
    # with the runs swapped the pulse turns over
    assert model.victim_pulse(t_zeros, zeros, t_one, one, launch, times)[COUNT // 2] == pytest.approx(-0.1, abs=1e-12)


def test_aggressor_pulse_is_half_the_step_from_its_starting_level():
    launch = 1e-9
    t = np.arange(0, 55e-9, 2e-12)
    far = lone_bit(t, launch, -3e-3, 5e-3)
    times = np.arange(101 * COUNT + 1) * STEP
    aggressor = model.aggressor_pulse(t, far, launch, times)
    assert aggressor[COUNT // 2] == pytest.approx(4e-3, abs=1e-12)
    assert aggressor[3 * COUNT] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("case", ["none", "nan", "short", "lengths", "order", "late"])
def test_pulse_extraction_refuses_a_bad_run(case):
    launch = 3e-9
    t = np.arange(0, 60e-9, 2e-12)
    one = lone_bit(t, launch, -0.1, 0.1)
    zeros = np.full_like(t, -0.1)
    times = np.arange(101 * COUNT + 1) * STEP
    if case == "none":
        one = None
    elif case == "nan":
        one = one.copy()
        one[5000] = np.nan
    elif case == "short":
        t, one, zeros = t[:20000], one[:20000], zeros[:20000]
    elif case == "lengths":
        zeros = zeros[:-1]
    elif case == "order":
        t = t.copy()
        t[100], t[101] = t[101], t[100]
    elif case == "late":
        launch = -1e-9
    with pytest.raises(ModelError):
        model.victim_pulse(t, one, t, zeros, launch, times)
    with pytest.raises(ModelError):
        model.aggressor_pulse(t, one if case != "lengths" else zeros, launch if case != "late" else 0.0, times)


# cursors past the record

TAU_UI = 35


def exponential(amplitude, tau_ui=TAU_UI, start_ui=3):
    """Zero up to start_ui, then a tail of the given time constant."""
    x = np.arange(RECORD) / COUNT
    return np.where(x >= start_ui, amplitude * np.exp(-(x - start_ui) / tau_ui), 0.0)


def closed_tail(amplitude, tau_ui=TAU_UI, start_ui=3):
    """Sum over every cursor past the record at each phase, in closed form."""
    ratio = np.exp(-1 / tau_ui)
    phases = np.arange(COUNT)
    first = phases + np.ceil((RECORD - phases) / COUNT) * COUNT
    return np.abs(amplitude) * np.exp(-(first / COUNT - start_ui) / tau_ui) / (1 - ratio)


@pytest.mark.parametrize("amplitude", [0.2e-3, -0.2e-3])
def test_tail_remainder_of_an_exponential(amplitude):
    remainder = model.tail_remainder(exponential(amplitude), COUNT)
    assert remainder == pytest.approx(closed_tail(amplitude), rel=1e-9)
    # 0.43 mV a level past 101 UI, as the slow corner's pulse leaves
    assert 0.40e-3 < remainder.mean() < 0.45e-3


def test_cursor_sums_add_the_tail():
    samples = exponential(2e-3)
    inside = np.abs(np.concatenate((samples, np.zeros(-len(samples) % COUNT)))).reshape(-1, COUNT).sum(axis=0)
    assert model.cursor_sums(samples, COUNT) == pytest.approx(inside + closed_tail(2e-3), rel=1e-9)


def test_budget_prints_the_tail_and_loses_it_on_both_levels():
    victim = trapezoid() + exponential(2e-3, start_ui=2)
    result = model.budget(make(victim), NONE)
    at = int(round(result.phase / STEP)) % COUNT
    tail = closed_tail(2e-3, start_ui=2)[at]
    assert result.tail == pytest.approx(tail, rel=1e-6)
    aggressor = exponential(-1e-3)
    coupled = model.budget(make(trapezoid(), aggressor), NONE)
    worst = int(np.argmax(model.cursor_sums(aggressor, COUNT)))
    assert coupled.crosstalk_tail == pytest.approx(closed_tail(-1e-3)[worst], rel=1e-9)
    assert 0.2 - coupled.opening == pytest.approx(2 * coupled.crosstalk, abs=1e-12)


@pytest.mark.parametrize("tail", ["flat", "rising", "slow", "sign"])
def test_tail_that_does_not_decay_is_refused(tail):
    x = np.arange(RECORD) / COUNT
    samples = trapezoid()
    if tail == "flat":
        samples = samples + np.where(x > 3, 50e-6, 0.0)
    elif tail == "rising":
        samples = samples + np.where(x > 3, 1e-6 * np.exp(x / 35), 0.0)
    elif tail == "slow":
        samples = samples + exponential(2e-3, tau_ui=150)
    elif tail == "sign":
        samples = samples + np.where(x > 3, 20e-6 * np.sin(2 * np.pi * x / 40), 0.0)
    with pytest.raises(ModelError, match="does not decay"):
        model.tail_remainder(samples, COUNT)
    with pytest.raises(ModelError, match="does not decay"):
        model.budget(make(samples), NONE)


def test_short_record_with_its_remainder_gives_the_long_record_budget():
    victim = trapezoid() + exponential(0.2e-3, start_ui=2)
    aggressor = exponential(-0.1e-3, start_ui=2)
    long = model.budget(make(victim, aggressor), Assumptions())
    cut = 71 * COUNT + 1
    short = model.budget(make(victim[:cut], aggressor[:cut]), Assumptions())
    assert short.opening == pytest.approx(long.opening, abs=1e-9)
    assert short.crosstalk == pytest.approx(long.crosstalk, abs=1e-9)
    assert short.tail > 2 * long.tail > 0


def test_tail_within_the_solver_error_adds_nothing():
    samples = trapezoid() + exponential(0.5e-6, tau_ui=1000)
    assert np.all(model.tail_remainder(samples, COUNT) == 0.0)


def test_data_pulse_deck_carries_no_clock_driver():
    from pathlib import Path

    from lullground import blocks, deck
    corner = deck.Corner(Path("h"), Path("n"), Path("."), 1.14, 0.19, "slow")
    text, lone_word, stop = blocks.pulse_deck(corner, deck.ROUTES["long"], 1.6e-9, True, "pulse_one", 71)
    drivers = [line for line in text.splitlines() if line.endswith(" gr_driver")]
    assert drivers == ["xdriver s0 s1 s2 s3 ph0 ph2 ph4 ph6 en0 pad_tx vswing vdd 0 gr_driver"]
    assert "channel_long_clock" not in text
    # each odd phase drives two window gates, as in the clock driver
    gates = [line.split()[1:3] for line in text.splitlines() if "gr_driver_nand3" in line]
    inputs = [phase for pair in gates for phase in pair]
    assert sorted(inputs) == sorted(["ph1", "ph3", "ph5", "ph7"] * 2)
    assert stop == pytest.approx(lone_word + 2 * blocks.WORD + 71 * UI)


# opening at a trained phase

def lopsided(amplitude=0.1, mirrored=False):
    """Rises over 0.8 UI and falls over 0.2 UI, so its tallest phase lies away from the middle of its 0 V window."""
    x = np.arange(RECORD) / COUNT
    corners = [0.0, 0.2, 1.0] if mirrored else [0.0, 0.8, 1.0]
    return amplitude * np.interp(x, corners, [0, 1, 0], right=0.0)


TEN_MV_DJ = assume(offset=10e-3, dj_ui=0.1)


def test_opening_at_a_code_of_a_lopsided_pulse():
    # slopes 0.125 V/UI up and 0.5 V/UI down; 10 mV clears at 0.08 and 0.98 UI, less 0.05 UI of jitter each side
    # gives edges 0.13 and 0.93 UI; the 0 V window is 0 to 1 UI, its middle 0.5 UI, the best phase 0.77 UI
    # code 45 of 10 ps from 350 ps: 800 ps, 1.6 UI, image 0.6 UI
    # height 2 * 0.125 * (0.6 - 0.05) - 2 * 10 mV = 117.5 mV, margin min(0.6 - 0.13, 0.93 - 0.6) = 0.33 UI
    shape = make(lopsided())
    opening = model.opening_at(shape, 350e-12 + 45 * 10e-12, TEN_MV_DJ)
    assert opening.height == pytest.approx(0.1175, abs=1e-6)
    assert opening.margin == pytest.approx(0.33, abs=1e-5)
    assert opening.phase == pytest.approx(300e-12, abs=1e-15)
    assert (opening.start, opening.stop) == pytest.approx((65e-12, 465e-12), abs=5e-15)

    # middle of the 0 V window: 2 * 0.125 * 0.45 - 0.02 = 92.5 mV, margin 0.37 UI
    middle = model.opening_at(shape, 250e-12, TEN_MV_DJ)
    assert middle.height == pytest.approx(0.0925, abs=1e-6)
    assert middle.margin == pytest.approx(0.37, abs=1e-5)

    # best phase 0.77 UI: 2 * 0.125 * 0.72 - 0.02 = 160 mV, as the budget gives it
    result = model.budget(shape, TEN_MV_DJ)
    assert result.phase == pytest.approx(0.77 * UI, abs=1.5e-12)
    assert result.opening == pytest.approx(0.16, abs=2e-4)
    assert model.opening_at(shape, result.phase, TEN_MV_DJ).height == pytest.approx(result.opening, abs=1e-12)
    assert result.opening_width == pytest.approx(0.8, abs=1e-5)


def test_opening_at_takes_the_nearer_edge_in_either_order():
    # near the left edge 0.2 - 0.13 = 0.07 UI, near the right one 0.93 - 0.9 = 0.03 UI
    shape = make(lopsided())
    assert model.opening_at(shape, 0.2 * UI, TEN_MV_DJ).margin == pytest.approx(0.07, abs=1e-5)
    assert model.opening_at(shape, 0.9 * UI, TEN_MV_DJ).margin == pytest.approx(0.03, abs=1e-5)

    # turned round in time the edges lie at 0.07 and 0.87 UI, so 0.4 UI mirrors 0.6 UI
    mirrored = make(lopsided(mirrored=True))
    opening = model.opening_at(mirrored, 0.4 * UI, TEN_MV_DJ)
    assert opening.margin == pytest.approx(0.33, abs=1e-5)
    assert opening.height == pytest.approx(0.1175, abs=1e-6)
    assert model.opening_at(mirrored, 0.1 * UI, TEN_MV_DJ).margin == pytest.approx(0.03, abs=1e-5)


def test_opening_at_a_phase_outside_the_opening():
    # 0.1 UI: 2 * 0.125 * 0.05 - 0.02 = -7.5 mV, 0.03 UI outside; a whole UI later is the same phase
    shape = make(lopsided())
    for phase in (0.1 * UI, 1.1 * UI, -0.9 * UI):
        opening = model.opening_at(shape, phase, TEN_MV_DJ)
        assert opening.height == pytest.approx(-0.0075, abs=1e-6)
        assert opening.margin == pytest.approx(-0.03, abs=1e-5)

    # 0.95 UI: the jitter reaches the pulse's end, so only the bounded terms are left, 0.02 UI outside
    late = model.opening_at(shape, 0.95 * UI, TEN_MV_DJ)
    assert late.height == pytest.approx(-0.02, abs=1e-6)
    assert late.margin == pytest.approx(-0.02, abs=1e-5)


def test_opening_at_an_eye_that_clears_nowhere():
    # 110 mV of offset against a 100 mV peak at 0.8 UI: no phase clears, so the opening has no width there
    # and 0.05 UI of half jitter puts even the tallest phase 0.05 UI outside; its height is
    # 2 * 0.5 * (1 - 0.85) - 2 * 110 mV = -70 mV
    shape = make(lopsided())
    closed = assume(offset=110e-3, dj_ui=0.1)
    at_peak = model.opening_at(shape, 0.8 * UI, closed)
    assert at_peak.margin == pytest.approx(-0.05, abs=1e-5)
    assert at_peak.height == pytest.approx(-0.07, abs=1e-6)
    assert model.opening_at(shape, 0.5 * UI, closed).margin == pytest.approx(-0.35, abs=1e-5)
    assert model.budget(shape, closed).opening_width == 0.0


@pytest.mark.parametrize("phase", [float("nan"), float("inf"), None, "300p", True])
def test_opening_at_refuses_a_bad_phase(phase):
    with pytest.raises(ModelError, match="sampling phase"):
        model.opening_at(make(lopsided()), phase, TEN_MV_DJ)


def test_opening_at_refuses_a_bad_pulse_or_term():
    with pytest.raises(ModelError, match="under the 70 UI"):
        model.opening_at(make(lopsided()[:60 * COUNT]), 300e-12, TEN_MV_DJ)
    garbled = lopsided()
    garbled[4000] = np.nan
    with pytest.raises(ModelError, match="finite"):
        model.opening_at(make(garbled), 300e-12, TEN_MV_DJ)
    with pytest.raises(ModelError, match="not negative"):
        model.opening_at(make(lopsided()), 300e-12, assume(offset=-1e-3))
    with pytest.raises(ModelError, match="not negative"):
        model.opening_at(make(lopsided()), 300e-12, TEN_MV_DJ, slicer=-1e-3)
    with pytest.raises(ModelError, match="not be negative"):
        model.opening_at(make(lopsided()), 300e-12, assume(dj_ui=-0.1))


def test_total_jitter_of_the_specification():
    # 0.1 UI of 500 ps and 2 * 7.0345 * 2.5 ps: 85.17 ps
    assert model.total_jitter_ui(Assumptions(), UI) * UI == pytest.approx(85.17e-12, abs=0.01e-12)


# bathtub

def bathtub_q(shape, assumptions, phase_ui, threshold=0.0):
    phases, rates = model.bathtub(shape, assumptions, threshold=threshold)
    return float(norm.isf(np.interp(phase_ui * UI, phases, rates)))


def test_bathtub_of_rj_on_each_edge():
    # 10 mV clears at 0.08 and 0.98 UI, so 20 ps inside the early edge is 4 sigma of 5 ps and 15 ps
    # inside the late one 3 sigma; the jitter window moves in whole steps of 1 ps, 0.2 sigma
    shape = make(lopsided())
    rj = assume(offset=10e-3, rj=5e-12)
    assert bathtub_q(shape, rj, 0.08 + 0.04) == pytest.approx(4.0, abs=0.15)
    assert bathtub_q(shape, rj, 0.98 - 0.03) == pytest.approx(3.0, abs=0.15)


def test_bathtub_dj_moves_each_edge_by_half():
    shape = make(lopsided())
    jittered = assume(offset=10e-3, rj=5e-12, dj_ui=0.1)
    assert bathtub_q(shape, jittered, 0.08 + 0.05 + 0.04) == pytest.approx(4.0, abs=0.15)
    assert bathtub_q(shape, jittered, 0.98 - 0.05 - 0.03) == pytest.approx(3.0, abs=0.15)


def test_bathtub_of_noise_at_mid_eye():
    # at 0.5 UI the one stands 62.5 mV above 0 V and the zero as far below, so 10 mV of offset leaves
    # 52.5 mV, 10.5 times 5 mV rms
    shape = make(lopsided())
    assert bathtub_q(shape, assume(offset=10e-3, noise=5e-3), 0.5) == pytest.approx(10.5, abs=1e-6)


def test_bathtub_threshold_in_either_direction():
    # a threshold 20 mV up takes the ones' clearance to 42.5 mV, and 20 mV down the zeros' alike
    shape = make(lopsided())
    noisy = assume(noise=5e-3)
    assert bathtub_q(shape, noisy, 0.5, threshold=20e-3) == pytest.approx(8.5, abs=1e-6)
    assert bathtub_q(shape, noisy, 0.5, threshold=-20e-3) == pytest.approx(8.5, abs=1e-6)
    assert bathtub_q(shape, noisy, 0.5) == pytest.approx(12.5, abs=1e-6)


def test_bathtub_crosses_1e12_at_the_edges_of_the_opening():
    shape = make(lopsided())
    full = Assumptions(dj_ui=0.1, rj=2.5e-12, noise=1e-3, offset=10e-3)
    phases, rates = model.bathtub(shape, full)
    inside = phases[rates <= 1e-12]
    opening = model.opening_at(shape, 0.5 * UI, full)
    assert (inside[0], inside[-1]) == pytest.approx((opening.start, opening.stop), abs=1.5e-12)


def test_bathtub_of_an_eye_that_never_clears():
    phases, rates = model.bathtub(make(lopsided()), assume(offset=110e-3))
    assert np.all(rates == 0.5)


def test_bathtub_refuses_a_bad_pulse():
    garbled = lopsided()
    garbled[4000] = np.nan
    with pytest.raises(ModelError):
        model.bathtub(make(garbled))
    with pytest.raises(ModelError):
        model.bathtub(make(lopsided()[:60 * COUNT]))
