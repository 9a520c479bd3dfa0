import json

import numpy as np
import pytest

from lullground import link
from lullground.prbs import prbs7
from lullground.pulse import Pulse, write

UI = 500e-12
STEP = 10e-12


def trapezoid(aggressor=None):
    # 100 mV from 100 ps to 600 ps after launch, 20 ps ramps, nothing after
    t = np.arange(300) * STEP
    victim = 0.1 * np.clip((t - 90e-12) / 20e-12, 0, 1) * np.clip((610e-12 - t) / 20e-12, 0, 1)
    return Pulse("test", "long", STEP, UI, victim, aggressor)


def two_taps():
    # 100 mV at one UI after launch and 20 mV one UI later, so code 0 at 500 ps reads both
    t = np.arange(300) * STEP
    victim = np.interp(t, [0, 400e-12, 500e-12, 600e-12, 1000e-12, 1100e-12], [0, 0, 0.1, 0.06, 0.02, 0])
    return Pulse("test", "long", STEP, UI, victim, None)


def make(shape, **changes):
    data = dict(pulse="unused", route=shape.route, tx_enabled=True, offset_even_mv=0.0, offset_odd_mv=0.0,
                trim_step_mv=2.71, phase0_s=500e-12, step_s=10e-12, latency_s=12e-9)
    data.update(changes)
    return link.Link(link.params_from(data, pulse_data=shape))


def run(line, words, trims=(0, 0), dly=0):
    received = []
    for word in words:
        line.send(word, True)
        received.append(line.receive(dly, *trims))
    return received


def test_known_bits_give_known_levels():
    line = make(two_taps())
    bits = [1, 1, 0, 1, 0, 0, 1, 1]
    line.send(sum(bit << n for n, bit in enumerate(bits)), True)
    symbols = [2 * bit - 1 for bit in bits]
    for sample in range(1, 8):
        expected = 0.1 * symbols[sample] + 0.02 * symbols[sample - 1]
        assert line.pad(sample, 0) == pytest.approx(expected, abs=1e-12)

    # code 10 samples 100 ps later, where only the falling first tap of 60 mV is left
    for sample in range(8):
        assert line.pad(sample, 10) == pytest.approx(0.06 * symbols[sample], abs=1e-12)


def test_decisions_follow_threshold_and_slicer():
    # 120, 80, -80 and -120 mV levels against a 100 mV threshold on the even slicer only
    line = make(two_taps(), offset_even_mv=-100.0, offset_odd_mv=0.0, rx_latency_words=3)
    pattern = prbs7(8 * 40)
    words = [int(sum(int(bit) << n for n, bit in enumerate(pattern[8 * w:8 * w + 8]))) for w in range(40)]
    received = run(line, words)
    bits = np.array([(word >> n) & 1 for word in received[10:] for n in range(8)])
    sent = np.array([(word >> n) & 1 for word in words for n in range(8)])

    # sample k sees bit k on its main tap, and the 20 mV tap on bit k - 1
    samples = 8 * (10 - 3) + np.arange(len(bits))
    main, post = sent[samples], sent[samples - 1]
    even = samples % 2 == 0
    assert np.array_equal(bits[even], (main & post)[even])
    assert np.array_equal(bits[~even], main[~even])


def test_trim_sign():
    assert link.trim_code(0b100011) == 3
    assert link.trim_code(0b000011) == -3
    assert link.trim_bits(-3) == 0b000011 and link.trim_bits(3) == 0b100011
    line = make(two_taps(), offset_even_mv=10.0, offset_odd_mv=10.0)

    # at a grounded pad a positive code raises the threshold past the offset, a negative one does not
    assert line.decide(-1, 0, 3, 3, True)
    assert not line.decide(-1, 0, 4, 4, True)
    assert line.decide(-1, 0, -4, -4, True)
    assert line.decide(-2, 0, 3, -31, True) and not line.decide(-2, 0, 4, -31, True)


def test_trim_change_reaches_the_logic_after_the_latency():
    line = make(two_taps(), offset_even_mv=10.0, offset_odd_mv=10.0, latency_s=12e-9)
    # the code read at word 6 acts from 20 ns, so q7 of word 8 (32 ns) is the first decision to carry it
    trims = [0] * 6 + [link.trim_bits(31)] * 8
    received = [line.receive(0, trim, trim) for trim in trims]
    assert received[:8] == [0xFF] * 8
    assert received[8] == 0x7F
    assert received[9:] == [0x00] * 5


