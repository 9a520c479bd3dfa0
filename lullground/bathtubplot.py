"""Model bathtub of one corner beside the transistor lane's pad eye edges and its sampling instant at the trained code."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import blocks, measure, model, prbs, pulse, waveform
from .deck import UI
from .lane import SETTLE

# lowest rate drawn
FLOOR = 1e-20

# the bit-by-bit counts beside the bathtub, one run of its own at each phase
COUNT_STEP = 10e-12
COUNT_BITS = 2 ** 18
COUNT_SEED = 1


class PlotError(ValueError):
    pass


def wrapped(phases, centre, ui=UI):
    """Images of the phases within half a UI of centre."""
    return centre + (np.asarray(phases) - centre + ui / 2) % ui - ui / 2


def pad_edges(t, pad, launch, after, ui=UI):
    """Edges of the pad eye in s after the launch edge: the latest and, a UI on, the earliest 0 V crossing.

    Each crossing after the given time is taken against the rising launch edge before it, modulo one UI,
    and the crossings are gathered about their circular mean, so a spread across a UI boundary stays whole.
    """
    level = 0.5 * (np.max(launch) + np.min(launch))
    if not np.max(launch) - np.min(launch) > 0:
        raise PlotError("the launch phase does not toggle")
    launches = measure.crossings(t, launch, level, "rise")
    if len(launches) == 0:
        raise PlotError("the launch phase has no rising edge")
    crossings = measure.crossings(t, pad, 0.0)
    crossings = crossings[(crossings > after) & (crossings > launches[0])]
    if len(crossings) < 2:
        raise PlotError(f"the pad crosses 0 V fewer than twice after {after * 1e9:.1f} ns")
    before = launches[np.searchsorted(launches, crossings) - 1]
    phases = (crossings - before) % ui
    angle = np.angle(np.mean(np.exp(2j * np.pi * phases / ui)))
    gathered = wrapped(phases, angle / (2 * np.pi) * ui % ui, ui)
    if gathered.max() - gathered.min() >= ui / 2:
        raise PlotError(f"the pad's crossings spread over {(gathered.max() - gathered.min()) / ui:.2f} UI, so its eye is closed")
    return float(gathered.max()), float(gathered.min() + ui)


def around(edges, middle, ui=UI):
    """The pad eye's edges moved by whole UI so that they hold the model opening's middle, or lie nearest to it."""
    left, right = edges
    shift = np.floor((middle - left) / ui) * ui
    return left + shift, right + shift


def counted(shape, start, stop, band, bits=COUNT_BITS, seed=COUNT_SEED, step=COUNT_STEP):
    """Phases from start to stop and the worse offset sign's errors that a long run of the model counts at each."""
    aggressor = prbs.prbs9(511) if shape.aggressor is not None else None
    phases = np.arange(start, stop + step / 2, step)
    errors = [model.long_run(shape, float(phase), bits, seed, prbs.prbs7(127), aggressor, model.Assumptions(), band).errors
              for phase in phases]
    return phases, np.array(errors)


def plot(pulse_file, record, command_log, slicer_log, png, title, bits=COUNT_BITS):
    shape = pulse.read(pulse_file)
    band, _ = blocks.slicer_resolution(Path(slicer_log).read_text())
    lane = waveform.parse_measures(Path(command_log).read_text(), ["sampling_phase_ps", "delay_code"])
    assumptions = model.Assumptions()
    phases, rates = model.bathtub(shape, assumptions, band)
    opening = model.opening_at(shape, lane["sampling_phase_ps"] * 1e-12, assumptions, band)
    middle = (opening.start + opening.stop) / 2

    data = waveform.read_wrdata(record, ["v(pad_rx_data)", "v(xtx.ph2)"])
    left, right = around(pad_edges(data["time"], data["v(pad_rx_data)"], data["v(xtx.ph2)"], SETTLE), middle)
    sampled = float(wrapped(lane["sampling_phase_ps"] * 1e-12, middle))
    swept, errors = counted(shape, left - 0.1 * UI, right + 0.1 * UI, band, bits)

    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    axis.plot(phases / UI, np.log10(np.maximum(rates, FLOOR)), color="tab:blue", linewidth=1.2, label="model, offset and crosstalk bounded")
    axis.axhline(-12, color="grey", linestyle=":", linewidth=0.8)
    hit = errors > 0
    axis.plot(swept[hit] / UI, np.log10(errors[hit] / bits), "o", color="tab:orange", markersize=3,
              label=f"errors counted in {bits} PRBS7 bits")
    axis.plot(swept[~hit] / UI, np.full(np.count_nonzero(~hit), np.log10(3 / bits)), "v", color="tab:orange", markersize=3,
              fillstyle="none", label="no error, 3/N bound")
    for edge in (left, right):
        axis.axvline(edge / UI, color="tab:green", linewidth=0.9, label="lane pad eye at 0 V" if edge == left else None)
    axis.axvline(sampled / UI, color="tab:red", linewidth=0.9, label=f"lane sampling, code {lane['delay_code']:.0f}")
    axis.set_xlim((left - 0.15 * UI) / UI, (right + 0.15 * UI) / UI)
    axis.set_ylim(np.log10(FLOOR), 0)
    axis.set_xlabel("sampling phase after the launch edge (UI)")
    axis.set_ylabel("log10 error rate")
    axis.set_title(title, fontsize=8)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png)
    plt.close(figure)
    return {"counted_from_ui": swept[~hit][0] / UI if np.any(~hit) else float("nan"),
            "counted_to_ui": swept[~hit][-1] / UI if np.any(~hit) else float("nan"), "pad_left_ui": left / UI, "pad_right_ui": right / UI, "sampling_ui": sampled / UI,
            "opening_start_ui": opening.start / UI, "opening_stop_ui": opening.stop / UI}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lullground.bathtubplot", description=__doc__)
    parser.add_argument("folder", type=Path, help="a lane run's folder: pulse_long.txt, lane.txt, command.log, slicer_resolution.log")
    parser.add_argument("png", type=Path)
    parser.add_argument("--title", default="")
    parser.add_argument("--bits", type=int, default=COUNT_BITS, help="bits counted at each phase")
    args = parser.parse_args(argv)
    folder = args.folder
    placed = plot(folder / "pulse_long.txt", folder / "lane.txt", folder / "command.log", folder / "slicer_resolution.log",
                  args.png, args.title, args.bits)
    for name, value in placed.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    main()
