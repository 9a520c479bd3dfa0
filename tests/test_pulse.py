import numpy as np
import pytest

from lullground.pulse import Pulse, PulseError, read, write


def sample(aggressor=True):
    t = np.arange(400)
    victim = 0.1 * np.exp(-((t - 60) / 20.0) ** 2) - 1e-3
    far = 3e-3 * np.exp(-((t - 70) / 10.0) ** 2) if aggressor else None
    return Pulse("slow", "long" if aggressor else "short", 5e-12, 500e-12, victim, far)


def test_round_trip(tmp_path):
    for pulse in (sample(True), sample(False)):
        path = tmp_path / f"{pulse.route}.pulse"
        write(path, pulse)
        back = read(path)
        assert (back.corner, back.route, back.step, back.ui) == (pulse.corner, pulse.route, pulse.step, pulse.ui)
        assert np.array_equal(back.victim, pulse.victim)
        if pulse.aggressor is None:
            assert back.aggressor is None
        else:
            assert np.array_equal(back.aggressor, pulse.aggressor)


def written(tmp_path):
    path = tmp_path / "p.pulse"
    write(path, sample())
    return path, path.read_text().splitlines()


def test_truncated(tmp_path):
    path, lines = written(tmp_path)
    path.write_text("\n".join(lines[:200]) + "\n")
    with pytest.raises(PulseError, match="truncated"):
        read(path)


def test_garbled_number(tmp_path):
    path, lines = written(tmp_path)
    fields = lines[100].split()
    lines[100] = " ".join(["0.01.5", fields[1]])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(PulseError, match="not a number"):
        read(path)


def test_missing_key(tmp_path):
    path, lines = written(tmp_path)
    path.write_text("\n".join(line for line in lines if not line.startswith("ui =")) + "\n")
    with pytest.raises(PulseError, match="lacks ui"):
        read(path)


def test_wrong_count(tmp_path):
    path, lines = written(tmp_path)
    lines = [line.replace("samples = 400", "samples = 401") for line in lines]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(PulseError, match="400 samples where the header gives 401"):
        read(path)


def test_missing_file(tmp_path):
    with pytest.raises(PulseError, match="no such file"):
        read(tmp_path / "absent.pulse")


def test_unwritable_pulse(tmp_path):
    pulse = sample()
    bad = Pulse(pulse.corner, pulse.route, pulse.step, pulse.ui, pulse.victim, pulse.aggressor[:-1])
    with pytest.raises(PulseError, match="as long as"):
        write(tmp_path / "bad.pulse", bad)


# word clock of the pulse runs

def _word_clock(phase, stop=40e-9, step=5e-12, vdd=1.2):
    from lullground.deck import WORD
    t = np.arange(0.0, stop, step)
    high = ((t - phase) % WORD) < WORD / 2
    return t, np.where(high, vdd, 0.0)


def test_word_clock_drift_known_phase():
    from lullground.blocks import word_clock_drift
    t, ck250 = _word_clock(1.273e-9)
    assert word_clock_drift(t, ck250, 1.2, 1.273e-9, 10e-9) < 10e-12
    assert abs(word_clock_drift(t, ck250, 1.2, 0.787e-9, 10e-9) - 0.486e-9) < 10e-12
    assert abs(word_clock_drift(t, ck250, 1.2, 1.773e-9, 10e-9) - 0.5e-9) < 10e-12


def test_word_clock_drift_wraps_at_a_word():
    from lullground.blocks import word_clock_drift
    t, ck250 = _word_clock(3.9e-9)
    assert abs(word_clock_drift(t, ck250, 1.2, 0.1e-9, 10e-9) - 0.2e-9) < 10e-12


def test_word_clock_drift_without_edges():
    from lullground.blocks import word_clock_drift
    from lullground.deck import LaneError
    t = np.arange(0.0, 40e-9, 5e-12)
    with pytest.raises(LaneError):
        word_clock_drift(t, np.zeros_like(t), 1.2, 1e-9, 10e-9)
