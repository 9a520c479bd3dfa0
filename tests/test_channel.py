import math
import subprocess
from pathlib import Path

import numpy as np
import pytest
import skrf

from lullground import channel
from lullground.prbs import prbs9

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"

# ladder against closed form up to 5 GHz
AC_DB_TOLERANCE = 0.1
AC_DEGREE_TOLERANCE = 1.0
REFLECTION_TOLERANCE = 0.01
# pulse against the inverse FFT of S21, relative to its peak
PULSE_PEAK_TOLERANCE = 0.01
PULSE_SHAPE_TOLERANCE = 0.01
PULSE_TIME_TOLERANCE = 5e-12

# the pole fits hold their laws within these shares between the two test frequencies
LAW_HZ = (2e8, 5e9)
SKIN_TOLERANCE = 0.03
DIELECTRIC_TOLERANCE = 0.07

# figures of the channel table, ladder and closed form
LOSS_DB_TOLERANCE = 0.01
FIGURES = [
    ("channel_short", 1.50, 1.5),
    ("channel_long", 6.06, 8.0),
    ("channel_long_clock", 6.00, 8.0),
]
FEXT_PEAK = 0.030
FEXT_TOLERANCE = 0.0005

PORT = """
Vsource{copy} source{copy} 0 dc 0 ac 1 {wave}
Rsource{copy} source{copy} {copy}{driven} 50
Cdriven{copy} {copy}{driven} 0 200f
Cother{copy} {copy}{other} 0 200f
Rother{copy} {copy}{other} 0 50
"""

QUIET_AGGRESSOR = """
Ragg_near{copy} {copy}agg_near 0 50
Cagg_near{copy} {copy}agg_near 0 200f
Ragg_far{copy} {copy}agg_far 0 50
Cagg_far{copy} {copy}agg_far 0 200f
"""


def instance(name, copy=""):
    if channel.line(name).coupled:
        nodes = f"{copy}near {copy}far {copy}agg_near {copy}agg_far"
        return f"Xchannel{copy} {nodes} {name}\n" + QUIET_AGGRESSOR.format(copy=copy)
    return f"Xchannel{copy} {copy}near {copy}far {name}\n"


def port(copy="", driven="near", wave=""):
    other = "far" if driven == "near" else "near"
    return PORT.format(copy=copy, driven=driven, other=other, wave=wave)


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


def phasor(data):
    return data[:, 1] + 1j * data[:, 2]


def ladder_network(tmp_path, name, analysis):
    """Two-port of the ladder at 50 ohm ports with both pads, one copy driven from each end."""
    body = include(name)
    for copy, driven in (("f", "near"), ("r", "far")):
        body += port(copy, driven) + instance(name, copy)
    vectors = ["v(fnear)", "v(ffar)", "v(rnear)", "v(rfar)"]
    forward_near, forward_far, reverse_near, reverse_far = ngspice(
        tmp_path, f"{name} s-parameters", body, analysis, vectors
    )
    s = np.empty((forward_near.shape[0], 2, 2), dtype=complex)
    s[:, 0, 0] = 2.0 * phasor(forward_near) - 1.0
    s[:, 1, 0] = 2.0 * phasor(forward_far)
    s[:, 0, 1] = 2.0 * phasor(reverse_near)
    s[:, 1, 1] = 2.0 * phasor(reverse_far) - 1.0
    frequency = skrf.Frequency.from_f(forward_near[:, 0], unit="hz")
    return skrf.Network(frequency=frequency, s=s, z0=channel.PORT_OHM, name=f"{name} ladder")


def section_immittance(tmp_path, name):
    """Series impedance and near-end shunt admittance of one ladder section at LAW_HZ.

    The section is driven at a with its far end b held at 0 V, so the current
    into b is the series current alone.
    """
    body = include(name) + f"Vdrive a 0 dc 0 ac 1\nVshort b 0 dc 0\nXsection a b {name}_section\n"
    # ac lin with two points stops at the first, so step 200 MHz and keep the ends
    analysis = f"ac lin 25 {LAW_HZ[0]:g} {LAW_HZ[1]:g}"
    drive, short = ngspice(tmp_path, f"{name} section", body, analysis, ["i(vdrive)", "i(vshort)"])
    drive, short = drive[[0, -1]], short[[0, -1]]
    assert np.allclose(drive[:, 0], LAW_HZ)
    series = phasor(short)
    return 1.0 / series, -phasor(drive) - series


def per_metre(name):
    """Inductance, capacitance and DC resistance per metre from the channel's own table."""
    params = channel.CHANNELS[name]
    delay = params["delay_ps_per_mm"] * 1e-9
    length = params["length_mm"] * 1e-3
    return params["z0_ohm"] * delay, delay / params["z0_ohm"], params["rdc_ohm"] / length


def sections(name):
    params = channel.CHANNELS[name]
    return math.ceil(round(params["length_mm"] / params["section_mm"], 9))


def check_skin(name, skin):
    """The internal impedance of a sqrt(f) skin law is (1 + j) times a resistance that grows as sqrt(f)."""
    assert skin.real[1] / skin.real[0] == pytest.approx(math.sqrt(LAW_HZ[1] / LAW_HZ[0]), rel=SKIN_TOLERANCE), name
    assert skin.imag == pytest.approx(skin.real, rel=SKIN_TOLERANCE), name


def check_dielectric(name, conductance, tan_delta):
    _, capacitance, _ = per_metre(name)
    law = 2 * np.pi * np.array(LAW_HZ) * capacitance * tan_delta
    assert conductance == pytest.approx(law, rel=DIELECTRIC_TOLERANCE), name


