"""Temperature drift of the receive clock path's phase, from the pad to y, about the corner's own temperature."""

import concurrent.futures
import os
import re
import sys

import numpy as np

from . import measure, waveform
from .deck import ROOT, Corner, LaneError, print_figures, run_ngspice
from .lane import edge_delay

STEP_K = 10
PERIOD = 1e-9

# the windows in which benches/regulated/clock_path.sp times codes 0, 64 and 127
WINDOWS = {0: (18.2e-9, 21.5e-9), 64: (38.8e-9, 42.1e-9), 127: (49.1e-9, 52.4e-9)}
STOP = 52.5e-9

# as the lane bench holds ck settled
STEADY_WITHIN = 5e-12
SAVED = ["v(pad)", "v(y)", "v(vclk_line)"]

TEMPERATURE = re.compile(r"(?im)^\s*\.temp\s+(\S+)\s*$")


def header_at(text, temperature):
    """The corner's model header with its one .temp line set to temperature."""
    found = TEMPERATURE.findall(text)
    if len(found) != 1:
        raise LaneError(f"the corner's header holds {len(found)} .temp lines, not one")
    try:
        float(found[0])
    except ValueError:
        raise LaneError(f"the corner's header gives the temperature as {found[0]!r}") from None
    return TEMPERATURE.sub(f".temp {temperature:g}", text)


def path_circuit():
    """The clock path with its lane loads, as benches/regulated/clock_path.sp builds it, without its title and control."""
    lines = (ROOT / "benches" / "regulated" / "clock_path.sp").read_text().splitlines()
    return lines[1:lines.index(".control")]


def temperature_deck(header, netlist, temperature, name):
    return "\n".join([f"clock path at {temperature:g} C", f'.include "{header}"', f'.include "{netlist}"', *path_circuit(),
                      ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"tran 10p {STOP:.6e}",
                      f"wrdata {name}.txt " + " ".join(SAVED), ".endc", ".end"])


def steady_delay(edges, reference, start, end, period=PERIOD, tolerance=STEADY_WITHIN):
    """edge_delay over a window whose every edge lies within tolerance of the median."""
    median = edge_delay(edges, reference, start, end, period)
    edges = np.asarray(edges)
    reference = np.asarray(reference)
    inside = edges[(edges > start) & (edges < end)]
    spread = [abs(wrapped((edge - reference[reference < edge][-1]) % period - median, period)) for edge in inside]
    if max(spread) > tolerance:
        raise LaneError(f"the phase moved by {max(spread) * 1e12:.1f} ps between {start * 1e9:.1f} and {end * 1e9:.1f} ns, "
                        "so the path had not settled")
    return median


def phases(path, windows=WINDOWS):
    """Delay from each rising pad crossing of 0 V to y's next rising crossing of half its rail, modulo one
    clock period, as the median over each code's window, whose edges must agree within STEADY_WITHIN."""
    data = waveform.read_wrdata(path, SAVED)
    t = data[next(iter(data))]
    rail = data["v(vclk_line)"]
    settled = t >= min(start for start, _ in windows.values())
    if not np.any(settled) or not np.median(rail[settled]) > 0.5:
        raise LaneError(f"{path.name}: vclk_line never came up, so the path had no supply")
    pad = measure.crossings(t, data["v(pad)"], 0.0, "rise")
    y = measure.crossings(t, data["v(y)"], float(np.median(rail[settled])) / 2, "rise")
    return {code: steady_delay(y, pad, start, end) for code, (start, end) in windows.items()}


def wrapped(change, period=PERIOD):
    return (change + period / 2) % period - period / 2


def drift(below, nominal, above, step=STEP_K):
    """Phase drift in s/K for each code, the larger in size of the steps down and up, with its sign."""
    if not (below.keys() == nominal.keys() == above.keys()):
        raise LaneError("the three temperatures were timed at different codes")
    result = {}
    for code in nominal:
        down = wrapped(below[code] - nominal[code]) / -step
        up = wrapped(above[code] - nominal[code]) / step
        result[code] = down if abs(down) > abs(up) else up
    return result


def worst(drifts):
    return max(drifts.values(), key=abs)


def main():
    corner = Corner.from_environment()
    try:
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except KeyError:
        raise LaneError("SIGNOFF_TEMP is not set; run this bench through signoff") from None
    corner.folder.mkdir(parents=True, exist_ok=True)
    text = corner.header.read_text()

    # one deck a temperature, two at a time
    runs = {}
    for offset, name in ((-STEP_K, "below"), (0, "nominal"), (STEP_K, "above")):
        header = corner.folder / f"header_{name}.spice"
        header.write_text(header_at(text, temperature + offset))
        runs[name] = temperature_deck(header, corner.netlist, temperature + offset, f"clock_{name}")
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        jobs = [pool.submit(run_ngspice, deck, corner.folder, f"clock_{name}") for name, deck in runs.items()]
        for job in jobs:
            job.result()

    timed = {name: phases(corner.folder / f"clock_{name}.txt") for name in runs}
    drifts = drift(timed["below"], timed["nominal"], timed["above"])
    figures = {f"phase{code}_ps": value * 1e12 for code, value in timed["nominal"].items()}
    figures.update({f"drift{code}_ps_per_k": value * 1e12 for code, value in drifts.items()})
    figures["drift_ps_per_k"] = worst(drifts) * 1e12
    print_figures(figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LaneError, measure.MeasureError, waveform.WaveformError) as error:
        print(f"clock_temp: {error}", file=sys.stderr)
        sys.exit(1)
