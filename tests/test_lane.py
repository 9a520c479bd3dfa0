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


def test_trim_code_raises_a_low_threshold():
    # a threshold at -3.66 mV needs t5 = 1 and about one step of 2.71 mV
    assert lane.trim_code(-3.66, 2.71) == 1
    assert lane.trim_code(10.0, 2.0) == -5
    assert lane.trim_code(-10.0, 2.0) == 5


def test_trim_code_rejects_bad_input():
    with pytest.raises(lane.LaneError):
        lane.trim_code(-80.0, 2.0)
    with pytest.raises(lane.LaneError):
        lane.trim_code(1.0, 0.0)
    with pytest.raises(lane.LaneError):
        lane.trim_code(1.0, -2.0)


def test_delay_bits():
    assert lane.delay_bits(0) == [0] * 7
    assert lane.delay_bits(127) == [1] * 7
    assert lane.delay_bits(6) == [0, 1, 1, 0, 0, 0, 0]
    with pytest.raises(lane.LaneError):
        lane.delay_bits(128)
    with pytest.raises(lane.LaneError):
        lane.delay_bits(-1)


def test_centred_code_known_answer():
    # 140 ps + 36 * 10 ps = 500 ps, one whole UI
    assert lane.centred_code(140e-12, 10e-12) == 36
    # 640 ps + 36 * 10 ps = 1000 ps, two UI
    assert lane.centred_code(640e-12, 10e-12) == 36
    # a decision already on a crossing needs no delay
    assert lane.centred_code(1000e-12, 10e-12) == 0


def test_centred_code_depends_on_step():
    # 200 ps short of a UI: 20 codes of 10 ps, or 10 codes of 20 ps
    assert lane.centred_code(300e-12, 10e-12) == 20
    assert lane.centred_code(300e-12, 20e-12) == 10


def test_centred_code_rejects_bad_step():
    with pytest.raises(lane.LaneError):
        lane.centred_code(100e-12, 0.0)
    with pytest.raises(lane.LaneError):
        lane.centred_code(100e-12, -5e-12)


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


def synthetic_run(path, plan, word_phase, latency, flip=None):
    """A record shaped like the lane's wrdata output, with ideal waveforms and a known answer."""
    step = 5e-12
    t = np.arange(0.0, plan.stop + step / 2, step)
    vdd, sent = plan.corner.vdd, plan.bits()
    columns = {}

    def square(phase, period):
        return np.where(((t - phase) % period) < period / 2, vdd, 0.0)

    columns["v(ck250_tx)"] = square(word_phase, lane.WORD)
    rx_phase = 0.3e-9
    columns["v(ck250_rx)"] = square(rx_phase, lane.WORD)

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
    word = np.clip(((t - rx_phase + 1.4e-9) // lane.WORD).astype(int), 0, len(edges) - 1)
    for k in range(8):
        columns[f"v(q{k})"] = vdd * received[8 * word + k]

    # 1 mA from every supply
    for name in ("vdd_data", "vswing_data", "vdd_clock", "vswing_clock", "vdd_clock_rx", "vdd_delay"):
        columns[f"i(v{name})"] = np.full_like(t, -1e-3)

    names = ["time", *columns]
    table = np.column_stack([t, *columns.values()])
    with open(path, "w") as out:
        out.write(" ".join(names) + "\n")
        np.savetxt(out, table, fmt="%.9e")


def make_plan(tmp_path):
    corner = lane.Corner(tmp_path / "h", tmp_path / "n", tmp_path, 1.2, 0.2, "tt")
    words = int(np.ceil((lane.SETTLE + lane.ENERGY_PERIODS * lane.PRBS7_PERIOD * lane.UI + lane.TAIL - 2.6e-9) / lane.WORD))
    return lane.Plan(lane.ROUTES["long"], corner, words, 2.6e-9, 0, 0)


def test_analyse_known_lane(tmp_path):
    plan = make_plan(tmp_path)
    synthetic_run(tmp_path / "lane.txt", plan, 1.6e-9, 21)
    result = lane.analyse(plan, tmp_path / "lane.txt", 1.6e-9)
    assert result.errors == 0
    assert result.bits >= 254
    assert result.latency == 21
    assert result.eye_height_mv == pytest.approx(200.0, abs=0.5)
    assert result.eye_width_ui == pytest.approx(1.0, abs=0.02)
    # 1 mA at 1.2 V for 0.5 ns, twice for the data path (vdd and swing rail at 0.2 V)
    assert result.energy["energy_data_pj"] == pytest.approx(0.6 + 0.1, rel=1e-6)
    assert result.energy["energy_delay_line_pj"] == pytest.approx(0.6, rel=1e-6)


def test_analyse_counts_one_flipped_bit(tmp_path):
    plan = make_plan(tmp_path)
    synthetic_run(tmp_path / "lane.txt", plan, 1.6e-9, 21, flip=150)
    result = lane.analyse(plan, tmp_path / "lane.txt", 1.6e-9)
    assert result.errors == 1


def test_analyse_rejects_a_mistimed_word_clock(tmp_path):
    plan = make_plan(tmp_path)
    synthetic_run(tmp_path / "lane.txt", plan, 3.6e-9, 21)
    with pytest.raises(lane.LaneError):
        lane.analyse(plan, tmp_path / "lane.txt", 1.6e-9)


def test_analyse_rejects_a_cut_record(tmp_path):
    plan = make_plan(tmp_path)
    synthetic_run(tmp_path / "lane.txt", plan, 1.6e-9, 21)
    lines = (tmp_path / "lane.txt").read_text().splitlines()
    (tmp_path / "lane.txt").write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises((lane.LaneError, lane.measure.MeasureError)):
        lane.analyse(plan, tmp_path / "lane.txt", 1.6e-9)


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
