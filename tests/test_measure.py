import numpy as np
import pytest

from lullground.measure import (
    MeasureError,
    align_bits,
    compare_bits,
    crossings,
    energy,
    energy_per_bit,
    eye,
    find_t_first,
    regular_edges,
    sample,
)
from lullground.prbs import prbs7

UI = 500e-12
EDGE = 100e-12
SWING = 0.1
T0 = 3.2e-9


def nrz_knots(bits, t_first, swing=SWING, edge=EDGE, pad=3):
    """Knots of a trapezoid NRZ whose edges are centred on the bit boundaries.

    The sequence is extended periodically by pad bits on each side.
    """
    bits = np.asarray(bits)
    extended = np.concatenate((bits[-pad:], bits, bits[:pad]))
    levels = swing * (2.0 * extended - 1.0)
    start = t_first - pad * UI
    times, values = [start], [levels[0]]
    for j in range(1, len(extended)):
        boundary = start + j * UI
        times += [boundary - edge / 2, boundary + edge / 2]
        values += [levels[j - 1], levels[j]]
    times.append(start + len(extended) * UI)
    values.append(levels[-1])
    return np.array(times), np.array(values)


def nrz(bits, t_first=T0, step=1e-12, **options):
    knots, levels = nrz_knots(bits, t_first, **options)
    t = knots[0] + step * np.arange(int(round((knots[-1] - knots[0]) / step)) + 1)
    return t, np.interp(t, knots, levels)


BITS = prbs7(127)


# crossings

def test_crossings_directions():
    t = np.array([0.0, 1.0, 3.0, 4.0, 8.0])
    v = np.array([0.0, 4.0, 0.0, 2.0, 0.0])
    assert crossings(t, v, 1.0, "rise") == pytest.approx([0.25, 3.5])
    assert crossings(t, v, 1.0, "fall") == pytest.approx([2.5, 6.0])
    assert crossings(t, v, 1.0, "both") == pytest.approx([0.25, 2.5, 3.5, 6.0])
    assert crossings(t, -v, -1.0, "rise") == pytest.approx([2.5, 6.0])


def test_crossings_touch_and_exact_sample():
    t = np.arange(5.0)
    assert crossings(t, [0.0, 1.0, 0.0, 1.0, 2.0], 1.0).tolist() == [3.0]
    assert crossings(t, [2.0, 1.0, 1.0, 0.0, 0.0], 1.0, "fall").tolist() == [1.0]
    assert len(crossings(t, np.zeros(5), 1.0)) == 0


@pytest.mark.parametrize("t, v, direction", [
    ([0.0, 1.0, 2.0], [0.0, 1.0], "both"),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 2.0], "both"),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 2.0], "both"),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 2.0], "both"),
    ([0.0], [0.0], "both"),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], "up"),
])
def test_crossings_bad_input_raises(t, v, direction):
    with pytest.raises(MeasureError):
        crossings(t, v, 0.5, direction)


# sample

def test_sample_interpolates():
    t = [0.0, 1.0, 2.0, 3.0]
    v = [0.0, 1.2, 1.2, 0.0]
    assert sample(t, v, [0.4, 0.6, 2.0, 2.4, 2.6, 3.0], 0.6).tolist() == [0, 1, 1, 1, 0, 0]
    assert sample(t, v, [0.4, 0.6], 0.3).tolist() == [1, 1]


def test_sample_outside_record_raises():
    with pytest.raises(MeasureError, match="outside"):
        sample([0.0, 1.0], [0.0, 1.0], [0.5, 1.5], 0.5)
    with pytest.raises(MeasureError, match="outside"):
        sample([0.0, 1.0], [0.0, 1.0], [-0.1, 0.5], 0.5)


# bit alignment

def test_one_bit_late_is_latency_one():
    sent = prbs7(300)
    received = np.concatenate(([1], sent[:-1]))
    assert align_bits(sent, received, 20) == 1
    assert compare_bits(sent, received, 1, 0) == (0, 299)


def test_long_latency_and_junk_start():
    sent = prbs7(400)
    received = np.concatenate((np.ones(37, dtype=np.uint8), sent))
    received[:37:3] = 0
    assert align_bits(sent, received, 100) == 37
    assert compare_bits(sent, received, 37, 0) == (0, 400)


def test_flipped_bit_is_one_error():
    sent = prbs7(300)
    received = np.concatenate(([0, 0, 0], sent))
    received[3 + 150] ^= 1
    assert align_bits(sent, received, 10) == 3
    assert compare_bits(sent, received, 3, 0) == (1, 300)
    assert compare_bits(sent, received, 3, 151) == (0, 149)
    assert compare_bits(sent, received, 3, 150) == (1, 150)