def test_delay_lines_decode():
    for code in range(128):
        assert link.delay_code(link.delay_lines(code)) == code
    assert link.delay_lines(5) == 0b11111
    assert link.delay_lines(127) == (1 << 127) - 1
    with pytest.raises(link.LinkError, match="not in 0..127"):
        link.delay_lines(128)

    # a gap, a line beyond th126, a top line alone and a sign are no thermometer
    for lines in (0b101, 1 << 127, (1 << 128) - 1, 1 << 126, 0b110, -1):
        with pytest.raises(link.LinkError, match="thermometer"):
            link.delay_code(lines)


def sweep_runs(phase0):
    line = make(trapezoid(), phase0_s=phase0, step_s=12e-12, offset_even_mv=0.5, offset_odd_mv=0.5)
    return line.sweep(0, 0)


def test_sweep_edges_and_slips():
    # crossings at codes 8, 49.67 and 91.33: a failing code, then slips between passing codes
    sweep = sweep_runs(4e-12)
    assert not sweep.passing[8] and sweep.passing[7] and sweep.passing[9]
    assert sweep.passing[49] and sweep.passing[50] and sweep.cursor[49] != sweep.cursor[50]
    assert sweep.runs() == [(9, 49), (50, 91)]
    assert sweep.centres() == [70.5]

    # the same eyes with the wider one first
    sweep = sweep_runs(-4e-12)
    assert sweep.runs() == [(9, 50), (51, 91)]
    assert sweep.centres() == [29.5]


def test_window_at_code_zero_is_not_joined():
    # code 0 and code 127 are inside eyes, and only the run between them is bounded
    line = make(trapezoid(), phase0_s=300e-12, step_s=12e-12, offset_even_mv=0.5, offset_odd_mv=0.5)
    sweep = line.sweep(0, 0)
    assert sweep.passing[0] and sweep.passing[127]
    first, last = sweep.runs()[0]
    assert first > 0 and last < 127
    assert all(first > 0 and last < 127 for first, last in sweep.runs())


def test_dead_driver_fails_every_code():
    line = make(trapezoid(), tx_enabled=False, offset_even_mv=-0.5, offset_odd_mv=-0.5)
    assert not line.sweep(0, 0).passing.any()
    assert line.sweep_timeout(0, 0) is True
    assert make(trapezoid()).sweep_timeout(0, 0) is False


def test_trim_expectations():
    line = make(trapezoid(), offset_even_mv=30.0)
    assert line.trim_expected(30.0) == [11, 12]
    assert line.trim_expected(-30.0) == [-12, -11]
    assert line.trim_expected(120.0) == []
    assert line.trim_timeout(120.0) is True and line.trim_timeout(-120.0) is True
    assert line.trim_timeout(30.0) is False


def test_parameter_file(tmp_path):
    write(tmp_path / "p.pulse", trapezoid())
    data = dict(pulse="p.pulse", route="long", tx_enabled=True, offset_even_mv=-3.66, offset_odd_mv=1.0,
                trim_step_mv=2.71, phase0_s=300e-12, step_s=12e-12, latency_s=12e-9)
    good = tmp_path / "good.json"
    good.write_text(json.dumps(data))
    params = link.read_params(good)
    assert params.offset_even_mv == -3.66 and params.pulse.route == "long"

    def fails(text, match):
        path = tmp_path / "bad.json"
        path.write_text(text)
        with pytest.raises(link.LinkError, match=match):
            link.read_params(path)

    with pytest.raises(link.LinkError, match="no such file"):
        link.read_params(tmp_path / "none.json")
    fails(json.dumps(data)[:-5], "not valid JSON")
    fails(json.dumps({key: value for key, value in data.items() if key != "step_s"}), "lacks step_s")
    fails(json.dumps(dict(data, step_s="12p")), "step_s must be a finite number")
    fails(json.dumps(dict(data, tx_enabled=1)), "tx_enabled must be a bool")
    fails(json.dumps(dict(data, offset_mv=1.0)), "unknown keys offset_mv")
    fails(json.dumps(dict(data, route="short")), "pulse is of the long route")
    fails(json.dumps(dict(data, pulse="none.pulse")), "no such file")
    fails(json.dumps(dict(data, rx_latency_words=1)), "not causal")
    (tmp_path / "cut.pulse").write_text("\n".join((tmp_path / "p.pulse").read_text().splitlines()[:100]))
    fails(json.dumps(dict(data, pulse="cut.pulse")), "truncated")


