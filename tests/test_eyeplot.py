import numpy as np
import pytest

from lullground import eyeplot

UI = eyeplot.UI


def clock(t, first_rise, high=1.2):
    # 1 GHz, a rise every two UI from first_rise, with 20 ps edges
    phase = (t - first_rise) % (2 * UI)
    return high * np.clip(np.minimum(phase / 20e-12, (UI - phase) / 20e-12 + 1), 0, 1)


def test_sampling_phase_of_each_edge():
    t = np.arange(0, 40e-9, 1e-12)
    ck = clock(t, 1.130e-9)
    # the rising crossing sits 10 ps after the ramp starts, the falling one UI later; bits start at 0.2 ns
    rise = eyeplot.sampling_phase(t, ck, 0.2e-9, 4, 60, 150e-12, "rise")
    fall = eyeplot.sampling_phase(t, ck, 0.2e-9, 4, 60, 150e-12, "fall")
    assert rise * 1e12 == pytest.approx((1130 + 10 + 150 - 200) % 500, abs=0.5)
    assert fall * 1e12 == pytest.approx((1130 + 510 + 150 - 200) % 500, abs=0.5)


def test_sampling_phase_follows_the_delay_and_the_bits():
    t = np.arange(0, 40e-9, 1e-12)
    ck = clock(t, 1.130e-9)
    base = eyeplot.sampling_phase(t, ck, 0.2e-9, 4, 60, 0.0, "rise")
    assert eyeplot.sampling_phase(t, ck, 0.2e-9, 4, 60, 50e-12, "rise") == pytest.approx(base + 50e-12, abs=1e-13)
    assert eyeplot.sampling_phase(t, ck, 0.3e-9, 4, 60, 0.0, "rise") == pytest.approx(base - 100e-12, abs=1e-13)


def test_sampling_phase_refuses_a_still_clock_and_an_empty_span():
    t = np.arange(0, 10e-9, 1e-12)
    with pytest.raises(ValueError):
        eyeplot.sampling_phase(t, np.full_like(t, 0.6), 0.2e-9, 2, 10, 0.0, "rise")
    with pytest.raises(ValueError):
        eyeplot.sampling_phase(t, clock(t, 1.13e-9), 0.2e-9, 40, 60, 0.0, "rise")
