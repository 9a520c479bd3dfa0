import argparse
import functools
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf
from scipy.optimize import brentq, nnls
from skrf.media import DefinedGammaZ0

from lullground.prbs import prbs9

PORT_OHM = 50.0
PAD_F = 200e-15
LOSS_HZ = 1e9
# a line has no finite characteristic impedance at DC, so the DC point is taken
# at 10 Hz, where every channel is within 1e-6 of its DC gain
DC_HZ = 10.0

# aggressor as a neighbouring lane's driver
AGGRESSOR_VOLT = 0.2
AGGRESSOR_OHM = 50.0
EDGE_S = 50e-12
BIT_S = 500e-12
TERM_OHM = 68.0

# two poles a decade hold the fitted sqrt(f) law within 4% from 20 MHz to 25 GHz
SKIN_POLES_HZ = np.logspace(7, 11, 9)
SKIN_BAND_HZ = (1e7, 5e10)
DIELECTRIC_POLES_HZ = np.logspace(8, 11, 4)
DIELECTRIC_BAND_HZ = (1e8, 5e10)

LONG = {
    "length_mm": 25.0,
    "section_mm": 0.5,
    "z0_ohm": 50.0,
    "delay_ps_per_mm": 6.5,
    "loss_db": 6.0,
    "rdc_ohm": 8.0,
    "tan_delta": 0.02,
}

CHANNELS = {
    "channel_short": {
        "length_mm": 3.0,
        "section_mm": 0.5,
        "z0_ohm": 50.0,
        "delay_ps_per_mm": 6.5,
        "loss_db": 1.5,
        "rdc_ohm": 1.5,
        "tan_delta": 0.02,
    },
    # the 3% fext is a target that the coupling is solved for, not a figure of
    # any geometry, and the capacitive coupling is half the inductive one, as on
    # a microstrip, so the far-end crosstalk does not cancel
    "channel_long": dict(LONG, fext=0.03, coupling_ratio=0.5),
    "channel_long_clock": dict(LONG),
}

REQUIRED = ("length_mm", "section_mm", "z0_ohm", "delay_ps_per_mm", "loss_db", "rdc_ohm", "tan_delta")
COUPLING = ("fext", "coupling_ratio")
LIMITS = {
    "length_mm": (0.0, 1000.0),
    "section_mm": (0.0, 1.0),
    "z0_ohm": (1.0, 1000.0),
    "delay_ps_per_mm": (1.0, 100.0),
    "loss_db": (0.0, 60.0),
    "rdc_ohm": (0.0, 1000.0),
    "tan_delta": (0.0, 0.5),
    "fext": (0.0, 0.5),
    "coupling_ratio": (0.0, 0.95),
}


class ChannelError(ValueError):
    pass


