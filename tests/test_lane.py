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
