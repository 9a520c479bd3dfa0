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


@pytest.mark.parametrize("code, rows, fines", [
    (0, 0, 0),
    (1, 0, 1),
    (15, 0, 15),
    (16, 1, 0),
    (37, 2, 5),
    (127, 7, 15),
])
def test_delay_lines_thermometer(code, rows, fines):
    row, fine = lane.delay_lines(code)
    assert row == [1] * rows + [0] * (7 - rows)
    assert fine == [1] * fines + [0] * (15 - fines)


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
    columns["v(xrx.ck)"] = square(0.12e-9, 2 * lane.UI)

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


def make_plan(tmp_path, route="long"):
    corner = lane.Corner(tmp_path / "h", tmp_path / "n", tmp_path, 1.2, 0.2, "tt")
    return lane.Plan(lane.ROUTES[route], corner, lane.words_needed(2.6e-9), 2.6e-9, 0, 0, 0)


def test_analyse_known_lane(tmp_path):
    plan = make_plan(tmp_path)
    synthetic_run(tmp_path / "lane.txt", plan, 1.6e-9, 21)
    result = lane.analyse(plan, tmp_path / "lane.txt", 1.6e-9)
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
    result = lane.analyse(plan, tmp_path / "lane.txt", 1.6e-9)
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
    result = lane.analyse(plan, tmp_path / "lane.txt", 1.6e-9)
    assert (result.errors, result.latency) == (0, latency)


@pytest.mark.parametrize("clock_start", [15e-9, 40e-9])
def test_late_receive_word_clock_still_aligns(tmp_path, clock_start):
    plan = make_plan(tmp_path)
    synthetic_run(tmp_path / "lane.txt", plan, 1.6e-9, 21, clock_start=clock_start)
    result = lane.analyse(plan, tmp_path / "lane.txt", 1.6e-9)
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
    result = lane.analyse(plan, tmp_path / "lane.txt", 1.6e-9)
    assert result.errors == 1


def test_failed_alignment_keeps_eye_and_energy(tmp_path):
    plan = make_plan(tmp_path)
    synthetic_run(tmp_path / "lane.txt", plan, 1.6e-9, 21, garble=True)
    result = lane.analyse(plan, tmp_path / "lane.txt", 1.6e-9)
    assert "no latency" in result.failure
    assert result.errors is None
    assert result.eye_height_mv == pytest.approx(200.0, abs=0.5)
    assert result.energy["energy_delay_line_pj"] == pytest.approx(19.2, rel=1e-6)


def test_analyse_rejects_a_mistimed_word_clock(tmp_path):
    plan = make_plan(tmp_path)
    synthetic_run(tmp_path / "lane.txt", plan, 3.6e-9, 21)
    result = lane.analyse(plan, tmp_path / "lane.txt", 1.6e-9)
    assert "mistimed" in result.failure


def test_analyse_rejects_a_cut_record(tmp_path):
    plan = make_plan(tmp_path)
    synthetic_run(tmp_path / "lane.txt", plan, 1.6e-9, 21)
    lines = (tmp_path / "lane.txt").read_text().splitlines()
    (tmp_path / "lane.txt").write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises((lane.LaneError, lane.measure.MeasureError)):
        lane.analyse(plan, tmp_path / "lane.txt", 1.6e-9)


def test_main_prints_eye_and_energy_before_failing(tmp_path, monkeypatch, capsys):
    plan = make_plan(tmp_path)
    for name, value in {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": str(tmp_path),
                        "SIGNOFF_VDD": "1.2", "SIGNOFF_VSWING": "0.2", "SIGNOFF_CORNER": "tt"}.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(lane, "slicer_offset", lambda corner: (-3.0, 2.5))
    monkeypatch.setattr(lane, "clock_path", lambda corner, route: lane.ClockPath(200e-12, 100e-12, 11e-12, 2e-12, 1.6e-9))
    monkeypatch.setattr(lane, "block_pulse", lambda corner, route: synthetic_pulse())
    monkeypatch.setattr(lane, "trained_codes", lambda *arguments: (1, 1, 40))
    monkeypatch.setattr(lane, "mos_devices", lambda deck, folder: 1)
    monkeypatch.setattr(lane, "run_ngspice", lambda deck, folder, name: synthetic_run(folder / "lane.txt", plan, 1.6e-9, 21, garble=True))
    with pytest.raises(lane.LaneError, match="no latency"):
        lane.main(["long"])
    printed = capsys.readouterr().out
    assert "eye_height_mv = " in printed and "energy_data_pj = " in printed
    assert "errors = " not in printed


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


def test_error_pct():
    assert lane.error_pct(90.0, 100.0) == pytest.approx(10.0)
    assert lane.error_pct(110.0, 100.0) == pytest.approx(10.0)
    with pytest.raises(lane.LaneError):
        lane.error_pct(1.0, 0.0)


@pytest.mark.parametrize("threshold", [-10.0, 10.0])
def test_trained_trim_cancels_the_threshold(tmp_path, threshold):
    corner = lane.Corner(tmp_path / "h", tmp_path / "n", tmp_path, 1.2, 0.2, "tt")
    shape = synthetic_pulse()
    path = lane.ClockPath(200e-12, 120e-12, 11e-12, 2e-12, 1.6e-9)
    trim_even, trim_odd, delay = lane.trained_codes(corner, lane.ROUTES["long"], shape, threshold, 2.5, path)
    # the trim raises the threshold by 2.5 mV a code, so it must end within a step of 0 mV
    for code in (trim_even, trim_odd):
        assert abs(threshold + 2.5 * code) <= 2.5
    assert 0 <= delay <= 127
    assert (tmp_path / "train.json").exists() and (tmp_path / "pulse_long.txt").exists()


def test_model_bench_prints_the_model_figures(tmp_path, monkeypatch, capsys):
    from lullground import blocks

    for name, value in {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": str(tmp_path),
                        "SIGNOFF_VDD": "1.14", "SIGNOFF_VSWING": "0.19", "SIGNOFF_CORNER": "slow"}.items():
        monkeypatch.setenv(name, value)
    corners = []
    monkeypatch.setattr(blocks, "model_bench", lambda corner: corners.append(corner) or {"opening_mv": 21.5, "opening_ui": 0.31})
    assert lane.main(["model"]) == 0
    assert capsys.readouterr().out.splitlines() == ["opening_mv = 21.5", "opening_ui = 0.31"]
    assert (corners[0].name, corners[0].vdd, corners[0].vswing) == ("slow", 1.14, 0.19)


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