def sweep_of(runs):
    # each run samples its own bit, so adjacent runs meet at a slip
    margin = -np.ones(128)
    cursor = np.zeros(128, dtype=int)
    for index, (first, last) in enumerate(runs):
        margin[first:last + 1] = 1
        cursor[first:last + 1] = index
    return link.Sweep(margin, cursor)


def test_delay_targets_span_both_readings(monkeypatch):
    line = make(trapezoid())
    readings = {True: sweep_of([(20, 56), (61, 98)]), False: sweep_of([(18, 59), (60, 99)])}
    monkeypatch.setattr(line, "sweep", lambda even, odd, worst=True: readings[worst])

    # each edge lies between its readings: 18..20 and 56..59 for the first eye
    assert line.delay_targets(0, 0) == [(37.0, 39.5), (79.0, 80.0)]

    # an eye narrower at its best than another at its worst is no target, in either order
    readings[True], readings[False] = sweep_of([(20, 50), (61, 98)]), sweep_of([(18, 52), (59, 99)])
    assert line.delay_targets(0, 0) == [(78.5, 80.0)]
    readings[True], readings[False] = sweep_of([(10, 50), (61, 90)]), sweep_of([(9, 51), (60, 91)])
    assert line.delay_targets(0, 0) == [(29.5, 30.5)]


def test_crosstalk_peak_folds_the_aggressor_by_phase():
    # 10 mV at 50 ps after each of three UI and -4 mV at 250 ps of the second, so the folded peak is 30 mV at 50 ps
    aggressor = np.zeros(300)
    aggressor[[5, 55, 105]] = 0.01
    aggressor[75] = -0.004
    assert make(trapezoid(aggressor)).crosstalk_peak() == pytest.approx(0.03, abs=1e-12)
    aggressor[75] = -0.04
    assert make(trapezoid(aggressor)).crosstalk_peak() == pytest.approx(0.04, abs=1e-12)
    assert make(trapezoid()).crosstalk_peak() == 0.0


def tent(**changes):
    # 100 mV at one UI after launch, falling to 0 a UI either side, so the eye is 2t/5 - 100 mV at t ps in its
    # first half and 300 - 2t/5 in its second, open from 250 to 750 ps
    t = np.arange(400) * STEP
    victim = np.interp(t, [0, 500e-12, 1000e-12], [0, 0.1, 0])
    data = dict(trim_step_mv=4.0, phase0_s=3e-12, step_s=10e-12, window=10)
    data.update(changes)
    return make(Pulse("test", "long", STEP, UI, victim, None), **data)


def test_shifted_saturates_at_the_ends():
    assert link.shifted(link.trim_bits(5), 3) == (link.trim_bits(8), False)
    assert link.shifted(link.trim_bits(5), -9) == (link.trim_bits(-4), False)
    assert link.shifted(link.trim_bits(-12), -20) == (link.trim_bits(-31), True)
    assert link.shifted(link.trim_bits(20), 19) == (link.trim_bits(31), True)
    assert link.shifted(link.trim_bits(0), 31) == (link.trim_bits(31), False)

    # no shift leaves even a code of +0 as it is
    assert link.shifted(0b100000, 0) == (0b100000, False)


def test_margin_of_a_known_eye():
    # at h codes of 4 mV the eye passes from 250 + 10 h to 750 - 10 h ps, sampled at 3 + 10 c ps
    line = tent()
    band = line.band(0, 0, 20)
    assert band.runs()[:1] == [(45, 54)]
    assert line.margin_search(0, 0, 10) == (20, [16, 24, 20, 22, 21])
    assert line.margin_targets(0, 0) == [(20, [(49.5, 49.5), (99.5, 99.5)])]

    # a window of 11 codes ends one step lower, and 12 codes at 19
    assert line.margin_search(0, 0, 11)[0] == 19
    assert line.margin_search(0, 0, 12)[0] == 19
    assert line.margin_search(0, 0, 13)[0] == 18

    # an eye narrower than the window at every h is a narrow eye, centred at the zero threshold
    assert tent(window=15).margin_targets(0, 0, 60) == [(0, [(49.5, 49.5), (99.5, 99.5)])]


