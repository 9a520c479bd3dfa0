"""Plots of one sign-off run: a lane run's pad eye and the trace of one training."""

import argparse
import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from . import datasheet, eyeplot

LAST_BIT = 299
TRACE_COLUMNS = ("time_ns", "trim_even", "trim_odd", "dly", "state")
STATES = ("trim", "sweep_zero", "sweep_plus", "sweep_minus", "align", "mission", "halt")
STATE_COLOURS = {"trim": "tab:orange", "sweep_zero": "tab:green", "sweep_plus": "tab:blue",
                 "sweep_minus": "tab:purple", "align": "tab:gray", "mission": "white", "halt": "tab:red"}
TRIM_MOST = 31
CODES = 128


class PlotError(RuntimeError):
    pass


def eye(run_folder, bench, corner, png, run_name, source):
    """Eye of a lane bench's record at the pad, with the sampling instants at its trained code."""
    folder = Path(run_folder) / "spec" / bench / corner
    try:
        figures = datasheet.read_figures(folder / "command.log")
    except datasheet.DatasheetError as error:
        raise PlotError(str(error)) from None
    needed = ("pad_bit0_ns", "settled_from_bit", "slicer_sampling_delay_ps", "delay_code")
    missing = [name for name in needed if name not in figures]
    if missing:
        raise PlotError(f"{folder / 'command.log'} lacks {', '.join(missing)}")
    record = folder / "lane.txt"
    if not record.exists():
        raise PlotError(f"{record} does not exist")
    title = f"{bench}, {corner}, pad, code {figures['delay_code']:.0f}\n{run_name} ({source})"
    eyeplot.plot(record, figures["pad_bit0_ns"] * 1e-9, int(figures["settled_from_bit"]), LAST_BIT, png, title,
                 figures["slicer_sampling_delay_ps"] * 1e-12)


def read_trace(path):
    """Rows of a training trace as (time in ns, trim_even, trim_odd, dly, state), in time order."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise PlotError(f"{path} does not exist") from None
    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if header is None or tuple(header) != TRACE_COLUMNS:
        raise PlotError(f"{path}: header must be {','.join(TRACE_COLUMNS)}")
    rows = []
    for number, fields in enumerate(reader, start=2):
        where = f"{path}, line {number}"
        if len(fields) != len(TRACE_COLUMNS):
            raise PlotError(f"{where}: {len(fields)} fields, not {len(TRACE_COLUMNS)}")
        try:
            time = float(fields[0])
            trims = [int(field) for field in fields[1:3]]
            dly = int(fields[3])
        except ValueError:
            raise PlotError(f"{where}: {fields} is not a time and three codes") from None
        state = fields[4]
        if not math.isfinite(time) or (rows and time < rows[-1][0]):
            raise PlotError(f"{where}: time {fields[0]} does not follow {rows[-1][0] if rows else 'the start'}")
        if any(abs(trim) > TRIM_MOST for trim in trims) or not 0 <= dly < CODES:
            raise PlotError(f"{where}: codes {trims} and {dly} are out of range")
        if state not in STATES:
            raise PlotError(f"{where}: unknown state {state!r}")
        rows.append((time, *trims, dly, state))
    if len(rows) < 2:
        raise PlotError(f"{path} holds fewer than two rows")
    return rows


def state_spans(rows):
    """(start, end, state) of each stretch of one state, in ns."""
    spans = []
    for time, *_, state in rows:
        if spans and spans[-1][2] == state:
            continue
        if spans:
            spans[-1][1] = time
        spans.append([time, time, state])
    spans[-1][1] = rows[-1][0]
    return [tuple(span) for span in spans]


def trace(csv_path, png, title):
    rows = read_trace(csv_path)
    times = [row[0] * 1e-3 for row in rows]
    figure, (trims, delay) = plt.subplots(2, 1, figsize=(6, 4), dpi=100, sharex=True)
    trims.step(times, [row[1] for row in rows], where="post", color="tab:blue", linewidth=0.8, label="trim_even")
    trims.step(times, [row[2] for row in rows], where="post", color="tab:red", linewidth=0.8, linestyle="--",
               label="trim_odd")
    delay.step(times, [row[3] for row in rows], where="post", color="black", linewidth=0.6, label="dly")

    # shade each state, labelled once
    labelled = set()
    for start, end, state in state_spans(rows):
        if state == "mission":
            continue
        for axis in (trims, delay):
            axis.axvspan(start * 1e-3, end * 1e-3, color=STATE_COLOURS[state], alpha=0.12, linewidth=0,
                         label=None if state in labelled or axis is trims else state)
        labelled.add(state)
    trims.set_ylabel("trim code")
    delay.set_ylabel("delay code")
    delay.set_xlabel("time (µs)")
    trims.set_ylim(-TRIM_MOST - 2, TRIM_MOST + 2)
    delay.set_ylim(-4, CODES + 4)
    trims.legend(loc="upper right", fontsize=7, ncol=2)
    delay.legend(loc="upper right", fontsize=7, ncol=3)
    for axis in (trims, delay):
        axis.grid(True, linewidth=0.3)
    trims.set_title(title, fontsize=9)
    figure.tight_layout()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lullground.runplots", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    eye_parser = commands.add_parser("eye", help="pad eye of a lane bench")
    eye_parser.add_argument("run", type=Path, help="the lane configuration's run folder (beside its report.json)")
    eye_parser.add_argument("bench", choices=("lane_long", "lane_short"))
    eye_parser.add_argument("corner")
    eye_parser.add_argument("png", type=Path)
    eye_parser.add_argument("--run-name", required=True)
    eye_parser.add_argument("--source", default="schematic, extracted slicer")
    trace_parser = commands.add_parser("trace", help="trim and delay codes of one training against time")
    trace_parser.add_argument("csv", type=Path, help="trace written by the cocotb bench with LULL_TRACE set")
    trace_parser.add_argument("png", type=Path)
    trace_parser.add_argument("--title", required=True)
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "eye":
            eye(arguments.run, arguments.bench, arguments.corner, arguments.png, arguments.run_name, arguments.source)
        else:
            trace(arguments.csv, arguments.png, arguments.title)
    except PlotError as error:
        print(f"runplots: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
