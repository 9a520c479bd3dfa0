import numpy as np
import pytest

from lullground import lane


def test_trim_bits_sign_and_magnitude():
    assert lane.trim_bits(0) == [0, 0, 0, 0, 0, 0]
    assert lane.trim_bits(5) == [1, 0, 1, 0, 0, 1]
    assert lane.trim_bits(-5) == [1, 0, 1, 0, 0, 0]
    assert lane.trim_bits(31) == [1, 1, 1, 1, 1, 1]
    assert lane.trim_bits(-16) == [0, 0, 0, 0, 1, 0]


@pytest.mark.parametrize("code", [32, -32, 100])
def test_trim_bits_out_of_range(code):
    with pytest.raises(lane.LaneError):
        lane.trim_bits(code)


@pytest.mark.parametrize("code", [0, 1, 15, 16, 37, 126, 127])
def test_delay_lines_thermometer(code):
    lines = lane.delay_lines(code)
    assert lines == [1] * code + [0] * (127 - code)


def test_one_code_step_changes_one_line():
    for code in range(127):
        changed = [k for k, (a, b) in enumerate(zip(lane.delay_lines(code), lane.delay_lines(code + 1))) if a != b]
        assert changed == [code]


def test_delay_lines_out_of_range():
    for code in (128, -1, 2.0, True):
        with pytest.raises(lane.LaneError):
            lane.delay_lines(code)


def test_nrz_edges():
    points = lane.nrz([0, 1, 1, 0], 1e-9, 0.2, -0.2, edge=50e-12, period=500e-12)
    assert points[0] == (0.0, -0.2)
    assert points[1] == pytest.approx((1.5e-9, -0.2))
    assert points[2] == pytest.approx((1.55e-9, 0.2))
    assert points[3] == pytest.approx((2.5e-9, 0.2))
    assert points[4] == pytest.approx((2.55e-9, -0.2))
    assert len(points) == 5


def test_received_bits_serial_order():
    t = np.linspace(0, 10e-9, 10001)
    edges = np.array([1e-9, 5e-9])
    data = {f"v(q{k})": np.where(t < 4e-9, 1.2 * (k % 2), 1.2 * (k < 4)) for k in range(8)}
    bits = lane.received_bits(t, data, 1.2, edges, 0.6e-9)
    assert bits.tolist() == [0, 1, 0, 1, 0, 1, 0, 1, 1, 1, 1, 1, 0, 0, 0, 0]


