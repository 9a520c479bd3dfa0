import subprocess
from pathlib import Path

import numpy as np
import pytest

from lullground import channel
from lullground.prbs import prbs9

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"

# ladder against closed form up to 5 GHz
AC_DB_TOLERANCE = 0.1
AC_DEGREE_TOLERANCE = 1.0
# pulse against the inverse FFT of S21, relative to its peak
PULSE_PEAK_TOLERANCE = 0.01
PULSE_SHAPE_TOLERANCE = 0.01
PULSE_TIME_TOLERANCE = 5e-12

PORTS = """
Vsource source 0 dc 0 ac 1 {wave}
Rsource source near 50
Cnear near 0 200f
Cfar far 0 200f
Rfar far 0 50
"""

QUIET_AGGRESSOR = """
Ragg_near agg_near 0 50
Cagg_near agg_near 0 200f
Ragg_far agg_far 0 50
Cagg_far agg_far 0 200f
"""


def instance(name):
    if channel.line(name).coupled:
        return f"Xchannel near far agg_near agg_far {name}\n" + QUIET_AGGRESSOR
    return f"Xchannel near far {name}\n"


def ngspice(tmp_path, title, body, analysis, vectors):
    """Run one deck and return the columns that wrdata wrote for each vector."""
    deck = tmp_path / "deck.sp"
    outputs = []
    lines = [title, body, ".control", "set num_threads=1", analysis]
    for index, vector in enumerate(vectors):
        output = tmp_path / f"out{index}.txt"
        output.unlink(missing_ok=True)
        lines.append(f"wrdata {output} {vector}")
        outputs.append(output)
    lines += [".endc", ".end", ""]
    deck.write_text("\n".join(lines))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    columns = []
    for output in outputs:
        assert output.exists(), f"ngspice wrote no {output.name}\n{result.stdout}{result.stderr}"
        data = np.loadtxt(output, ndmin=2)
        assert data.shape[0] > 0
        columns.append(data)
    return columns


def include(name):
    return f".include {BENCHES / (name + '.spice')}\n"


def ladder_s21(tmp_path, name, analysis):
    body = include(name) + PORTS.format(wave="") + instance(name)
    (data,) = ngspice(tmp_path, f"{name} s21", body, analysis, ["v(far)"])
    return data[:, 0], 2.0 * (data[:, 1] + 1j * data[:, 2])


@pytest.mark.parametrize(
    "name, loss_db, rdc_limit",
    [("channel_short", 1.5, 2.0), ("channel_long", 6.0, 10.0), ("channel_long_clock", 6.0, 10.0)],
)
def test_loss_at_1ghz(tmp_path, name, loss_db, rdc_limit):
    _, s21 = ladder_s21(tmp_path, name, "ac lin 1 1e9 1e9")
    assert abs(-20 * np.log10(abs(s21[0])) - loss_db) < 0.1
    assert abs(channel.s21_db(name, 1e9) + loss_db) < 0.1

    # 1 A into the near end with the far end shorted
    body = include(name) + "Iforce 0 near dc 1\nVshort far 0 dc 0\n" + instance(name)
    (data,) = ngspice(tmp_path, f"{name} dc", body, "op", ["v(near)"])
    resistance = data[0, 1]
    assert 0.5 < resistance < rdc_limit
    assert resistance == pytest.approx(channel.dc_resistance(name), rel=1e-3)


@pytest.mark.parametrize("name", ["channel_short", "channel_long", "channel_long_clock"])
def test_ladder_matches_closed_form(tmp_path, name):
    f, ladder = ladder_s21(tmp_path, name, "ac lin 100 50e6 5e9")
    closed = channel.s21(name, f)
    assert np.max(np.abs(20 * np.log10(np.abs(ladder / closed)))) < AC_DB_TOLERANCE
    assert np.max(np.abs(np.angle(ladder / closed, deg=True))) < AC_DEGREE_TOLERANCE
    # phase must wind by more than a turn on the long line, so a sign slip cannot pass
    assert np.abs(np.unwrap(np.angle(closed))[-1]) > (1.0 if name == "channel_short" else 2 * np.pi)