def test_margin_is_kept_with_saturated_thresholds():
    # trimmed to -12 and +20, whose thresholds stop at -31 and +31 from h = 19 and h = 12
    plain = tent()
    far = tent(offset_even_mv=-48.0, offset_odd_mv=80.0)
    even, odd = link.trim_bits(-12), link.trim_bits(20)
    assert far.margin_targets(even, odd) == plain.margin_targets(0, 0)
    assert far.margin_saturation(even, odd) is True
    assert plain.margin_saturation(0, 0) is False

    # a threshold trimmed to +4 passes the range when the search tries 28
    assert tent().margin_search(0, 0, 1) == (24, [16, 24, 28, 26, 25])
    assert tent(offset_even_mv=16.0).margin_saturation(link.trim_bits(4), 0, 1) is True
    assert tent(offset_even_mv=12.0).margin_saturation(link.trim_bits(3), 0, 1) is False


def test_margin_range_in_either_order(monkeypatch):
    line = tent()
    for readings in ({True: 17, False: 19}, {True: 19, False: 17}):
        monkeypatch.setattr(line, "margin_search", lambda even, odd, window, worst=True: (readings[worst], []))
        assert [shift for shift, _ in line.margin_targets(0, 0)] == [17, 18, 19]


def test_trim_expected_keeps_the_nearer_code():
    # 30 mV sits 0.19 mV above code 11 and 2.52 mV below code 12, and 31.9 mV is nearer 12
    noisy = make(trapezoid(), noise_mv=1.0)
    assert noisy.trim_expected(30.0) == [11]
    assert noisy.trim_expected(-30.0) == [-11]
    assert noisy.trim_expected(31.9) == [12]
    assert noisy.trim_expected(-31.9) == [-12]
    assert noisy.trim_expected(120.0) == []

    # with no noise both counts are full, so either neighbour may be kept, unless one code lands on the offset
    quiet = make(trapezoid())
    assert quiet.trim_expected(30.0) == [11, 12]
    assert quiet.trim_expected(11 * 2.71) == [11]

    # crosstalk of 10 and 30 mV at delay code 5 spreads the counts, and code 0 samples none of it
    aggressor = np.zeros(300)
    aggressor[[5, 55, 105]] = 0.01
    coupled = make(trapezoid(aggressor), noise_mv=1.0)
    assert coupled.trim_expected(30.0, 5) == [11, 12]
    assert coupled.trim_expected(30.0, 0) == [11]


def test_window_key(tmp_path):
    write(tmp_path / "p.pulse", trapezoid())
    data = dict(pulse="p.pulse", route="long", tx_enabled=True, offset_even_mv=0.0, offset_odd_mv=0.0,
                trim_step_mv=2.71, phase0_s=300e-12, step_s=12e-12, latency_s=12e-9)
    path = tmp_path / "w.json"
    path.write_text(json.dumps(data))
    assert link.read_params(path).window == 6
    path.write_text(json.dumps(dict(data, window=15)))
    assert link.read_params(path).window == 15
    for window, match in ((0, "not in 1..15"), (16, "not in 1..15"), ("6", "whole number"), (6.0, "whole number")):
        path.write_text(json.dumps(dict(data, window=window)))
        with pytest.raises(link.LinkError, match=match):
            link.read_params(path)


def test_targets_of_a_run_that_only_the_loose_reading_sees():
    # with no strict run inside, the run may be any part of 20..40 at least 6 codes wide
    assert link.Link._targets(sweep_of([]), sweep_of([(20, 40)]), 6) == [(22.5, 37.5)]
    assert link.Link._targets(sweep_of([]), sweep_of([(20, 40)])) == [(20.0, 40.0)]
    assert link.Link._targets(sweep_of([]), sweep_of([(20, 24)]), 6) == []

    # a strict run inside still pins both edges
    assert link.Link._targets(sweep_of([(28, 34)]), sweep_of([(20, 40)]), 6) == [(27.0, 34.0)]


def test_targets_count_a_run_bounded_by_an_end_code_that_may_fail():
    cursor = np.zeros(link.CODES, dtype=int)
    loose = np.full(link.CODES, -1.0)
    loose[0:21] = 1.0
    loose[60:71] = 1.0
    strict = np.full(link.CODES, -1.0)
    strict[5:16] = 1.0
    strict[62:69] = 1.0
    targets = link.Link._targets(link.Sweep(strict, cursor), link.Sweep(loose, cursor))
    # codes 1 to 20 pass once code 0 fails, which the loose reading alone leaves open at code 0
    assert (8.0, 12.5) in targets
    assert all(low <= high for low, high in targets)

    # with code 0 passing on both readings the run stays open and only the bounded one counts
    strict[0] = 1.0
    targets = link.Link._targets(link.Sweep(strict, cursor), link.Sweep(loose, cursor))
    assert (8.0, 12.5) not in targets