def test_inverted_stream_is_no_match():
    sent = prbs7(300)
    received = 1 - np.concatenate(([0], sent))
    with pytest.raises(MeasureError, match="no latency"):
        align_bits(sent, received, 10)


def test_unrelated_stream_is_no_match():
    sent = prbs7(300)
    received = np.random.default_rng(7).integers(0, 2, 310)
    with pytest.raises(MeasureError, match="no latency"):
        align_bits(sent, received, 10)


def test_few_errors_still_align():
    sent = prbs7(200)
    received = np.concatenate(([0, 1], sent))
    received[[10, 60, 61, 150]] ^= 1
    assert align_bits(sent, received, 8) == 2
    assert compare_bits(sent, received, 2) == (4, 200)


def test_early_received_stream_is_a_negative_latency():
    sent = prbs7(300)
    received = sent[23:].copy()
    assert align_bits(sent, received, 40) == -23
    assert compare_bits(sent, received, -23) == (0, 277)
    received[100] ^= 1
    assert compare_bits(sent, received, -23, 30) == (1, 270)


@pytest.mark.parametrize("latency", [-17, 17])
def test_latency_found_on_either_side(latency):
    sent = prbs7(300)
    received = np.roll(sent, latency)
    assert align_bits(sent, received, 50) == latency


def test_alignment_needs_32_bits():
    sent = prbs7(60)
    with pytest.raises(MeasureError, match="32"):
        align_bits(sent[:31], sent, 0)
    with pytest.raises(MeasureError, match="32"):
        align_bits(sent, sent[:35], 5)
    with pytest.raises(MeasureError, match="32"):
        align_bits(sent[:36], sent, 5)
    assert align_bits(sent[:32], sent, 0) == 0
    assert align_bits(sent[:37], sent, 5) == 0


def test_search_over_a_period_is_ambiguous():
    sent = prbs7(200)
    received = np.concatenate(([1, 1], prbs7(400)))
    with pytest.raises(MeasureError, match="equally"):
        align_bits(sent, received, 130)


def test_bad_bits_raise():
    sent = prbs7(100)
    with pytest.raises(MeasureError):
        align_bits(sent, np.where(sent == 1, 2, 0), 4)
    with pytest.raises(MeasureError):
        align_bits(sent, sent, -1)
    with pytest.raises(MeasureError):
        compare_bits(sent, sent, 1.5)
    with pytest.raises(MeasureError):
        compare_bits(sent, sent, -100)
    with pytest.raises(MeasureError):
        compare_bits(sent, sent, 0, 100)
    with pytest.raises(MeasureError):
        compare_bits([], sent, 0)


# word clock

def square(t, first, period, count):
    v = np.zeros_like(t)
    for k in range(count):
        v[(t >= first + k * period) & (t < first + (k + 0.5) * period)] = 1.2
    return v


def test_regular_edges_of_a_late_clock():
    t = np.arange(0.0, 40e-9, 5e-12)
    v = square(t, 15.001e-9, 4e-9, 6)
    edges = regular_edges(t, v, 0.6, 4e-9, 20e-12)
    assert edges == pytest.approx(15.001e-9 + 4e-9 * np.arange(6), abs=3e-12)
    assert regular_edges(t, v, 0.6, 4e-9, 20e-12, 20e-9)[0] == pytest.approx(23.001e-9, abs=3e-12)


@pytest.mark.parametrize("change", ["missing", "extra", "period"])
def test_irregular_clock_raises(change):
    t = np.arange(0.0, 40e-9, 5e-12)
    v = square(t, 3.001e-9, 4e-9, 8)
    if change == "missing":
        v[(t > 10e-9) & (t < 13e-9)] = 0.0
    elif change == "extra":
        v[(t > 6e-9) & (t < 6.5e-9)] = 1.2
    else:
        v = square(t, 3.001e-9, 4.05e-9, 8)
    with pytest.raises(MeasureError, match="period"):
        regular_edges(t, v, 0.6, 4e-9, 20e-12)


def test_regular_edges_bad_input_raises():
    t = np.arange(0.0, 40e-9, 5e-12)
    with pytest.raises(MeasureError, match="edges"):
        regular_edges(t, np.zeros_like(t), 0.6, 4e-9, 20e-12)
    with pytest.raises(MeasureError):
        regular_edges(t, square(t, 3e-9, 4e-9, 8), 0.6, 0.0, 20e-12)


# eye

def test_trapezoid_eye():
    t, v = nrz(BITS)
    result = eye(t, v, BITS, T0, UI)
    assert result.height == pytest.approx(2 * SWING, abs=1e-9)
    assert result.width == pytest.approx(1.0, abs=1e-6)
    assert result.phase == pytest.approx(UI / 2, abs=0.5e-12)
    assert result.centre == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("shift", [0.02, -0.03])