@dataclass(frozen=True)
class Line:
    """Per-unit-length parameters in SI units (ohm/m, H/m, F/m).

    Skin branches are parallel R-L pairs in series with r and l. Dielectric
    branches are series R-C pairs in shunt with c, their R in ohm m.
    """

    name: str
    length: float
    sections: int
    r: float
    l: float
    c: float
    skin: tuple
    dielectric: tuple
    lm: float = 0.0
    cm: float = 0.0

    @property
    def coupled(self):
        return self.lm > 0.0 or self.cm > 0.0

    def z(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        total = self.r + s * self.l
        for resistance, inductance in self.skin:
            total = total + s * inductance * resistance / (resistance + s * inductance)
        return total

    def y(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        total = s * self.c
        for resistance, capacitance in self.dielectric:
            total = total + s * capacitance / (1.0 + s * resistance * capacitance)
        return total

    def modes(self, f):
        """Series impedance and shunt admittance of the even and odd modes."""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        z, y = self.z(f), self.y(f)
        return (z + s * self.lm, y), (z - s * self.lm, y + 2.0 * s * self.cm)


def check(name, params):
    """Raise ChannelError unless params holds every parameter as a number in range."""
    if not isinstance(params, dict):
        raise ChannelError(f"{name}: parameters must be a table, got {type(params).__name__}")
    coupled = any(key in params for key in COUPLING)
    expected = REQUIRED + (COUPLING if coupled else ())
    for key in params:
        if key not in expected:
            raise ChannelError(f"{name}: unknown parameter '{key}'")
    for key in expected:
        if key not in params:
            raise ChannelError(f"{name}: parameter '{key}' is missing")
        value = params[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ChannelError(f"{name}: parameter '{key}' must be a number, got {value!r}")
        low, high = LIMITS[key]
        if not low < value < high and not (key in ("rdc_ohm", "tan_delta") and value == 0.0):
            raise ChannelError(f"{name}: parameter '{key}' = {value} is outside ({low}, {high})")
    if params["section_mm"] > params["length_mm"]:
        raise ChannelError(f"{name}: section_mm is longer than the line")


def _unit_fit(poles, band, target, basis):
    """Non-negative least-squares weights of the pole basis against a target."""
    f = np.logspace(math.log10(band[0]), math.log10(band[1]), 200)
    columns = np.array([basis(f, pole) for pole in poles]).T
    goal = target(f)
    weight = 1.0 / np.abs(goal)
    matrix = columns * weight[:, None]
    if np.iscomplexobj(matrix):
        matrix = np.vstack([matrix.real, matrix.imag])
        goal = np.concatenate([(goal * weight).real, (goal * weight).imag])
    else:
        goal = goal * weight
    values, _ = nnls(matrix, goal)
    return [(pole, value) for pole, value in zip(poles, values) if value > 0.0]


@functools.lru_cache(maxsize=None)
def _skin_unit():
    """R-L pairs that sum to (1 + j) sqrt(f / 1 GHz) ohm/m over the band."""
    pairs = _unit_fit(
        SKIN_POLES_HZ,
        SKIN_BAND_HZ,
        lambda f: (1 + 1j) * np.sqrt(f / LOSS_HZ),
        lambda f, pole: 1j * (f / pole) / (1 + 1j * f / pole),
    )
    return tuple((r, r / (2 * np.pi * pole)) for pole, r in pairs)


@functools.lru_cache(maxsize=None)
def _dielectric_unit():
    """R-C pairs whose conductance is omega times 1 F/m over the band."""
    pairs = _unit_fit(
        DIELECTRIC_POLES_HZ,
        DIELECTRIC_BAND_HZ,
        lambda f: 2 * np.pi * f,
        lambda f, pole: (f / pole) ** 2 / (1 + (f / pole) ** 2),
    )
    return tuple((1.0 / g, g / (2 * np.pi * pole)) for pole, g in pairs)


def _grid(f):
    return np.maximum(np.atleast_1d(np.asarray(f, dtype=float)), DC_HZ)


def _two_port(z, y, length, f, pad_f):
    """Uniform line between two shunt pads, at 50 ohm ports, on the frequencies f."""
    media = DefinedGammaZ0(
        skrf.Frequency.from_f(f, unit="hz"), z0_port=PORT_OHM, z0=np.sqrt(z / y), gamma=np.sqrt(z * y)
    )
    pad = media.shunt_capacitor(pad_f)
    return pad ** media.line(length, unit="m") ** pad


def _gain(two_port, source_ohm, load_ohm):
    """Load voltage over source open-circuit voltage.

    load_ohm None leaves the far end open apart from its pad.
    """
    if load_ohm is None:
        a = two_port.a
        return 1.0 / (a[:, 0, 0] + source_ohm * a[:, 1, 0])
    terminated = two_port.copy()
    terminated.renormalize([source_ohm, load_ohm])
    return terminated.s[:, 1, 0] * np.sqrt(load_ohm / source_ohm) / 2.0


@functools.lru_cache(maxsize=None)
def _uncoupled(name, items):
    params = dict(items)
    check(name, params)
    length = params["length_mm"] * 1e-3
    delay = params["delay_ps_per_mm"] * 1e-12 / 1e-3
    z0 = params["z0_ohm"]
    inductance = z0 * delay
    capacitance = delay / z0
    sections = max(1, math.ceil(round(params["length_mm"] / params["section_mm"], 9)))

    loss_tangent = capacitance * params["tan_delta"]
    dielectric = ()
    if loss_tangent > 0.0:
        dielectric = tuple((r / loss_tangent, c * loss_tangent) for r, c in _dielectric_unit())
    # take the branches' own capacitance at the loss frequency out of the line
    w = 2 * np.pi * LOSS_HZ
    added = sum((1.0 / (1.0 + 1j * w * r * c)).real * c for r, c in dielectric)
    shunt = capacitance - added

    def build(scale):
        skin = tuple((r * scale, l * scale) for r, l in _skin_unit()) if scale > 0.0 else ()
        return Line(name, length, sections, params["rdc_ohm"] / length, inductance, shunt, skin, dielectric)

    f = _grid(LOSS_HZ)

    def excess(scale):
        line = build(scale)
        through = _two_port(line.z(f), line.y(f), length, f, PAD_F).s[0, 1, 0]
        return -20 * math.log10(abs(through)) - params["loss_db"]

    if excess(0.0) > 0.0:
        raise ChannelError(f"{name}: rdc_ohm and tan_delta alone exceed loss_db")
    high = 1.0
    for _ in range(60):
        if excess(high) > 0.0:
            break
        high *= 2.0
    else:
        raise ChannelError(f"{name}: loss_db cannot be reached")
    return build(brentq(excess, 0.0, high, xtol=1e-9, rtol=1e-12))


def aggressor_wave(bits, step):
    """Open-circuit aggressor voltage sampled at step over one period."""
    samples = int(round(BIT_S / step))
    levels = np.where(np.asarray(bits) > 0, AGGRESSOR_VOLT, -AGGRESSOR_VOLT)
    previous = np.roll(levels, 1)
    ramp = np.clip(np.arange(samples) * step / EDGE_S, 0.0, 1.0)
    return (previous[:, None] + (levels - previous)[:, None] * ramp[None, :]).ravel()


def _mode_networks(line, f, pad_f):
    """Even and odd mode two-ports of a coupled pair, pads at all four ends."""
    (z_even, y_even), (z_odd, y_odd) = line.modes(f)
    return _two_port(z_even, y_even, line.length, f, pad_f), _two_port(z_odd, y_odd, line.length, f, pad_f)


def _far_end(line, f, source_ohm, load_ohm, pad_f):
    """Victim and aggressor far-end voltages over the aggressor's source voltage.

    The victim's near end sees the same source resistance at 0 V.
    """
    even, odd = (_gain(mode, source_ohm, load_ohm) for mode in _mode_networks(line, _grid(f), pad_f))
    return (even - odd) / 2.0, (even + odd) / 2.0


def crosstalk(line, step=2.5e-12):
    """Victim far-end voltage for the periodic PRBS9 aggressor, and its time axis.

    Victim driven by 50 ohm at 0 V, aggressor by its driver, both far ends in
    68 ohm, every end with its pad.
    """
    wave = aggressor_wave(prbs9(511), step)
    f = np.fft.rfftfreq(wave.size, step)
    victim, _ = _far_end(line, f, AGGRESSOR_OHM, TERM_OHM, PAD_F)
    return np.arange(wave.size) * step, np.fft.irfft(np.fft.rfft(wave) * victim, wave.size)


def _coupled(name, items):
    params = dict(items)
    base = _uncoupled(name, tuple((k, v) for k, v in items if k not in COUPLING))

    # the mutual capacitance comes out of the ground one, so each line keeps its
    # own self capacitance and the victim's loss moves only in second order
    def build(k_l):
        mutual = params["coupling_ratio"] * k_l * base.c
        return Line(
            name, base.length, base.sections, base.r, base.l, base.c - mutual, base.skin, base.dielectric,
            lm=k_l * base.l, cm=mutual,
        )

    def excess(k_l):
        _, victim = crosstalk(build(k_l))
        return np.max(np.abs(victim)) / AGGRESSOR_VOLT - params["fext"]

    if excess(0.9) < 0.0:
        raise ChannelError(f"{name}: fext cannot be reached with coupling under 0.9")
    return build(brentq(excess, 0.0, 0.9, xtol=1e-7))


@functools.lru_cache(maxsize=None)
def _derive(name, items):
    if any(key in COUPLING for key, _ in items):
        check(name, dict(items))
        return _coupled(name, items)
    return _uncoupled(name, items)


def line(name, params=None):
    """Fitted per-unit-length line of a channel, from CHANNELS unless params is given."""
    if params is None:
        if name not in CHANNELS:
            raise ChannelError(f"unknown channel '{name}'")
        params = CHANNELS[name]
    check(name, params)
    return _derive(name, tuple(sorted(params.items())))


def network(name, f, pad_f=PAD_F):
    """Closed-form two-port of a channel at 50 ohm ports, pads included.

    A coupled channel is seen from its victim, with the aggressor's ends at
    0 V behind the same ports and pads.
    """
    fitted = line(name)
    grid = _grid(f)
    if not fitted.coupled:
        return _two_port(fitted.z(grid), fitted.y(grid), fitted.length, grid, pad_f)
    even, odd = _mode_networks(fitted, grid, pad_f)
    return skrf.Network(frequency=even.frequency, s=(even.s + odd.s) / 2.0, z0=PORT_OHM, name=name)


def gain(name, f, source_ohm=PORT_OHM, load_ohm=PORT_OHM, pad_f=PAD_F):
    """Closed-form far-end over source voltage, pads included.

    load_ohm None leaves the far end open. On a coupled channel the aggressor
    sees the same source and load at 0 V.
    """
    fitted = line(name)
    if not fitted.coupled:
        grid = _grid(f)
        through = _gain(_two_port(fitted.z(grid), fitted.y(grid), fitted.length, grid, pad_f), source_ohm, load_ohm)
    else:
        _, through = _far_end(fitted, f, source_ohm, load_ohm, pad_f)
    return through.reshape(np.shape(f))


def fext_gain(name, f, source_ohm=AGGRESSOR_OHM, load_ohm=TERM_OHM, pad_f=PAD_F):
    """Closed-form victim far-end voltage over the aggressor's source voltage."""
    fitted = line(name)
    if not fitted.coupled:
        raise ChannelError(f"{name} has no aggressor")
    victim, _ = _far_end(fitted, f, source_ohm, load_ohm, pad_f)
    return victim.reshape(np.shape(f))


def s21(name, f):
    """Closed-form S21 between 50 ohm ports with both pads."""
    return network(name, f).s[:, 1, 0].reshape(np.shape(f))


def s21_db(name, f):
    return 20.0 * np.log10(np.abs(s21(name, f)))


def dc_resistance(name):
    fitted = line(name)
    return fitted.r * fitted.length


def _value(number):
    return f"{number:.6g}"


def _half_line(prefix, a, b, fitted, dx):
    rows = [f"R{prefix}dc {a} {prefix}1 {_value(fitted.r * dx)}"]
    node = f"{prefix}1"
    rows.append(f"L{prefix} {node} {prefix}2 {_value(fitted.l * dx)}")
    node = f"{prefix}2"
    for index, (resistance, inductance) in enumerate(fitted.skin, start=1):
        last = index == len(fitted.skin)
        after = b if last else f"{prefix}{index + 2}"
        rows.append(f"R{prefix}s{index} {node} {after} {_value(resistance * dx)}")
        rows.append(f"L{prefix}s{index} {node} {after} {_value(inductance * dx)}")
        node = after
    for end in (a, b):
        rows.append(f"C{prefix}{end} {end} 0 {_value(fitted.c * dx / 2)}")
        for index, (resistance, capacitance) in enumerate(fitted.dielectric, start=1):
            rows.append(f"R{prefix}d{index}{end} {end} {prefix}d{index}{end} {_value(resistance * 2 / dx)}")
            rows.append(f"C{prefix}d{index}{end} {prefix}d{index}{end} 0 {_value(capacitance * dx / 2)}")
    return rows


def netlist(name):
    """Text of the channel's SPICE file."""
    fitted = line(name)
    dx = fitted.length / fitted.sections
    kind = "coupled pair" if fitted.coupled else "trace"
    rows = [
        f"* {name}: {fitted.length * 1e3:g} mm {kind}, rlgc ladder of {fitted.sections} sections",
        "* generated by lullground/channel.py, do not edit",
        "",
    ]
    ports = "a b agg_a agg_b" if fitted.coupled else "a b"
    rows.append(f".subckt {name}_section {ports}")
    rows.append("* victim" if fitted.coupled else "* line")
    rows += _half_line("v", "a", "b", fitted, dx)
    if fitted.coupled:
        rows.append("")
        rows.append("* aggressor")
        rows += _half_line("g", "agg_a", "agg_b", fitted, dx)
        rows.append("")
        rows.append("* coupling")
        rows.append(f"Kvg Lv Lg {_value(fitted.lm / fitted.l)}")
        rows.append(f"Cma a agg_a {_value(fitted.cm * dx / 2)}")
        rows.append(f"Cmb b agg_b {_value(fitted.cm * dx / 2)}")
    rows.append(f".ends {name}_section")
    rows.append("")

    outer = "near far agg_near agg_far" if fitted.coupled else "near far"
    rows.append(f".subckt {name} {outer}")
    for index in range(1, fitted.sections + 1):
        first = "near" if index == 1 else f"n{index - 1}"
        second = "far" if index == fitted.sections else f"n{index}"
        nodes = f"{first} {second}"
        if fitted.coupled:
            first = "agg_near" if index == 1 else f"m{index - 1}"
            second = "agg_far" if index == fitted.sections else f"m{index}"
            nodes += f" {first} {second}"
        rows.append(f"X{index} {nodes} {name}_section")
    rows.append(f".ends {name}")
    return "\n".join(rows) + "\n"


def write(directory):
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    paths = []
    for name in CHANNELS:
        path = directory / f"{name}.spice"
        path.write_text(netlist(name))
        paths.append(path)
    return paths


def plot(path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f = np.linspace(1e7, 10e9, 500)
    figure, axis = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    for name, label in (("channel_short", "short, 3 mm"), ("channel_long", "long, 25 mm")):
        axis.plot(f / 1e9, s21_db(name, f), label=label)
    axis.axvline(1.0, color="0.6", linewidth=0.8)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("|S21| (dB), 50 ohm ports, pads")
    axis.set_xlim(0, 10)
    axis.grid(True, linewidth=0.4)
    axis.legend()
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, metadata={"Software": None})
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lullground.channel")
    parser.add_argument("--write", metavar="DIR", help="write the channel netlists into DIR")
    parser.add_argument("--plot", metavar="PNG", help="plot |S21| of both channels")
    args = parser.parse_args(argv)
    if not args.write and not args.plot:
        parser.error("give --write or --plot")
    if args.write:
        for path in write(args.write):
            print(path)
    if args.plot:
        plot(args.plot)
        print(args.plot)


if __name__ == "__main__":
    main()
