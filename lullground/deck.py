import dataclasses
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from . import measure, waveform

ROOT = Path(__file__).resolve().parent.parent
UI = 500e-12
WORD = 8 * UI
EDGE = 50e-12
SOURCE_OHM = 50

# the logic's output drivers behind every static control
CONTROL_OHM = 1000

# tx_serializer takes d0..d7 changing 0.5 to 1.5 ns after ck250 rises
D_AFTER_CK250 = 1.0e-9

# every run starts from zero and ramps its supplies, since the ring and the dividers have no reset
POWER_UP = 1e-9

# 15 ps with KLU changed none of 48 decisions against a 5 ps reference at slow and moved the
# receive clock 4.5 ps against the data, for a third less CPU than 10 ps
TRAN = ".option klu\n.tran 15p {stop:.6e} 0 15p uic"

STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


class LaneError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Route:
    name: str
    data_channel: str
    clock_channel: str
    terminated: bool
    aggressor: bool


ROUTES = {
    "long": Route("long", "channel_long", "channel_long_clock", True, True),
    "short": Route("short", "channel_short", "channel_short", False, False),
}


@dataclasses.dataclass
class Corner:
    header: Path
    netlist: Path
    folder: Path
    vdd: float
    vswing: float
    name: str

    @classmethod
    def from_environment(cls):
        try:
            return cls(Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]),
                       float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VSWING"]), os.environ.get("SIGNOFF_CORNER", "?"))
        except KeyError as missing:
            raise LaneError(f"{missing.args[0]} is not set; run this bench through signoff") from None


def pwl(times_levels):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in times_levels) + ")"


def nrz(bits, t0, high, low, edge=EDGE, period=UI):
    """Points of an NRZ waveform whose bit i starts its edge at t0 + i*period."""
    level = lambda bit: high if bit else low
    points = [(0.0, level(bits[0]))]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            start = t0 + index * period
            points += [(start, level(bits[index - 1])), (start + edge, level(bits[index]))]
    return points


def run_ngspice(deck, folder, name):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    bad = [line for line in (done.stdout + done.stderr).splitlines()
           if re.search(r"(?i)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector|singular matrix", line)]
    if done.returncode != 0 or bad:
        raise LaneError(f"ngspice failed in {name}: {bad[0] if bad else 'exit ' + str(done.returncode)}; see {log}")
    return done.stdout


def includes_models(corner):
    return [f'.include "{corner.header}"', f'.include "{corner.netlist}"', f'.include "{os.path.expandvars(STDCELLS)}"']


def includes(corner, route):
    channels = dict.fromkeys(("lane", route.data_channel, route.clock_channel))
    return includes_models(corner) + [f'.include "{ROOT}/benches/{name}.spice"' for name in channels]


def ramp(level):
    return f"pwl(0 0 {POWER_UP:.3e} {level})"


def static_sources(prefix, bits, vdd):
    """Static control lines prefix0.., each from a ramped level through the logic's driver resistance."""
    lines = []
    for k, bit in enumerate(bits):
        lines += [f"v{prefix}{k} {prefix}{k}_src 0 {ramp(vdd) if bit else 0}", f"r{prefix}{k} {prefix}{k}_src {prefix}{k} {CONTROL_OHM}"]
    return lines


# device count

def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if lines:
                lines[-1] += " " + line[1:]
            continue
        lines.append(line)
    return lines


INCLUDE = re.compile(r"\.include\s+\"?([^\"\s]+)\"?", re.IGNORECASE)


def _read_spice(path, seen, lines):
    path = Path(os.path.expandvars(str(path)))
    if path in seen:
        return
    seen.add(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise LaneError(f"{path}: cannot be read for the device count ({error})") from None
    for line in _logical_lines(text):
        match = INCLUDE.match(line)
        if match:
            _read_spice(path.parent / os.path.expandvars(match.group(1)), seen, lines)
        else:
            lines.append(line.lower())


def mos_devices(deck, folder, models=MOS_MODELS):
    """MOS instances that ngspice builds from a deck, its included files and their subcircuits, expanded.

    A device with m > 1 counts once, as ngspice evaluates it once.
    """
    lines = []
    seen = set()
    for line in _logical_lines(deck.split("\n", 1)[1] if "\n" in deck else ""):
        match = INCLUDE.match(line)
        if match:
            _read_spice(Path(folder) / os.path.expandvars(match.group(1)), seen, lines)
        else:
            lines.append(line.lower())

    # ngspice keeps the first of two definitions of a subcircuit
    bodies, top, current, body = {}, [], None, None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise LaneError(f"subcircuit {words[1]} is defined inside {current}")
            current = words[1]
            body = bodies.setdefault(current, []) if current not in bodies else []
        elif words[0] == ".ends":
            current = None
        elif words[0].startswith("x"):
            words = re.sub(r"\{[^}]*\}|'[^']*'", "expression", line).split()
            cells = [word for word in words[1:] if "=" not in word and word != "params:"]
            (top if current is None else body).append(cells[-1])

    counts = {}

    def count(cell, path):
        if cell in models:
            return 1
        if cell not in bodies:
            return 0
        if cell in path:
            raise LaneError(f"subcircuit {cell} instantiates itself")
        if cell not in counts:
            counts[cell] = sum(count(child, path + (cell,)) for child in bodies[cell])
        return counts[cell]

    return sum(count(cell, ()) for cell in top)


# transmit word clock

def steady_word_phase(t, ck250, vdd, stop):
    edges = measure.crossings(t, ck250, vdd / 2, "rise")
    edges = edges[edges > stop / 2]
    if len(edges) < 2 or abs(np.diff(edges).mean() - WORD) > 20e-12:
        raise LaneError("tx_clkgen gave no steady 250 MHz word clock")
    return float(edges[-1] % WORD)


def word_clock_phase(corner):
    """Phase of tx_clkgen's ck250 rising edge against the bench clock, from a short run of the transmitter alone."""
    stop = 24e-9
    lines = ["transmit word clock phase", *includes_models(corner),
             f"vvdd_data vdd_data 0 {ramp(corner.vdd)}",
             f"vck ck_src 0 pulse(0 {corner.vdd} 0 {EDGE} {EDGE} {UI / 2 - EDGE} {UI})",
             f"rck ck_src ck2g {SOURCE_OHM}",
             "xclkgen ck2g ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ck250 vdd_data 0 tx_clkgen",
             "xserializer d0 d1 d2 d3 d4 d5 d6 d7 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ck250 s0 s1 s2 s3 vdd_data 0 tx_serializer",
             *[f"rd{k} d{k} 0 {SOURCE_OHM}" for k in range(8)],
             *[f"xload_ph{k} ph{k} 0 cparasitic c=60f" for k in range(8)],
             TRAN.format(stop=stop), ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "run",
             "wrdata word_clock.txt v(ck250)", ".endc", ".end"]
    run_ngspice("\n".join(lines), corner.folder, "word_clock")
    data = waveform.read_wrdata(corner.folder / "word_clock.txt", ["v(ck250)"])
    return steady_word_phase(data[next(iter(data))], data["v(ck250)"], corner.vdd, stop)


def print_figures(figures):
    for name, value in figures.items():
        if value is None:
            continue
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