def test_corner_needs_signoff_environment(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VSWING"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(lane.LaneError):
        lane.Corner.from_environment()


SUPPLY_MA = {"vdd_data": 1, "vswing_data": 2, "vdd_clock": 4, "vswing_clock": 8, "vdd_clock_rx": 16, "vdd_delay": 32}


def synthetic_run(path, plan, word_phase, latency, flip=None, clock_start=0.0, garble=False):
    """A record shaped like the lane's wrdata output, with ideal waveforms and a known answer."""
    step = 5e-12
    t = np.arange(0.0, plan.stop + step / 2, step)
    vdd, sent = plan.corner.vdd, plan.bits()
    columns = {}

    def square(phase, period):
        return np.where(((t - phase) % period) < period / 2, vdd, 0.0)

    # tx_clkgen gives a stray edge while its supply ramps
    columns["v(ck250_tx)"] = np.where(t < 1e-9, vdd * ((t > 0.3e-9) & (t < 0.6e-9)), square(word_phase, lane.WORD))
    rx_phase = 0.3e-9
    columns["v(ck250_rx)"] = np.where(t < clock_start, 0.0, square(rx_phase, lane.WORD))
    # ck rises 0.12 ns after each rising edge of ph2 and stays high 0.4 ns, ph2 high 0.7 ns of 2 ns
    columns["v(xrx.ck)"] = np.where(((t - 0.12e-9) % (2 * lane.UI)) < 0.4e-9, vdd, 0.0)
    columns["v(xtx.ph2)"] = np.where((t % (4 * lane.UI)) < 0.7e-9, vdd, 0.0)

    # pad: +-100 mV NRZ, bit 0 starting 3 ns after the first word change
    level = np.interp(t, *zip(*lane.nrz(sent, plan.data_start + 3e-9, 0.1, -0.1)))
    columns["v(pad_rx_data)"] = level
    columns["v(pad_rx_clock)"] = np.zeros_like(t)

    # demultiplexer words, received[j] = sent[j - latency] counted from the first edge after data_start
    edges = rx_phase + lane.WORD * np.arange(int(plan.stop / lane.WORD) + 2)
    first = int(np.argmax(edges > plan.data_start))
    received = np.zeros(8 * len(edges), dtype=int)
    for j in range(len(received)):
        index = j - 8 * first - latency
        if 0 <= index < len(sent):
            received[j] = sent[index] ^ (index == flip)
    if garble:
        received = np.random.default_rng(3).integers(0, 2, received.size)
    word = np.clip(((t - rx_phase + 1.4e-9) // lane.WORD).astype(int), 0, len(edges) - 1)
    for k in range(8):
        columns[f"v(q{k})"] = vdd * received[8 * word + k]

    # a different current from every supply, so a swapped or missing one shows
    for name, milliamps in SUPPLY_MA.items():
        columns[f"i(v{name})"] = np.full_like(t, -1e-3 * milliamps)

    names = ["time", *columns]
    table = np.column_stack([t, *columns.values()])
    with open(path, "w") as out:
        out.write(" ".join(names) + "\n")
        np.savetxt(out, table, fmt="%.9e")


# launch phase 95 ps and 11 ps a code, sampling 100 ps after ck
CLOCK = lane.ClockPath(200e-12, 95e-12, 11e-12, 2e-12, 1.6e-9, 100e-12, 0.5e-12)


def make_plan(tmp_path, route="long"):
    corner = lane.Corner(tmp_path / "h", tmp_path / "n", tmp_path, 1.2, 0.2, "tt")
    return lane.Plan(lane.ROUTES[route], corner, lane.words_needed(2.6e-9), 2.6e-9, 0, 0, 0)


def test_analyse_known_lane(tmp_path):
    plan = make_plan(tmp_path)
    synthetic_run(tmp_path / "lane.txt", plan, 1.6e-9, 21)
    result = lane.analyse(plan, tmp_path / "lane.txt", 1.6e-9, CLOCK)
    assert result.failure is None
    assert result.errors == 0
    assert result.bits >= lane.COMPARED_BITS
    assert result.latency == 21
    assert result.eye_height_mv == pytest.approx(200.0, abs=0.5)
    assert result.eye_width_ui == pytest.approx(1.0, abs=0.02)
    assert result.eye_centre_mv == pytest.approx(0.0, abs=0.5)


def test_energy_of_each_supply_group(tmp_path):
    plan = make_plan(tmp_path)
    synthetic_run(tmp_path / "lane.txt", plan, 1.6e-9, 21)
    result = lane.analyse(plan, tmp_path / "lane.txt", 1.6e-9, CLOCK)
    # mA times V times 0.5 ns, swing rails at 0.2 V
    assert result.energy == {
        "energy_data_pj": pytest.approx(0.5 * (1.2 * 1 + 0.2 * 2), rel=1e-6),
        "energy_clock_driver_pj": pytest.approx(0.5 * (1.2 * 4 + 0.2 * 8), rel=1e-6),
        "energy_clock_rx_pj": pytest.approx(0.5 * 1.2 * 16, rel=1e-6),
        "energy_delay_line_pj": pytest.approx(0.5 * 1.2 * 32, rel=1e-6),
    }


@pytest.mark.parametrize("latency", [5, 21, 44])
def test_analyse_finds_the_latency(tmp_path, latency):
    plan = make_plan(tmp_path)
    synthetic_run(tmp_path / "lane.txt", plan, 1.6e-9, latency)
    result = lane.analyse(plan, tmp_path / "lane.txt", 1.6e-9, CLOCK)
    assert (result.errors, result.latency) == (0, latency)


@pytest.mark.parametrize("clock_start", [15e-9, 40e-9])
def test_late_receive_word_clock_still_aligns(tmp_path, clock_start):
    plan = make_plan(tmp_path)
    synthetic_run(tmp_path / "lane.txt", plan, 1.6e-9, 21, clock_start=clock_start)
    result = lane.analyse(plan, tmp_path / "lane.txt", 1.6e-9, CLOCK)
    assert result.failure is None
    assert (result.errors, result.latency) == (0, 21)
    if clock_start < lane.SETTLE:
        assert result.bits >= lane.COMPARED_BITS


@pytest.mark.parametrize("sign", [1, -1])
def test_clock_settled_where_the_phase_stays_within_5_ps(sign):
    # phase errors of 80, 24, 7 and 2 ps, so the fourth edge is the first of the settled ones
    step = 1e-12
    edges = np.round((2e-9 + 1e-9 * np.arange(30) + sign * 80e-12 * 0.3 ** np.arange(30)) / step) * step
    t = np.arange(0.0, 33e-9, step)
    level = np.zeros_like(t)
    for edge in edges:
        level[(t >= edge - step / 4) & (t < edge + 0.5e-9)] = 1.2
    assert lane.clock_settled(t, level, 1.2, 1e-9) == pytest.approx(edges[3] - step / 2, abs=1e-14)


def test_clock_settled_needs_a_clock():
    t = np.linspace(0, 20e-9, 2001)
    with pytest.raises(lane.LaneError, match="edges"):
        lane.clock_settled(t, np.zeros_like(t), 1.2, 1e-9)


def test_analyse_counts_one_flipped_bit(tmp_path):
    plan = make_plan(tmp_path)
    synthetic_run(tmp_path / "lane.txt", plan, 1.6e-9, 21, flip=150)
    result = lane.analyse(plan, tmp_path / "lane.txt", 1.6e-9, CLOCK)
    assert result.errors == 1


def test_failed_alignment_keeps_eye_and_energy(tmp_path):
    plan = make_plan(tmp_path)
    synthetic_run(tmp_path / "lane.txt", plan, 1.6e-9, 21, garble=True)
    result = lane.analyse(plan, tmp_path / "lane.txt", 1.6e-9, CLOCK)
    assert "no latency" in result.failure
    assert result.errors is None
    assert result.eye_height_mv == pytest.approx(200.0, abs=0.5)
    assert result.energy["energy_delay_line_pj"] == pytest.approx(19.2, rel=1e-6)


def test_analyse_rejects_a_mistimed_word_clock(tmp_path):
    plan = make_plan(tmp_path)
    synthetic_run(tmp_path / "lane.txt", plan, 3.6e-9, 21)
    result = lane.analyse(plan, tmp_path / "lane.txt", 1.6e-9, CLOCK)
    assert "mistimed" in result.failure


def test_analyse_rejects_a_cut_record(tmp_path):
    plan = make_plan(tmp_path)
    synthetic_run(tmp_path / "lane.txt", plan, 1.6e-9, 21)
    lines = (tmp_path / "lane.txt").read_text().splitlines()
    (tmp_path / "lane.txt").write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises((lane.LaneError, lane.measure.MeasureError)):
        lane.analyse(plan, tmp_path / "lane.txt", 1.6e-9, CLOCK)


def test_main_prints_eye_and_energy_before_failing(tmp_path, monkeypatch, capsys):
    plan = make_plan(tmp_path)
    for name, value in {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": str(tmp_path),
                        "SIGNOFF_VDD": "1.2", "SIGNOFF_VSWING": "0.2", "SIGNOFF_CORNER": "tt"}.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(lane, "receiver", lambda corner, route: (-3.0, 2.5, CLOCK))
    monkeypatch.setattr(lane, "block_pulse", lambda corner, route, jobs: (synthetic_pulse(), 0.0, {name: job() for name, job in jobs.items()}))
    monkeypatch.setattr(lane, "trained_codes", lambda *arguments: lane.Training(1, 1, 40, 5, 8, 0, 0))
    monkeypatch.setattr(lane, "mos_devices", lambda deck, folder: 1)
    monkeypatch.setattr(lane, "run_ngspice", lambda deck, folder, name: synthetic_run(folder / "lane.txt", plan, 1.6e-9, 21, garble=True))
    with pytest.raises(lane.LaneError, match="no latency"):
        lane.main(["long"])
    printed = capsys.readouterr().out
    assert "eye_height_mv = " in printed and "energy_data_pj = " in printed
    assert "errors = " not in printed
    for name in ("opening_trained_mv", "opening_trained_ui", "trained_phase_ps"):
        assert f"{name} = " in printed
    assert "margin_steps = 5" in printed and "window_codes = 8" in printed


def synthetic_pulse(aggressor_scale=1.0):
    from lullground import pulse

    step = 1e-12
    times = np.arange(int(110 * lane.UI / step)) * step
    rise = np.clip((times - 300e-12) / 100e-12, 0, 1) - np.clip((times - 800e-12) / 100e-12, 0, 1)
    victim = 0.1 * rise + 0.01 * np.exp(-(((times - 1000e-12) / 300e-12) ** 2))
    aggressor = 0.004 * aggressor_scale * np.exp(-(((times - 600e-12) / 300e-12) ** 2))
    return pulse.Pulse("tt", "long", step, lane.UI, victim, aggressor)


def superposed_record(plan, shape, start):
    from lullground import model

    t = np.arange(0.0, plan.stop, 2e-12)
    return t, model.superpose(t, shape, plan.bits(), start, plan.aggressor_bits(), 0.0)


def test_model_eye_matches_its_own_superposition(tmp_path):
    plan = make_plan(tmp_path)
    shape = synthetic_pulse()
    t, pad = superposed_record(plan, shape, plan.data_start + 2.3e-9)
    eye = lane.pad_eye(plan, t, pad)
    transistor = lane.measure.eye(eye.t, eye.pad, eye.bits[eye.start:], eye.t_first + eye.start * lane.UI, lane.UI)
    modelled = lane.model_eye(plan, eye, shape)
    assert modelled.height == pytest.approx(transistor.height, rel=1e-3)
    assert modelled.width == pytest.approx(transistor.width, rel=1e-3)


def test_model_eye_sees_a_different_aggressor(tmp_path):
    plan = make_plan(tmp_path)
    t, pad = superposed_record(plan, synthetic_pulse(3.0), plan.data_start + 2.3e-9)
    eye = lane.pad_eye(plan, t, pad)
    transistor = lane.measure.eye(eye.t, eye.pad, eye.bits[eye.start:], eye.t_first + eye.start * lane.UI, lane.UI)
    modelled = lane.model_eye(plan, eye, synthetic_pulse())
    # three times the aggressor closes the record's eye by a few times 8 mV more than the model's
    assert 8 < 1e3 * (modelled.height - transistor.height) < 40
    assert lane.error_pct(modelled.height, transistor.height) > 4


def exponential_tail(record_ui, tau_ui=35.0):
    # a one-UI lone pulse of 100 mV and a tail of 2 mV at 1 UI decaying with tau_ui
    x = np.arange(record_ui * 500 + 1) / 500
    return 0.1 * np.interp(x, [0.0, 0.8, 1.0], [0, 1, 0], right=0.0) + 0.002 * np.where(x > 1, np.exp(-(x - 1) / tau_ui), 0.0)


def test_continued_pulse_follows_a_geometric_tail():
    full = exponential_tail(101)
    continued = lane.continued_pulse(full[:71 * 500 + 1], 500, 101)
    assert len(continued) == len(full)
    assert continued[:71 * 500] == pytest.approx(full[:71 * 500], abs=0)
    assert continued[71 * 500:] == pytest.approx(full[71 * 500:], rel=1e-9, abs=1e-15)


def test_continued_pulse_keeps_a_long_record():
    full = exponential_tail(101)
    assert np.array_equal(lane.continued_pulse(full, 500, 101), full)


def test_continued_pulse_of_a_silent_tail_is_zero():
    record = exponential_tail(71, tau_ui=1.0)
    continued = lane.continued_pulse(record, 500, 101)
    assert len(continued) == 101 * 500 + 1 and not continued[71 * 500:].any()


@pytest.mark.parametrize("record", [exponential_tail(71, tau_ui=-200.0), exponential_tail(71, tau_ui=500.0), exponential_tail(25)])
def test_continued_pulse_refuses_a_tail_that_does_not_decay_or_is_short(record):
    with pytest.raises(lane.LaneError):
        lane.continued_pulse(record, 500, 101)


@pytest.mark.parametrize("aggressor_mv, height_mv", [(0.0, 200.0), (10.0, 180.0), (30.0, 140.0)])
def test_model_pad_eye_of_a_known_pulse(tmp_path, aggressor_mv, height_mv):
    # the lone pulse and its aggressor each span one UI and peak together, so the eye loses the aggressor on each level
    plan = make_plan(tmp_path)
    eye = lane.model_pad_eye(plan, long_lopsided_pulse(aggressor_mv), 13e-9)
    assert eye.height * 1e3 == pytest.approx(height_mv, abs=0.5)
    assert eye.width == pytest.approx(1.0, abs=0.01)


def test_model_pad_eye_of_a_short_record_matches_the_lane_eye(tmp_path):
    # a pulse cut to the model bench's 71 UI and continued gives the eye of its whole record
    import dataclasses

    plan = make_plan(tmp_path)
    full = long_lopsided_pulse(10.0)
    full = dataclasses.replace(full, victim=exponential_tail(101, tau_ui=10.0))
    cut = dataclasses.replace(full, victim=full.victim[:71 * 500 + 1], aggressor=full.aggressor[:71 * 500 + 1])
    t, pad = superposed_record(plan, full, 13e-9 - lane.LONE_BIT * lane.UI)
    eye = lane.pad_eye(plan, t, pad)
    lane_eye = lane.measure.eye(eye.t, eye.pad, eye.bits[eye.start:], eye.t_first + eye.start * lane.UI, lane.UI)
    modelled = lane.model_pad_eye(plan, cut, 13e-9)
    assert modelled.height == pytest.approx(lane_eye.height, abs=0.2e-3)
    assert modelled.width == pytest.approx(lane_eye.width, abs=0.01)


def test_model_pad_eye_of_a_missing_aggressor_fails(tmp_path):
    plan = make_plan(tmp_path)
    with pytest.raises(lane.model.ModelError):
        lane.model_pad_eye(plan, lopsided_pulse(), 13e-9)


def test_error_pct():
    assert lane.error_pct(90.0, 100.0) == pytest.approx(10.0)
    assert lane.error_pct(110.0, 100.0) == pytest.approx(10.0)
    with pytest.raises(lane.LaneError):
        lane.error_pct(1.0, 0.0)


@pytest.mark.parametrize("threshold", [-10.0, 10.0])
def test_trained_trim_cancels_the_threshold(tmp_path, threshold):
    corner = lane.Corner(tmp_path / "h", tmp_path / "n", tmp_path, 1.2, 0.2, "tt")
    shape = synthetic_pulse()
    path = lane.ClockPath(200e-12, 120e-12, 11e-12, 2e-12, 1.6e-9, 100e-12, 0.5e-12)
    training = lane.trained_codes(corner, lane.ROUTES["long"], shape, threshold, 2.5, path)
    # the trim raises the threshold by 2.5 mV a code, so it must end within a step of 0 mV
    for code in (training.trim_even, training.trim_odd):
        assert abs(threshold + 2.5 * code) <= 2.5
    assert 0 <= training.delay <= 127
    # 85.17 ps of jitter over 11 ps steps
    assert training.window == 8
    assert training.margin >= 1
    assert (tmp_path / "train.json").exists() and (tmp_path / "pulse_long.txt").exists()


@pytest.mark.parametrize("step, codes", [(14.2e-12, 6), (14.19e-12, 7), (17.1e-12, 5), (85.2e-12, 1)])
def test_window_codes_span_the_total_jitter(step, codes):
    # 0.1 UI of 500 ps and 2 * 7.0345 * 2.5 ps: 85.17 ps, rounded up to whole codes
    assert lane.window_codes(step) == codes


@pytest.mark.parametrize("step", [5e-12, 1e-15, 0.0, -14e-12, float("nan")])
def test_window_codes_outside_the_register(step):
    with pytest.raises(lane.LaneError):
        lane.window_codes(step)


TRAIN_PRINTS = {"trim_even": 3, "trim_odd": -2, "dly": 47, "margin": 9, "window": 6, "trim_timeout_even": 0,
                "trim_timeout_odd": 0, "sweep_timeout": 0, "aligned": 1, "trained": 1, "narrow_eye": 0, "saturated": 1}


def train_text(**changes):
    return "".join(f"{name} = {value}\n" for name, value in {**TRAIN_PRINTS, **changes}.items() if value is not None)


def test_training_result_reads_every_code():
    training = lane.training_result(train_text(), 6)
    assert training == lane.Training(3, -2, 47, 9, 6, 0, 1)
    assert lane.training_result(train_text(trim_even=-2, trim_odd=3, narrow_eye=1, saturated=0), 6) == \
        lane.Training(-2, 3, 47, 9, 6, 1, 0)


@pytest.mark.parametrize("changes, error", [
    ({"margin": None}, lane.waveform.WaveformError),
    ({"dly": "4o"}, lane.waveform.WaveformError),
    ({"trained": 0}, lane.LaneError),
    ({"window": 7}, lane.LaneError),
    ({"dly": 47.5}, lane.LaneError),
    ({"margin": "nan"}, lane.waveform.WaveformError),
    ({"dly": 128}, lane.LaneError),
    ({"margin": -1}, lane.LaneError),
])
def test_training_result_refuses_a_bad_print(changes, error):
    with pytest.raises(error):
        lane.training_result(train_text(**changes), 6)


def lopsided_pulse():
    """Rises over 0.8 UI to 100 mV and falls over 0.2 UI, on a 1 ps grid for 101 UI."""
    from lullground import pulse

    x = np.arange(101 * 500 + 1) / 500
    victim = 0.1 * np.interp(x, [0.0, 0.8, 1.0], [0, 1, 0], right=0.0)
    return pulse.Pulse("tt", "short", 1e-12, lane.UI, victim, None)


def long_lopsided_pulse(aggressor_mv=0.0):
    """lopsided_pulse on the long route, with an aggressor of the same shape scaled to its peak."""
    import dataclasses

    shape = lopsided_pulse()
    return dataclasses.replace(shape, route="long", aggressor=shape.victim * aggressor_mv / 100)


def test_trained_figures_at_the_code_of_the_clock_path():
    # the specification's terms: 85.17 ps of jitter and 7.0345 + 15 = 22.03 mV a level
    # 22.03 mV clears at 0.1763 and 0.9559 UI, so the edges lie at 0.2614 and 0.8708 UI
    # code 45 of 10 ps from 350 ps is 800 ps, image 0.6 UI: margin 0.8708 - 0.6 = 0.2708 UI
    # the jitter filter reaches 43 samples back: 2 * 0.125 * (0.6 - 0.086) - 2 * 22.03 mV = 84.43 mV
    path = lane.ClockPath(200e-12, 350e-12, 10e-12, 2e-12, 1.6e-9, 40e-12, 0.5e-12)
    training = lane.Training(0, 0, 45, 7, 6, 0, 0)
    figures = lane.trained_figures(lopsided_pulse(), training, path, 0.0)
    assert figures["opening_trained_mv"] == pytest.approx(84.43, abs=0.01)
    assert figures["opening_trained_ui"] == pytest.approx(0.2708, abs=1e-4)
    assert figures["trained_phase_ps"] == pytest.approx(300.0, abs=1e-6)
    assert (figures["margin_steps"], figures["window_codes"]) == (7, 6)

    # launch phase and step swapped put the sample at 10 + 45 * 350 = 15,760 ps, whose image is 260 ps
    swapped = lane.trained_figures(lopsided_pulse(), training, lane.ClockPath(200e-12, 10e-12, 350e-12, 2e-12, 1.6e-9, 40e-12, 0.5e-12), 0.0)
    assert swapped["trained_phase_ps"] == pytest.approx(260.0, abs=1e-6)
    # a 2 mV slicer band takes 4 mV off the height and moves the right edge in by 4 mV at 0.5 V/UI
    banded = lane.trained_figures(lopsided_pulse(), training, path, 2e-3)
    assert figures["opening_trained_mv"] - banded["opening_trained_mv"] == pytest.approx(4.0, abs=1e-6)
    assert figures["opening_trained_ui"] - banded["opening_trained_ui"] == pytest.approx(0.004, abs=1e-6)


def test_model_bench_prints_the_model_figures(tmp_path, monkeypatch, capsys):
    from lullground import blocks

    for name, value in {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": str(tmp_path),
                        "SIGNOFF_VDD": "1.14", "SIGNOFF_VSWING": "0.19", "SIGNOFF_CORNER": "slow"}.items():
        monkeypatch.setenv(name, value)
    corners = []

    def bench(corner, jobs):
        corners.append(corner)
        return ({"opening_mv": 21.5, "opening_ui": 0.31, "launch_ns": 13.0, "cpu_s": 1.0}, long_lopsided_pulse(), 0.0,
                {name: job() for name, job in jobs.items()})

    trainings = []
    monkeypatch.setattr(blocks, "model_bench", bench)
    monkeypatch.setattr(lane, "receiver", lambda corner, route: (-3.0, 1.7, lane.ClockPath(200e-12, 350e-12, 10e-12, 2e-12, 1.6e-9, 40e-12, 0.5e-12)))
    monkeypatch.setattr(lane, "trained_codes", lambda *arguments: trainings.append(arguments) or lane.Training(2, 1, 45, 9, 9, 0, 0))
    assert lane.main(["model"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert (printed["opening_mv"], printed["opening_ui"]) == ("21.5", "0.31")
    assert float(printed["opening_trained_mv"]) == pytest.approx(84.43, abs=0.01)
    assert float(printed["opening_trained_ui"]) == pytest.approx(0.2708, abs=1e-4)
    assert float(printed["trained_phase_ps"]) == pytest.approx(300.0, abs=1e-3)
    assert (printed["trained_code"], printed["margin_steps"], printed["window_codes"], printed["narrow_eye"]) == ("45", "9", "9", "0")
    assert float(printed["delay_step_ps"]) == pytest.approx(10.0) and float(printed["trim_step_mv"]) == pytest.approx(1.7)
    assert "cpu_s" in printed
    # the lone pulse spans one UI, so the pad eye is twice its 100 mV peak and about a UI wide
    assert float(printed["pad_eye_mv"]) == pytest.approx(200.0, abs=0.5)
    assert float(printed["pad_eye_ui"]) == pytest.approx(1.0, abs=0.01)
    assert (corners[0].name, corners[0].vdd, corners[0].vswing) == ("slow", 1.14, 0.19)
    # the receiver's threshold and trim step are what training gets
    assert trainings[0][3:5] == (-3.0, 1.7)


def test_model_bench_prints_the_best_phase_before_training_fails(tmp_path, monkeypatch, capsys):
    from lullground import blocks

    for name, value in {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": str(tmp_path),
                        "SIGNOFF_VDD": "1.14", "SIGNOFF_VSWING": "0.19", "SIGNOFF_CORNER": "slow"}.items():
        monkeypatch.setenv(name, value)

    def untrained(*arguments):
        raise lane.LaneError("the logic did not finish training; see train.log")

    monkeypatch.setattr(blocks, "model_bench", lambda corner, jobs: ({"opening_mv": 8.4, "launch_ns": 13.0, "cpu_s": 1.0},
                                                                      long_lopsided_pulse(), 0.0,
                                                                      {name: job() for name, job in jobs.items()}))
    monkeypatch.setattr(lane, "receiver", lambda corner, route: (-3.0, 1.7, lane.ClockPath(200e-12, 350e-12, 10e-12, 2e-12, 1.6e-9, 40e-12, 0.5e-12)))
    monkeypatch.setattr(lane, "trained_codes", untrained)
    with pytest.raises(lane.LaneError, match="did not finish"):
        lane.main(["model"])
    printed = capsys.readouterr().out
    assert "opening_mv = 8.4" in printed
    assert "opening_trained_mv" not in printed


def test_block_runs_and_jobs_share_two_places(tmp_path, monkeypatch):
    import threading
    import time

    from lullground import blocks

    lock = threading.Lock()
    running = [0, 0]
    started = []

    def occupy(*arguments):
        with lock:
            started.append(arguments[-1] if arguments else "job")
            running[0] += 1
            running[1] = max(running[1], running[0])
        time.sleep(0.05)
        with lock:
            running[0] -= 1
        return arguments[-1] if arguments else "job"

    monkeypatch.setattr(blocks, "run_ngspice", occupy)
    corner = lane.Corner(tmp_path / "h", tmp_path / "n", tmp_path, 1.2, 0.2, "tt")
    done = blocks.run_all(corner, {"one": "deck", "zeros": "deck", "aggressor": "deck", "receiver": occupy})
    assert done == {"one": "one", "zeros": "zeros", "aggressor": "aggressor", "receiver": "job"}
    assert running[1] == blocks.PARALLEL == 2
    assert "job" in started[:2]


def write_spice(path, text):
    path.write_text(text)
    return path


def test_mos_devices_of_a_hierarchy(tmp_path):
    write_spice(tmp_path / "cells.spice", """* cells
.subckt inv a y vdd vss
XMN y a vss vss sg13_lv_nmos w=1u l=0.13u
XMP y a vdd vdd sg13_lv_pmos w=2u
+ l=0.13u ng={max(1, floor(wp/5u + 0.5))} m=4
.ends
.SUBCKT Buffer a y vdd vss
x1 a b vdd vss inv
X2 b y vdd vss INV
xr a y rppd w=1u l=1u
* xm3 a b vss vss sg13_lv_nmos
.ends
""")
    write_spice(tmp_path / "top.spice", '.include "cells.spice"\n.subckt inv a y vdd vss\nxn y a 0 0 sg13_lv_nmos\n.ends\n.subckt pair a y vdd vss\nxb1 a m vdd vss buffer\nxb2 m y vdd vss buffer\n.ends\n')
    deck = 'x title line\n.include "top.spice"\nx1 a y vdd 0 pair\nx2 a z vdd 0 inv\nxc a 0 cparasitic c=1f\n.end\n'
    # two buffers of two inverters, and one inverter
    assert lane.mos_devices(deck, tmp_path) == 2 * 2 * 2 + 2


def test_mos_devices_keeps_the_case_of_included_paths(tmp_path):
    # a run folder with capitals, as a temporary folder may have
    folder = tmp_path / "Run.X7Q"
    (folder / "Cells").mkdir(parents=True)
    write_spice(folder / "Cells" / "Inv.spice", ".SUBCKT INV a y vdd vss\nXMN y a vss vss SG13_LV_NMOS w=1u l=0.13u\n.ENDS\n")
    write_spice(folder / "Header.spice", '.INCLUDE "Cells/Inv.spice"\n')
    deck = 'title\n.include "Header.spice"\nX1 a y vdd 0 inv\nx2 y z vdd 0 Inv\n.end\n'
    assert lane.mos_devices(deck, folder) == 2


def test_mos_devices_missing_file_raises(tmp_path):
    with pytest.raises(lane.LaneError, match="cannot be read"):
        lane.mos_devices('title\n.include "nofile.spice"\n', tmp_path)


def test_mos_devices_recursion_raises(tmp_path):
    deck = "title\n.subckt loop a\nx1 a loop\n.ends\nx1 n loop\n"
    with pytest.raises(lane.LaneError, match="itself"):
        lane.mos_devices(deck, tmp_path)


def test_fold_known_trace():
    from lullground import eyeplot

    t = np.linspace(0, 10e-9, 10001)
    v = np.where((t // 500e-12) % 2 == 0, 0.1, -0.1)
    grid, traces = eyeplot.fold(t, v, 0.0, 2, 6)
    assert traces.shape == (4, 201)
    # the middle of every trace is the middle of its own bit
    assert traces[:, 100].tolist() == pytest.approx([0.1, -0.1, 0.1, -0.1])
    with pytest.raises(ValueError):
        eyeplot.fold(t, v, 0.0, 5, 5)
    with pytest.raises(ValueError):
        eyeplot.fold(t, v, 0.0, 0, 3)


# sampling instant and phase error of a lane run

@pytest.mark.parametrize("code, error_ps", [(10, 15.0), (20, -95.0), (45, 130.0)])
def test_phase_error_at_the_trained_code(tmp_path, code, error_ps):
    # ck 120 ps after ph2 plus 100 ps of sampling delay against 95 ps + 11 ps a code, modulo one UI
    plan = make_plan(tmp_path)
    plan.delay = code
    synthetic_run(tmp_path / "lane.txt", plan, 1.6e-9, 21)
    result = lane.analyse(plan, tmp_path / "lane.txt", 1.6e-9, CLOCK)
    assert result.failure is None
    assert result.sampling_phase_ps == pytest.approx(220.0, abs=3)
    assert result.phase_error_ps == pytest.approx(error_ps, abs=3)


def test_phase_error_wraps_to_half_a_ui():
    assert lane.phase_error(20e-12, 480e-12) == pytest.approx(40e-12)
    assert lane.phase_error(480e-12, 20e-12) == pytest.approx(-40e-12)
    assert lane.phase_error(300e-12, 100e-12) == pytest.approx(200e-12)


def test_phase_without_a_launch_record_fails(tmp_path):
    plan = make_plan(tmp_path)
    synthetic_run(tmp_path / "lane.txt", plan, 1.6e-9, 21)
    lines = (tmp_path / "lane.txt").read_text().splitlines()
    column = lines[0].split().index("v(xtx.ph2)")
    (tmp_path / "lane.txt").write_text("\n".join(" ".join(w for i, w in enumerate(line.split()) if i != column) for line in lines) + "\n")
    with pytest.raises(lane.waveform.WaveformError):
        lane.analyse(plan, tmp_path / "lane.txt", 1.6e-9, CLOCK)


def test_phase_without_a_slicer_clock_fails(tmp_path):
    plan = make_plan(tmp_path)
    synthetic_run(tmp_path / "lane.txt", plan, 1.6e-9, 21)
    lines = (tmp_path / "lane.txt").read_text().splitlines()
    column = lines[0].split().index("v(xrx.ck)")
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[column] = "0"
    (tmp_path / "lane.txt").write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    result = lane.analyse(plan, tmp_path / "lane.txt", 1.6e-9, CLOCK)
    assert "sampling phase" in result.failure
    assert result.phase_error_ps is None


# slicer sampling delay

def sampling_trials(rise_ps, fall_ps, inverted=False, kicked=1, lag=20e-12, scatter=0.3e-12, drift=0.0):
    """Trial lines as the deck prints them, for a slicer that samples rise_ps and fall_ps after its clock edge.

    The printed crossings carry a fixed-seed scatter of up to scatter either way, as interpolation leaves
    them, and the data crossing moves by drift times the step's place, as the slicer's kickback moves it.
    """
    noise = np.random.default_rng(7).uniform(-scatter, scatter, (lane.SAMPLING_STEPS, 2, 2))
    bounds = {"rise": [lane.SAMPLING_EARLY, lane.SAMPLING_LATE], "fall": [lane.SAMPLING_EARLY, lane.SAMPLING_LATE]}
    lines = []
    for step in range(lane.SAMPLING_STEPS):
        for side, (name, delay, tck) in enumerate((("rise", rise_ps * 1e-12, 1.517e-9), ("fall", fall_ps * 1e-12, 3.517e-9))):
            place = sum(bounds[name]) / 2
            tin = tck - 40e-12 + place * (1 + drift) + lag
            seen = (tin - tck < delay) != inverted
            lines.append(f"trial {name} {int(seen)} {kicked} {tck + noise[step, side, 0]:.6E} {tin + noise[step, side, 1]:.6E} {place:.6E}")
            bounds[name][0 if seen else 1] = place
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("rise_ps, fall_ps", [(107.0, 141.0), (141.0, 107.0)])
def test_sampling_delay_of_each_step(rise_ps, fall_ps):
    delays = lane.sampling_delay("noise before\n" + sampling_trials(rise_ps, fall_ps))
    assert delays.rise * 1e12 == pytest.approx(rise_ps, abs=0.3)
    assert delays.fall * 1e12 == pytest.approx(fall_ps, abs=0.3)
    assert delays.mean * 1e12 == pytest.approx((rise_ps + fall_ps) / 2, abs=0.3)


def test_sampling_delay_with_a_crossing_that_moves_with_the_step():
    # 10 ps of drift a 0.1 ns of place, where a mean offset over every trial reads the rise 0.35 ps late
    delays = lane.sampling_delay(sampling_trials(107.0, 141.0, scatter=0, drift=0.1))
    assert delays.rise * 1e12 == pytest.approx(107.0, abs=0.12)
    assert delays.fall * 1e12 == pytest.approx(141.0, abs=0.12)


def test_sampling_delay_before_the_clock_edge():
    delays = lane.sampling_delay(sampling_trials(-60.0, -55.0))
    assert delays.rise * 1e12 == pytest.approx(-60.0, abs=0.3)


def test_sampling_decision_read_the_wrong_way_fails():
    # an inverted decision drives the search away from the flip, to an end of its range
    with pytest.raises(lane.LaneError, match="outside"):
        lane.sampling_delay(sampling_trials(107.0, 107.0, inverted=True))


def test_sampling_trials_out_of_order_fail():
    lines = sampling_trials(107.0, 107.0).splitlines()
    seen = lines.index(next(line for line in lines if line.startswith("trial rise 1")))
    lines[seen] = lines[seen].replace("trial rise 1", "trial rise 0", 1)
    with pytest.raises(lane.LaneError, match="later|outside"):
        lane.sampling_delay("\n".join(lines))


def test_sampling_flip_outside_the_search_fails():
    with pytest.raises(lane.LaneError, match="outside"):
        lane.sampling_delay(sampling_trials(600.0, 107.0))


def test_sampling_with_a_wrong_kick_fails():
    with pytest.raises(lane.LaneError, match="kick"):
        lane.sampling_delay(sampling_trials(107.0, 107.0, kicked=0))


def test_sampling_with_missing_trials_fails():
    text = sampling_trials(107.0, 107.0)
    with pytest.raises(lane.LaneError, match="fall trials"):
        lane.sampling_delay("\n".join(line for line in text.splitlines() if "fall" not in line))
    with pytest.raises(lane.LaneError, match="rise trials"):
        lane.sampling_delay("\n".join(text.splitlines()[2:]))


@pytest.mark.parametrize("line", ["trial rise 1 1 1.5e-9 1.6e-9", "trial rise 1 1 1.5e-9 1.6e-9 x", "trial sideways 1 1 1e-9 1e-9 0"])
def test_sampling_garbled_trial_fails(line):
    with pytest.raises(lane.LaneError, match="garbled"):
        lane.sampling_delay(sampling_trials(107.0, 107.0) + line + "\n")


def test_sampling_crossing_on_a_wrong_edge_fails():
    # the clock's crossing of one trial taken half a period late
    lines = sampling_trials(107.0, 107.0).splitlines()
    fields = lines[6].split()
    fields[4] = f"{float(fields[4]) + 0.5e-9:.6E}"
    lines[6] = " ".join(fields)
    with pytest.raises(lane.LaneError, match="wrong edge"):
        lane.sampling_delay("\n".join(lines))


def test_sampling_trial_that_missed_a_crossing_fails():
    text = sampling_trials(107.0, 107.0).replace("trial fall 1 1 ", "trial fall 1 1 -1 ", 1)
    with pytest.raises(lane.LaneError):
        lane.sampling_delay(text)


# clock path fit

@pytest.mark.parametrize("step_ps", [7.0, 14.0, 19.0])
def test_unwrap_and_fit_of_a_linear_line(step_ps):
    # at 14 and 19 ps the last step spans more than a period
    codes = np.array(lane.FIT_CODES)
    wrapped = (0.2e-9 + step_ps * 1e-12 * codes) % 1e-9
    delays = lane.unwrap_codes(codes, wrapped, 1e-9)
    assert delays == pytest.approx(0.2e-9 + step_ps * 1e-12 * codes, abs=1e-15)
    start, step, residual = lane.fit_codes(codes, delays)
    assert (start, step, residual) == (pytest.approx(0.2e-9, abs=1e-15), pytest.approx(step_ps * 1e-12, rel=1e-9), pytest.approx(0, abs=1e-15))


def test_unwrap_of_four_codes_with_unequal_steps():
    codes = np.array([0, 10, 60, 127])
    true = 0.9e-9 + 14e-12 * codes + 3e-12 * np.array([0, 1, -1, 0])
    assert lane.unwrap_codes(codes, true % 1e-9, 1e-9) == pytest.approx(true, abs=1e-15)


def test_unwrap_needs_one_delay_a_code():
    with pytest.raises(lane.LaneError):
        lane.unwrap_codes([0, 42, 127], np.zeros(2), 1e-9)


def test_fit_of_a_bowed_line():
    # 4 ps of bow at the middle codes, against the ends
    codes = np.array(lane.FIT_CODES)
    delays = 0.2e-9 + 14e-12 * codes + 4e-12 * (1 - ((codes - 63.5) / 63.5) ** 2)
    _, step, residual = lane.fit_codes(codes, delays)
    assert step == pytest.approx(14e-12, abs=0.05e-12)
    assert 1e-12 < residual < 3e-12


def test_unwrap_needs_rising_codes():
    with pytest.raises(lane.LaneError):
        lane.unwrap_codes([0, 64, 32], np.zeros(3), 1e-9)


def test_edge_delay_needs_edges():
    with pytest.raises(lane.LaneError, match="steady"):
        lane.edge_delay(np.array([1e-9, 2e-9]), np.arange(10) * 1e-9, 0, 5e-9, 1e-9)


def pwl_level(deck, name, time):
    line = next(line for line in deck.splitlines() if line.startswith(f"v{name} "))
    values = [float(value) for value in line[line.index("pwl(") + 4:line.rindex(")")].split()]
    return float(np.interp(time, values[0::2], values[1::2]))


@pytest.mark.parametrize("step_ps", [9.0, 14.0])
def test_clock_path_of_a_known_line(tmp_path, monkeypatch, step_ps):
    corner = lane.Corner(tmp_path / "h", tmp_path / "n", tmp_path, 1.2, 0.2, "tt")
    switches = [lane.CLOCK_SETTLE + 4e-9 + k * lane.CODE_SLOT for k in range(len(lane.FIT_CODES) - 1)]
    decks = []

    def code_at(time):
        return lane.FIT_CODES[int(np.searchsorted(switches, time))]

    def run(deck, folder, name):
        # ph2 rises at 0.3 ns + 2 ns k, ck 0.2 ns + step a code after ph2 and every ns, high 0.45 ns,
        # the pad clock crosses 0.1 ns after ph2, and ck250 rises at 0.7 ns + 4 ns k
        decks.append(deck)
        stop = switches[-1] + lane.CODE_SLOT
        t = np.arange(0.0, stop, 2e-12)
        rises = [0.3e-9 + k * 1e-9 for k in range(int(stop / 1e-9) + 1)]
        rises = [edge + 0.2e-9 + code_at(edge) * step_ps * 1e-12 for edge in rises]
        ck = np.zeros_like(t)
        for edge in rises:
            ck[(t >= edge) & (t < edge + 0.45e-9)] = 1.2
        columns = {"v(pad_rx_clock)": 0.05 * np.sin(2 * np.pi * 1e9 * (t - 0.4e-9)), "v(xrx.ck)": ck,
                   "v(xtx.ph2)": np.where(((t - 0.3e-9) % 2e-9) < 0.7e-9, 1.2, 0.0),
                   "v(ck250_tx)": np.where(((t - 0.7e-9) % 4e-9) < 2e-9, 1.2, 0.0)}
        with open(folder / "clock_path.txt", "w") as out:
            out.write("time " + " ".join(columns) + "\n")
            np.savetxt(out, np.column_stack([t, *columns.values()]), fmt="%.9e")

    monkeypatch.setattr(lane, "run_ngspice", run)
    monkeypatch.setattr(lane, "includes", lambda corner, route: [])
    path = lane.clock_path(corner, lane.ROUTES["long"], 100e-12)
    assert path.step * 1e12 == pytest.approx(step_ps, abs=0.05)
    assert path.launch_phase * 1e12 == pytest.approx(300.0, abs=2)
    assert path.pad_delay * 1e12 == pytest.approx(100.0, abs=2)
    assert path.duty_error * 1e12 == pytest.approx(50.0, abs=3)
    assert path.sampling_delay == 100e-12 and path.fit_residual < 1e-12
    assert path.word_phase * 1e12 == pytest.approx(700.0, abs=2)

    # the code lines count each code in its own slot
    middles = [lane.CLOCK_SETTLE] + [time + lane.CODE_SETTLE for time in switches]
    for code, time in zip(lane.FIT_CODES, middles):
        assert sum(pwl_level(decks[0], f"th{k}", time) for k in range(127)) == pytest.approx(1.2 * code)


@pytest.mark.parametrize("aperture_ps", [40, 130])
def test_sampling_deck_on_a_slicer_of_known_aperture(tmp_path, aperture_ps):
    # the slicer bench's stand-ins, whose slicer holds its input aperture after its clock's crossing
    from pathlib import Path

    standins = (Path(__file__).parent / "cases" / "slicer_standins.spice").read_text()
    cells = tmp_path / "cells.spice"
    cells.write_text(standins.replace("ramp=0 aperture=0", f"ramp=0 aperture={aperture_ps}p"))
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    corner = lane.Corner(header, cells, tmp_path, 1.2, 0.2, "tt")
    delays = lane.slicer_sampling(corner)
    assert delays.rise * 1e12 == pytest.approx(aperture_ps, abs=1.5)
    assert delays.fall * 1e12 == pytest.approx(aperture_ps, abs=1.5)


def test_supply_noise_seeded_and_scaled():
    times, values = lane.supply_noise(3, 20e-9, 120e-9)
    again = lane.supply_noise(3, 20e-9, 120e-9)[1]
    other = lane.supply_noise(4, 20e-9, 120e-9)[1]
    assert np.array_equal(values, again)
    assert not np.allclose(values, other)
    assert values.max() - values.min() == pytest.approx(10e-3, rel=1e-9)
    assert values[0] == 0.0
    assert times[0] == pytest.approx(20e-9) and times[-1] >= 120e-9
    assert np.all(np.diff(times) > 0)


def test_supply_noise_correlation_time():
    # a long record, so the autocorrelation at one and at five correlation times is well estimated
    _, values = lane.supply_noise(11, 0.0, 40e-6)
    values = values - values.mean()
    lag = int(round(lane.NOISE_CORRELATION / lane.NOISE_SAMPLE))
    rho = lambda k: np.dot(values[:-k], values[k:]) / np.dot(values, values)
    assert rho(lag) == pytest.approx(np.exp(-1), abs=0.05)
    assert rho(5 * lag) == pytest.approx(np.exp(-5), abs=0.05)
    assert rho(lag // 2) > rho(lag) > rho(2 * lag)


@pytest.mark.parametrize("seed, start, stop", [(-1, 0.0, 1e-9), (1.5, 0.0, 1e-9), (True, 0.0, 1e-9), (1, 2e-9, 1e-9), (1, -1e-9, 1e-9)])
def test_supply_noise_refuses(seed, start, stop):
    with pytest.raises(lane.LaneError):
        lane.supply_noise(seed, start, stop)


def test_noisy_rails_in_lane_deck(tmp_path):
    corner = lane.Corner(tmp_path / "h", tmp_path / "n", tmp_path, 1.2, 0.2, "tt")
    plan = lane.Plan(lane.ROUTES["long"], corner, 4, 10e-9, 0, 0, 0, 5)
    deck, _ = lane.lane_deck(plan)
    rails = {line.split()[0]: line for line in deck.splitlines() if line.startswith("vvdd_")}
    for name in lane.NOISE_SUPPLIES:
        assert rails[f"v{name}"].count(" ") > 100
    assert rails["vvdd_data"].count(" ") < 10
    quiet = lane.Plan(lane.ROUTES["long"], corner, 4, 10e-9, 0, 0, 0)
    assert all(line.count(" ") < 10 for line in lane.lane_deck(quiet)[0].splitlines() if line.startswith("vvdd_"))
