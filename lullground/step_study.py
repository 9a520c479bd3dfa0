"""Time step and solver of the lane and pulse decks, against a 5 ps reference at one corner."""

import argparse
import concurrent.futures
import dataclasses
import json
import re
import resource
import sys

import numpy as np

from . import blocks, lane, measure, waveform
from .lane import UI, WORD, LaneError

# trained codes of the sign-off lane runs on the long route
CODES = {"slow": (0, -1, 45), "tt": (0, 0, 47)}

# long enough to pass the clock's settling at slow and leave 48 decisions on a settled clock
WORDS = 11

# cursors of the lone one, from the reference's peak
CURSORS = range(-1, 5)

# past the lone one's launch, enough for its cursors
PULSE_RECORD_UI = 12

REFERENCE = "5p"
SETTINGS = {"5p": (5e-12, False), "10p": (10e-12, False), "15p_klu": (15e-12, True), "20p": (20e-12, False), "20p_klu": (20e-12, True)}
PULSE_SETTINGS = ("5p", "10p", "15p_klu", "20p_klu")

# the length of lane.word_clock_phase's own run
WORD_CLOCK_STOP = 24e-9

TRAN = re.compile(r"(?m)^\.tran\s.*$")


def tran_line(step, stop):
    return f".tran {step:.3e} {stop:.6e} 0 {step:.3e} uic"


def with_step(deck, step, klu, stop=None):
    """The deck with its .tran line set to one cap on the step, and KLU if asked."""
    found = TRAN.findall(deck)
    if len(found) != 1:
        raise LaneError(f"the deck has {len(found)} .tran lines, one expected")
    if stop is None:
        stop = float(found[0].split()[2])
    line = tran_line(step, stop)
    if klu:
        line = ".option klu\n" + line
    return TRAN.sub(line, deck)


def timed_run(deck, folder, name):
    """One ngspice run in a worker process of its own, so the child CPU time is this run's alone."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    lane.run_ngspice(deck, folder, name)
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before


@dataclasses.dataclass
class LaneRun:
    bits: np.ndarray
    ck_edges: np.ndarray
    t: np.ndarray
    pad: np.ndarray


def lane_run(plan, path):
    """Decisions on the receive word clock after settling, receive clock edges and the pad waveform."""
    data = waveform.read_wrdata(path, lane.SAVED)
    t = data[next(iter(data))]
    vdd = plan.corner.vdd
    edges = measure.regular_edges(t, data["v(ck250_rx)"], vdd / 2, WORD, lane.WORD_TOLERANCE, lane.SETTLE)
    edges = edges[edges + lane.Q_AFTER_CK250 < t[-1]]
    bits = lane.received_bits(t, data, vdd, edges, lane.Q_AFTER_CK250)
    ck = measure.crossings(t, data["v(xrx.ck)"], vdd / 2, "both")
    return LaneRun(bits, ck[ck > lane.SETTLE], t, data["v(pad_rx_data)"])


def edge_shift(reference, edges):
    """Time from each reference edge to the nearest edge of another run, later positive."""
    if len(reference) == 0 or len(edges) == 0:
        raise LaneError("a run has no receive clock edge after settling")
    if len(edges) != len(reference):
        raise LaneError(f"{len(edges)} receive clock edges against {len(reference)} in the reference")
    nearest = np.abs(edges[None, :] - reference[:, None]).argmin(axis=1)
    return edges[nearest] - reference


def compare_lane(reference, run):
    if len(run.bits) != len(reference.bits):
        raise LaneError(f"{len(run.bits)} decisions against {len(reference.bits)} in the reference")
    start, stop = max(reference.t[0], run.t[0], lane.SETTLE), min(reference.t[-1], run.t[-1])
    grid = np.arange(start, stop, 1e-12)
    pad = np.max(np.abs(np.interp(grid, run.t, run.pad) - np.interp(grid, reference.t, reference.pad)))
    late = edge_shift(reference.ck_edges, run.ck_edges)

    # data crossings at the pad, so the clock's shift can be set against the data's
    level = 0.0
    reference_data = measure.crossings(reference.t, reference.pad, level)
    data = measure.crossings(run.t, run.pad, level)
    data_late = edge_shift(reference_data[reference_data > start], data[data > start])
    return {"decisions_changed": int(np.count_nonzero(run.bits != reference.bits)), "decisions": len(reference.bits),
            "ck_edge_max_ps": float(np.abs(late).max()) * 1e12, "ck_edge_mean_ps": float(late.mean()) * 1e12,
            "pad_edge_mean_ps": float(data_late.mean()) * 1e12, "pad_edge_max_ps": float(np.abs(data_late).max()) * 1e12,
            "pad_max_mv": float(pad) * 1e3}


def pulse_figures(t, data, vdd, lone_word, peak_time=None):
    """Peak of the lone one above the pad's level before its launch, and the pad at the cursors."""
    launch = blocks.launch_edge(t, data, vdd, lone_word)
    pad = data["v(pad_rx)"]
    before = (t > launch - UI) & (t <= launch)
    if not before.any():
        raise LaneError("no pad samples in the UI before the launch")
    level = float(pad[before].mean())
    after = (t > launch) & (t < launch + PULSE_RECORD_UI * UI)
    peak = int(np.argmax(np.where(after, pad, -np.inf)))
    if peak_time is None:
        peak_time = t[peak] - launch
    cursors = {k: float(np.interp(launch + peak_time + k * UI, t, pad)) - level for k in CURSORS}
    return {"peak_mv": (pad[peak] - level) * 1e3, "peak_ps": (t[peak] - launch) * 1e12,
            **{f"cursor{k:+d}_mv": value * 1e3 for k, value in cursors.items()}}, peak_time