@pytest.mark.parametrize("name", ["channel_short", "channel_long_clock"])
def test_pulse_matches_inverse_fft(tmp_path, name):
    step, samples = 2.5e-12, 16384
    start, width, edge = 1e-9, 500e-12, 50e-12
    wave = f"pwl(0 0 {start} 0 {start + edge} 1 {start + width} 1 {start + width + edge} 0)"
    body = include(name) + PORTS.format(wave=wave) + instance(name)
    (data,) = ngspice(tmp_path, f"{name} pulse", body, "tran 1p 12n 0 2.5p", ["v(far)"])

    time = np.arange(samples) * step
    source = np.interp(time, [0, start, start + edge, start + width, start + width + edge], [0, 0, 1, 1, 0])
    f = np.fft.rfftfreq(samples, step)
    closed = np.fft.irfft(np.fft.rfft(source) * channel.s21(name, f) / 2.0, samples)
    ladder = np.interp(time, data[:, 0], data[:, 1], right=np.nan)

    window = time < 12e-9
    peak = np.max(closed[window])
    assert peak > 0.05
    assert np.max(ladder[window]) == pytest.approx(peak, rel=PULSE_PEAK_TOLERANCE)
    assert np.max(np.abs(ladder[window] - closed[window])) < PULSE_SHAPE_TOLERANCE * peak

    # the flat top leaves the time of the peak loose, so time the rising edge
    rise = [time[np.argmax(trace > peak / 2)] for trace in (closed, ladder)]
    assert abs(rise[1] - rise[0]) < PULSE_TIME_TOLERANCE


def test_far_end_crosstalk(tmp_path):
    fitted = channel.line("channel_long")
    time, victim = channel.crosstalk(fitted)
    worst = int(time[np.argmax(np.abs(victim))] / channel.BIT_S)

    # run the 80 bits that lead up to the worst crossing, which covers the tail
    bits = prbs9(511)[worst - 80: worst + 4]
    points = [(0.0, bits[0])]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            edge = index * channel.BIT_S
            points += [(edge, bits[index - 1]), (edge + channel.EDGE_S, bits[index])]
    wave = " ".join(f"{t:.6g} {0.2 if bit else -0.2}" for t, bit in points)
    body = include("channel_long") + f"""
Vagg source 0 pwl({wave})
Ragg source agg_near 50
Cagg_near agg_near 0 200f
Rvictim near 0 50
Cnear near 0 200f
Xchannel near far agg_near agg_far channel_long
Rfar far 0 68
Cfar far 0 200f
Ragg_far agg_far 0 68
Cagg_far agg_far 0 200f
"""
    end = len(bits) * channel.BIT_S
    (data,) = ngspice(tmp_path, "channel_long crosstalk", body, f"tran 2p {end:.6g} 0 5p", ["v(far)"])
    assert data[-1, 0] > end * 0.99

    peak = np.max(np.abs(data[:, 1])) / 0.2
    assert 0.025 < peak < 0.035
    assert peak == pytest.approx(np.max(np.abs(victim)) / 0.2, rel=0.05)


GOOD = dict(channel.CHANNELS["channel_short"])


@pytest.mark.parametrize(
    "change, message",
    [
        ({"loss_db": None}, "'loss_db' is missing"),
        ({"length_mm": "3mm"}, "'length_mm' must be a number"),
        ({"tan_delta": float("nan")}, "'tan_delta' must be a number"),
        ({"section_mm": -0.5}, "'section_mm' = -0.5 is outside"),
        ({"loss_dB": 1.5}, "unknown parameter 'loss_dB'"),
        ({"loss_db": 0.01}, "alone exceed loss_db"),
        ({"fext": 0.03}, "'coupling_ratio' is missing"),
    ],
)
def test_bad_parameter_fails(change, message):
    params = dict(GOOD)
    for key, value in change.items():
        if value is None:
            del params[key]
        else:
            params[key] = value
    with pytest.raises(channel.ChannelError, match=message):
        channel.line("channel_test", params)


def test_unknown_channel_fails():
    with pytest.raises(channel.ChannelError, match="unknown channel 'nokit'"):
        channel.s21_db("nokit", 1e9)


@pytest.mark.parametrize("name", list(channel.CHANNELS))
def test_benches_are_generated(name):
    text = (BENCHES / f"{name}.spice").read_text()
    assert text.splitlines()[1] == "* generated by lullground/channel.py, do not edit"
    assert text == channel.netlist(name), "rerun python -m lullground.channel --write benches"
