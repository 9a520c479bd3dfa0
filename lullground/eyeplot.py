"""Eye diagram of a lane run's receiver pad, folded on the bit boundaries that the lane bench found."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import measure, waveform

UI = 500e-12


def fold(t, v, t_first, first_bit, last_bit):
    """Traces of two UI each, starting half a UI before every bit from first_bit to last_bit."""
    if last_bit <= first_bit:
        raise ValueError("no bits to fold")
    grid = np.linspace(0, 2 * UI, 201)
    traces = []
    for bit in range(first_bit, last_bit):
        start = t_first + (bit - 0.5) * UI
        if start < t[0] or start + 2 * UI > t[-1]:
            raise ValueError(f"bit {bit} lies outside the record")
        traces.append(np.interp(start + grid, t, v))
    return grid, np.array(traces)


def sampling_phase(t, ck, t_first, first_bit, last_bit, delay, direction):
    """Where the slicers sample within a bit at the pad, s after its start: the median over the folded bits of ck's
    mid-swing crossings in the direction given, plus the slicer's sampling delay, modulo one UI."""
    level = 0.5 * (np.max(ck) + np.min(ck))
    if not np.max(ck) - np.min(ck) > 0:
        raise ValueError("ck does not toggle")
    edges = measure.crossings(t, ck, level, direction)
    edges = edges[(edges >= t_first + first_bit * UI) & (edges < t_first + last_bit * UI)]
    if len(edges) < 2:
        raise ValueError(f"ck has no {direction} edge within the folded bits")
    return float(np.median((edges + delay - t_first) % UI))


def plot(path, t_first, first_bit, last_bit, png, title, sampling_delay=None):
    names = ["v(pad_rx_data)"] + (["v(xrx.ck)"] if sampling_delay is not None else [])
    data = waveform.read_wrdata(path, names)
    grid, traces = fold(data["time"], data["v(pad_rx_data)"], t_first, first_bit, last_bit)
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.plot(grid * 1e12, traces.T * 1e3, color="tab:blue", linewidth=0.4, alpha=0.4)

    # the even slicer samples after a rising edge of ck, the odd one after a falling edge
    if sampling_delay is not None:
        for direction, style in (("rise", "-"), ("fall", "--")):
            phase = sampling_phase(data["time"], data["v(xrx.ck)"], t_first, first_bit, last_bit, sampling_delay, direction)
            axis.axvline((phase + UI / 2) * 1e12, color="tab:red", linestyle=style, linewidth=0.8)
    axis.set_xlabel("time (ps)")
    axis.set_ylabel("receiver pad (mV)")
    axis.set_title(title, fontsize=9)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lullground.eyeplot")
    parser.add_argument("record", help="lane.txt of a lane run")
    parser.add_argument("t_first", type=float, help="start of bit 0 at the pad, s")
    parser.add_argument("first_bit", type=int)
    parser.add_argument("last_bit", type=int)
    parser.add_argument("png")
    parser.add_argument("--title", default="")
    parser.add_argument("--sampling-delay", type=float, help="slicer's sampling delay, s; marks where each slicer samples")
    args = parser.parse_args(argv)
    plot(args.record, args.t_first, args.first_bit, args.last_bit, args.png, args.title, args.sampling_delay)


if __name__ == "__main__":
    main()