def test_eye_centre_follows_an_offset(shift):
    t, v = nrz(BITS)
    result = eye(t, v + shift, BITS, T0, UI)
    assert result.centre == pytest.approx(shift, abs=1e-9)
    assert result.height == pytest.approx(2 * SWING, abs=1e-9)
    # ones or zeros cross 0 V for longer on the side the eye has moved from
    assert result.width == pytest.approx(1 - EDGE / UI * abs(shift) / SWING, abs=1e-6)


def test_eye_centre_of_unequal_levels():
    t, v = nrz(BITS)
    v = np.where(v > 0, v, 0.5 * v)
    result = eye(t, v, BITS, T0, UI)
    assert result.centre == pytest.approx(0.025, abs=1e-9)
    assert result.height == pytest.approx(1.5 * SWING, abs=1e-9)


def test_threshold_narrows_width():
    t, v = nrz(BITS)
    # ones fall below 50 mV for the first and last 25 ps of the bit
    for threshold in (0.05, -0.05):
        result = eye(t, v, BITS, T0, UI, threshold)
        assert result.width == pytest.approx(0.9, abs=1e-6)
        assert result.height == pytest.approx(2 * SWING, abs=1e-9)


@pytest.mark.parametrize("cursor", [0.02, -0.02])
def test_isi_costs_twice_its_amplitude(cursor):
    knots, levels = nrz_knots(BITS, T0)
    t = knots[0] + UI + 1e-12 * np.arange(int(round((knots[-1] - knots[0] - UI) / 1e-12)) + 1)
    v = np.interp(t, knots, levels) + cursor / SWING * np.interp(t - UI, knots, levels)
    result = eye(t, v, BITS, T0, UI)
    assert result.height == pytest.approx(2 * SWING - 2 * abs(cursor), abs=1e-9)
    # the worst one after a zero crosses at 50 ps * cursor / swing
    assert result.width == pytest.approx(1 - EDGE / 2 * abs(cursor) / SWING / UI, abs=1e-6)


@pytest.mark.parametrize("index", [5, 120])
def test_worst_bit_sets_height_early_or_late(index):
    t, v = nrz(BITS)
    ones = np.flatnonzero(BITS == 1)
    zeros = np.flatnonzero(BITS == 0)
    one = ones[np.argmin(abs(ones - index))]
    zero = zeros[np.argmin(abs(zeros - (127 - index)))]
    v = v.copy()
    v[(t > T0 + (one + 0.05) * UI) & (t < T0 + (one + 0.95) * UI)] -= 0.03
    v[(t > T0 + (zero + 0.05) * UI) & (t < T0 + (zero + 0.95) * UI)] += 0.01
    result = eye(t, v, BITS, T0, UI)
    assert result.height == pytest.approx(2 * SWING - 0.04, abs=1e-9)
    middle = np.argmin(abs(result.phases - UI / 2))
    assert result.ones_low[middle] == pytest.approx(SWING - 0.03, abs=1e-9)
    assert result.zeros_high[middle] == pytest.approx(-SWING + 0.01, abs=1e-9)


@pytest.mark.parametrize("shift, phase", [(-0.4, 0.9), (0.4, 0.1), (-0.2, 0.7)])
def test_shifted_eye_is_found_whole(shift, phase):
    t, v = nrz(BITS)
    result = eye(t, v, BITS, T0 + shift * UI, UI)
    assert result.width == pytest.approx(1.0, abs=1e-6)
    assert result.height == pytest.approx(2 * SWING, abs=1e-9)
    assert result.phase == pytest.approx(phase * UI, abs=0.5e-12)


def test_eye_beyond_half_ui_raises():
    t, v = nrz(BITS)
    with pytest.raises(MeasureError, match="half a UI"):
        eye(t, v, BITS, T0 - 0.6 * UI, UI)


def test_inverted_data_gives_closed_eye():
    t, v = nrz(BITS)
    result = eye(t, -v, BITS, T0, UI)
    assert result.width == 0.0
    assert result.height == pytest.approx(-2 * SWING, abs=1e-9)


def test_eye_bad_input_raises():
    t, v = nrz(BITS)
    with pytest.raises(MeasureError, match="ones and zeros"):
        eye(t, v, np.ones(127, dtype=np.uint8), T0, UI)
    with pytest.raises(MeasureError, match="ones and zeros"):
        eye(t, v, np.zeros(127, dtype=np.uint8), T0, UI)
    with pytest.raises(MeasureError, match="record"):
        eye(t, v, prbs7(140), T0, UI)
    with pytest.raises(MeasureError):
        eye(t, v, np.where(BITS == 1, 3, 0), T0, UI)
    with pytest.raises(MeasureError):
        eye(t, v[:-1], BITS, T0, UI)
    with pytest.raises(MeasureError):
        eye(t, v, BITS, T0, 0.0)