def print_row(name, values):
    for key, value in values.items():
        print(f"{name}.{key} = {value:.6g}" if isinstance(value, float) else f"{name}.{key} = {value}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--skip-pulse", action="store_true")
    parser.add_argument("--analyse", action="store_true", help="compare the runs already in the folder")
    args = parser.parse_args(argv)
    corner = lane.Corner.from_environment()
    corner.folder.mkdir(parents=True, exist_ok=True)
    if corner.name not in CODES:
        raise LaneError(f"no trained codes for corner {corner.name}")
    trim_even, trim_odd, delay = CODES[corner.name]
    route = lane.ROUTES["long"]

    if args.analyse:
        data = waveform.read_wrdata(corner.folder / "word_clock.txt", ["v(ck250)"])
        word_phase = lane.steady_word_phase(data[next(iter(data))], data["v(ck250)"], corner.vdd, WORD_CLOCK_STOP)
    else:
        word_phase = lane.word_clock_phase(corner)
    plan = lane.Plan(route, corner, WORDS, word_phase + lane.D_AFTER_CK250, trim_even, trim_odd, delay)
    deck, _ = lane.lane_deck(plan)
    one, lone_word, _ = blocks.pulse_deck(corner, route, word_phase, True, "pulse_one")
    pulse_stop = lone_word + blocks.LATENCY_WORDS * WORD + PULSE_RECORD_UI * UI

    jobs = {f"lane_{name}": with_step(deck.replace("wrdata lane.txt", f"wrdata lane_{name}.txt"), *setting)
            for name, setting in SETTINGS.items()}
    if not args.skip_pulse:
        jobs.update({f"pulse_{name}": with_step(one.replace("wrdata pulse_one.txt", f"wrdata pulse_{name}.txt"), *SETTINGS[name], pulse_stop)
                     for name in PULSE_SETTINGS})
    times = corner.folder / "cpu.json"
    if args.analyse:
        cpu = json.loads(times.read_text())
    else:
        with concurrent.futures.ProcessPoolExecutor(args.jobs) as pool:
            futures = {name: pool.submit(timed_run, text, corner.folder, name) for name, text in jobs.items()}
            cpu = {name: future.result() for name, future in futures.items()}
        times.write_text(json.dumps(cpu, indent=1) + "\n")

    print(f"lane.words = {WORDS}")
    runs = {name: lane_run(plan, corner.folder / f"lane_{name}.txt") for name in SETTINGS}
    reference = runs[REFERENCE]
    for name in SETTINGS:
        print_row(f"lane.{name}", {**compare_lane(reference, runs[name]), "cpu_s": cpu[f"lane_{name}"],
                                   "cpu_vs_reference": cpu[f"lane_{name}"] / cpu[f"lane_{REFERENCE}"]})

    if not args.skip_pulse:
        names = ["v(pad_rx)", "v(s0)", "v(ph2)", "v(ck250)"]
        t, data = blocks.read_run(corner, f"pulse_{REFERENCE}", names)
        base, peak_time = pulse_figures(t, data, corner.vdd, lone_word)
        for name in PULSE_SETTINGS:
            t, data = blocks.read_run(corner, f"pulse_{name}", names)
            figures, _ = pulse_figures(t, data, corner.vdd, lone_word, peak_time)
            difference = {f"{key}_diff": figures[key] - base[key] for key in figures}
            print_row(f"pulse.{name}", {**figures, **difference, "cpu_s": cpu[f"pulse_{name}"]})
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LaneError, measure.MeasureError, waveform.WaveformError) as error:
        print(f"step study: {error}", file=sys.stderr)
        sys.exit(1)