@pytest.mark.parametrize("name", list(channel.CHANNELS))
def test_closed_form_skin_law(name):
    inductance, _, resistance = per_metre(name)
    fitted = channel.line(name)
    f = np.array(LAW_HZ)
    check_skin(name, fitted.z(f) - resistance - 2j * np.pi * f * inductance)


@pytest.mark.parametrize("name", list(channel.CHANNELS))
def test_closed_form_dielectric_law(name):
    fitted = channel.line(name)
    check_dielectric(name, fitted.y(np.array(LAW_HZ)).real, channel.CHANNELS[name]["tan_delta"])


@pytest.mark.parametrize("name", ["channel_short", "channel_long_clock"])
@pytest.mark.parametrize("tan_delta", [0.005, 0.04])
def test_dielectric_follows_tan_delta(name, tan_delta):
    params = dict(channel.CHANNELS[name], tan_delta=tan_delta)
    fitted = channel.line(f"{name}_tan_delta", params)
    check_dielectric(name, fitted.y(np.array(LAW_HZ)).real, tan_delta)


@pytest.mark.parametrize("name", ["channel_short", "channel_long_clock"])
def test_ladder_section_laws(tmp_path, name):
    inductance, _, resistance = per_metre(name)
    dx = channel.CHANNELS[name]["length_mm"] * 1e-3 / sections(name)
    series, shunt = section_immittance(tmp_path, name)
    check_skin(name, series / dx - resistance - 2j * np.pi * np.array(LAW_HZ) * inductance)
    # half of the section's shunt sits at each end
    check_dielectric(name, 2.0 * shunt.real / dx, channel.CHANNELS[name]["tan_delta"])

    # the written values carry six digits
    fitted = channel.line(name)
    assert series == pytest.approx(fitted.z(np.array(LAW_HZ)) * dx, rel=1e-4)
    assert shunt == pytest.approx(fitted.y(np.array(LAW_HZ)) * dx / 2.0, rel=1e-4)


@pytest.mark.parametrize("name, loss_db, rdc_ohm", FIGURES)
def test_loss_at_1ghz(tmp_path, name, loss_db, rdc_ohm):
    ladder = ladder_network(tmp_path, name, "ac lin 1 1e9 1e9")
    assert -ladder.s_db[0, 1, 0] == pytest.approx(loss_db, abs=LOSS_DB_TOLERANCE)
    assert -channel.network(name, 1e9).s_db[0, 1, 0] == pytest.approx(loss_db, abs=LOSS_DB_TOLERANCE)

    # 1 A into the near end with the far end shorted
    body = include(name) + "Iforce 0 near dc 1\nVshort far 0 dc 0\n" + instance(name)
    (data,) = ngspice(tmp_path, f"{name} dc", body, "op", ["v(near)"])
    assert data[0, 1] == pytest.approx(rdc_ohm, rel=1e-3)
    assert channel.dc_resistance(name) == pytest.approx(rdc_ohm, rel=1e-3)


@pytest.mark.parametrize("name", list(channel.CHANNELS))
def test_ladder_matches_closed_form(tmp_path, name):
    ladder = ladder_network(tmp_path, name, "ac lin 100 50e6 5e9")
    closed = channel.network(name, ladder.f)
    for row, column in ((1, 0), (0, 1)):
        ratio = ladder.s[:, row, column] / closed.s[:, row, column]
        assert np.max(np.abs(20 * np.log10(np.abs(ratio)))) < AC_DB_TOLERANCE
        assert np.max(np.abs(np.angle(ratio, deg=True))) < AC_DEGREE_TOLERANCE
    for index in (0, 1):
        assert np.max(np.abs(ladder.s[:, index, index] - closed.s[:, index, index])) < REFLECTION_TOLERANCE

    # phase must wind by more than a turn on the long line, so a sign slip cannot pass
    assert np.abs(np.unwrap(np.angle(closed.s[:, 1, 0]))[-1]) > (1.0 if name == "channel_short" else 2 * np.pi)
    assert np.allclose(channel.s21(name, ladder.f), closed.s[:, 1, 0])


@pytest.mark.parametrize("name", ["channel_short", "channel_long_clock"])
def test_pulse_matches_inverse_fft(tmp_path, name):
    step, samples = 2.5e-12, 16384
    start, width, edge = 1e-9, 500e-12, 50e-12
    wave = f"pwl(0 0 {start} 0 {start + edge} 1 {start + width} 1 {start + width + edge} 0)"
    body = include(name) + port(wave=wave) + instance(name)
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
    # the coupling is solved for this peak, so the figure checks the ladder and
    # the solver rather than any measured coupling
    fitted = channel.line("channel_long")
    time, victim = channel.crosstalk(fitted)
    closed = np.max(np.abs(victim)) / channel.AGGRESSOR_VOLT
    assert closed == pytest.approx(FEXT_PEAK, abs=FEXT_TOLERANCE)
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
    assert peak == pytest.approx(FEXT_PEAK, abs=FEXT_TOLERANCE)
    assert peak == pytest.approx(closed, rel=0.05)


def test_terminations():
    rdc = channel.CHANNELS["channel_short"]["rdc_ohm"]
    assert channel.gain("channel_short", 0.0) == pytest.approx(50.0 / (100.0 + rdc), rel=1e-6)
    assert channel.gain("channel_short", 0.0, load_ohm=68.0) == pytest.approx(68.0 / (118.0 + rdc), rel=1e-6)
    assert channel.gain("channel_short", 0.0, load_ohm=None) == pytest.approx(1.0, rel=1e-6)

    # an open end is the limit of a large load
    f = np.array([1e8, 1e9, 3e9])
    open_end = channel.gain("channel_short", f, load_ohm=None)
    assert open_end == pytest.approx(channel.gain("channel_short", f, load_ohm=1e9), rel=1e-6)
    assert np.min(np.abs(open_end)) > 0.2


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