# bit boundary

@pytest.mark.parametrize("error", [130e-12, -170e-12])
def test_find_t_first(error):
    t_first = T0 + 0.3e-12
    t, v = nrz(BITS, t_first)
    assert find_t_first(t, v, BITS, UI, t_first + error, 200e-12) == pytest.approx(t_first, abs=0.01e-12)


def test_find_t_first_irregular_record():
    t_first = T0 + 17.4e-12
    knots, levels = nrz_knots(BITS, t_first)
    found = find_t_first(knots, levels + 0.03, BITS, UI, T0, 100e-12)
    assert found == pytest.approx(t_first, abs=0.01e-12)


def test_find_t_first_wide_span():
    t, v = nrz(BITS)
    assert find_t_first(t, v, BITS, UI, T0 + 300e-12, 600e-12) == pytest.approx(T0, abs=0.01e-12)


@pytest.mark.parametrize("span", [200e-12, 600e-12])
def test_find_t_first_inverted_raises(span):
    t, v = nrz(BITS)
    with pytest.raises(MeasureError):
        find_t_first(t, -v, BITS, UI, T0, span)


def test_find_t_first_wrong_bits_raise():
    t, v = nrz(BITS)
    with pytest.raises(MeasureError, match="poorly"):
        find_t_first(t, v, np.roll(BITS, 40), UI, T0, 600e-12)


def test_find_t_first_bad_input_raises():
    t, v = nrz(BITS)
    with pytest.raises(MeasureError, match="edge"):
        find_t_first(t, v, BITS, UI, T0 + 150e-12, 100e-12)
    with pytest.raises(MeasureError, match="record"):
        find_t_first(t, v, prbs7(140), UI, T0, 100e-12)
    with pytest.raises(MeasureError, match="ones and zeros"):
        find_t_first(t, v, np.ones(127, dtype=np.uint8), UI, T0, 100e-12)


# energy

def test_energy_constant_load():
    t = np.linspace(0.0, 10e-9, 101)
    current = np.full(t.shape, -2e-3)
    assert energy(t, 1.2, current, 2e-9, 7e-9) == pytest.approx(1.2e-11, rel=1e-12, abs=0)
    assert energy(t, np.full(t.shape, 1.2), current, 2.05e-9, 7.3e-9) == pytest.approx(
        1.2 * 2e-3 * 5.25e-9, rel=1e-12, abs=0)


def test_energy_sign_follows_source_current():
    t = np.linspace(0.0, 10e-9, 101)
    assert energy(t, 0.2, np.full(t.shape, 1e-3), 0.0, 10e-9) == pytest.approx(-2e-12, rel=1e-12, abs=0)


def test_energy_ramp_is_exact():
    t = np.linspace(0.0, 10e-9, 11)
    current = -1e-3 * t / 10e-9
    # 1.2 V * 1 mA/10 ns * (t2^2 - t1^2) / 2
    expected = 1.2 * 1e-3 / 10e-9 * ((7.5e-9) ** 2 - (2.5e-9) ** 2) / 2
    assert energy(t, 1.2, current, 2.5e-9, 7.5e-9) == pytest.approx(expected, rel=1e-12, abs=0)


def test_energy_per_bit():
    t = np.linspace(0.0, 100e-9, 1001)
    current = np.full(t.shape, -1e-3)
    assert energy_per_bit(t, 1.2, current, 10e-9, 10e-9 + 127 * UI, UI) == pytest.approx(
        1.2e-3 * UI, rel=1e-9, abs=0)


@pytest.mark.parametrize("start, stop", [(-1e-9, 5e-9), (2e-9, 11e-9), (5e-9, 5e-9), (6e-9, 5e-9)])
def test_energy_window_outside_raises(start, stop):
    t = np.linspace(0.0, 10e-9, 101)
    with pytest.raises(MeasureError):
        energy(t, 1.2, np.full(t.shape, -1e-3), start, stop)


def test_energy_bad_input_raises():
    t = np.linspace(0.0, 10e-9, 101)
    with pytest.raises(MeasureError):
        energy(t, 1.2, np.full(100, -1e-3), 1e-9, 2e-9)
    with pytest.raises(MeasureError):
        energy(t, np.full(50, 1.2), np.full(t.shape, -1e-3), 1e-9, 2e-9)
    with pytest.raises(MeasureError, match="whole"):
        energy_per_bit(t, 1.2, np.full(t.shape, -1e-3), 1e-9, 1e-9 + 3.5 * UI, UI)
