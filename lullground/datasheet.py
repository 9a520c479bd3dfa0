"""Datasheet of the lane, written from the reports of one sign-off run of signoff/lane.toml and signoff/slicer.toml,
with the model's long runs and a run of the flow bench alone where they are given."""

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from textwrap import indent
from dataclasses import dataclass
from pathlib import Path
from statistics import NormalDist, mean, stdev

ROOT = Path(__file__).resolve().parent.parent
COMMAND = "python -m lullground.datasheet"

UI_PS = 500.0
BER = 1e-12
DJ_UI = 0.1
RJ_PS = 2.5
NOISE_MV = 1.0
OFFSET_MV = 15.0
# clock path's move for a 10 mV rise of every supply at fast's trained code, from the design review's runs
FAST_SUPPLY_PS_PER_10MV = 30.4
Q = NormalDist().inv_cdf(1 - BER)

ROUTES = ("long", "short")
FLOW_ROWS = ("flow_routed", "flow_antenna", "flow_setup_slow", "flow_hold_slow", "flow_setup_fast", "flow_hold_fast")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
STRETCH_NOTE = re.compile(r"^stretch row (\w+), (met|missed|measured)\b")

# registers of lane_logic, which the run does not hold
REGISTERS = (
    ("route", "0", "1", "0 short, 1 long, and a change retrains"),
    ("tx_en", "1", "1", "data driver enable (the clock driver always runs)"),
    ("trim_even", "2", "6", "trimmed code of the even slicer, signed magnitude"),
    ("trim_odd", "3", "6", "trimmed code of the odd slicer, signed magnitude"),
    ("dly", "4", "7", "delay code, which a write walks one code a word"),
    ("status", "5", "8", "flags, see below"),
    ("errors", "6", "16", "saturating count of words that fail the PRBS7 check from the start of mission, cleared by a "
     "write"),
    ("control", "7", "1", "bit 0 reads busy, and a write of 1 to it starts training again"),
    ("margin", "8", "5", "vertical margin h that training found, in trim steps"),
    ("window", "9", "4", "narrowest run accepted at ±h, in delay codes, 6 after reset"),
    ("duty", "10", "5", "duty corrector code, two's complement, read sign extended, 0 after reset"),
)
STATUS_BITS = (
    ("0", "trim time-out, even slicer"),
    ("1", "trim time-out, odd slicer"),
    ("2", "sweep time-out"),
    ("3", "aligned"),
    ("4", "trained"),
    ("5", "narrow eye"),
    ("6", "receive clock stopped"),
    ("7", "a slicer's threshold saturated during the margin search"),
)


class DatasheetError(RuntimeError):
    pass


def read_text(path, prefix=""):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{prefix}{path} does not exist") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{prefix}{path} cannot be read ({error})") from None


def read_json(path, what):
    path = Path(path)
    text = read_text(path, f"{what}: ")
    try:
        return json.loads(text)
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{what}: {path} is not valid JSON ({error})") from None


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not a finite number")
    return value


def read_figures(path):
    """Every "name = number" line of a bench's log; a name printed twice with two values is refused."""
    path = Path(path)
    lines = read_text(path).splitlines()
    figures = {}
    for line in lines:
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, value = match.group(1), number(match.group(2), f"{path}: {match.group(1)}")
        if name in figures and figures[name] != value:
            raise DatasheetError(f"{path}: {name} is printed as {figures[name]} and as {value}")
        figures[name] = value
    return figures


def read_values(path, label):
    """{row: {where: (value, unit)}} of a run's spec/values.csv."""
    path = Path(path)
    text = read_text(path, f"{label} run: ")
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames is None or not {"row", "where", "value", "unit", "netlist"} <= set(reader.fieldnames):
        raise DatasheetError(f"{label} run: {path} has no row, where, value, unit and netlist columns")
    values = {}
    for line in reader:
        if None in line.values() or None in line:
            raise DatasheetError(f"{label} run: {path} has a short or long line: {line}")
        found = values.setdefault(line["row"], {})
        if line["where"] in found:
            raise DatasheetError(f"{label} run: {path} gives row {line['row']} at {line['where']} twice")
        found[line["where"]] = (number(line["value"], f"{path}: {line['row']}"), line["unit"])
    return values


@dataclass(frozen=True)
class Limit:
    low: float = None
    high: float = None
    unit: str = ""
    corners: tuple = ()
    stretch: bool = False
    project: bool = False

    def text(self, unit=True):
        unit = "" if not unit else f" {self.unit}" if self.unit and self.unit != "%" else self.unit
        if self.low is not None and self.high is not None:
            if self.low == -self.high:
                words = f"within ±{plain(self.high)}{unit}"
            else:
                words = f"{plain(self.low)} to {plain(self.high)}{unit}"
        elif self.high is not None:
            words = f"at most {plain(self.high)}{unit}"
        elif self.low is not None:
            words = f"at least {plain(self.low)}{unit}"
        else:
            return "reported"
        if self.corners:
            words += " at " + ", ".join(self.corners)
        if self.stretch:
            words += " (stretch)"
        if self.project:
            words += " (project)"
        return words

    def holds(self, value):
        return (self.low is None or value >= self.low) and (self.high is None or value <= self.high)

    def worst(self, values):
        """The value of values (where: value) that stands worst against the limit, with its where."""
        if not values:
            raise DatasheetError("no values to judge")
        items = list(values.items())
        if self.low is not None and self.high is not None:
            return max(items, key=lambda item: abs(item[1]))
        if self.low is not None:
            return min(items, key=lambda item: item[1])
        return max(items, key=lambda item: item[1])


def plain(value):
    return f"{value:g}"


def scientific(value):
    mantissa, exponent = f"{value:.1e}".split("e")
    return f"{mantissa}e{int(exponent)}"


def read_limits(config, root):
    """Limits of every [[spec]] row of a sign-off configuration and of the files it includes; rows of an included
    file are the specification's, rows of the configuration itself the project's."""
    def load(path):
        try:
            return tomllib.loads(Path(path).read_text())
        except FileNotFoundError:
            raise DatasheetError(f"configuration {path} does not exist") from None
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"configuration {path} cannot be read ({error})") from None

    def rows(data, project):
        found = {}
        for row in data.get("spec", []):
            found[row["name"]] = Limit(low=row.get("min"), high=row.get("max"), unit=row.get("unit", ""),
                                       corners=tuple(row.get("corners", ())), stretch=bool(row.get("stretch")),
                                       project=project)
        return found

    data = load(config)
    limits = {}
    corners = []
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        included = load(Path(root) / include)
        limits.update(rows(included, False))
        corners += included.get("corner", [])
    limits.update(rows(data, True))
    corners += data.get("corner", [])
    if not corners:
        raise DatasheetError(f"configuration {config} names no corner")
    return limits, corners


class Run:
    """One configuration's sign-off report with the per-corner values and bench logs that signoff leaves beside it."""

    def __init__(self, report_path, label):
        self.path = Path(report_path)
        self.label = label
        report = read_json(self.path, f"{label} report")
        try:
            spec = report["checks"]["spec"]
            self.items = {item["name"]: item for item in spec["items"]}
            self.notes = list(spec.get("notes", []))
            self.figures = {name: float(value) for name, value in report["figures"].items() if value is not None}
            self.checks = report["checks"]
            self.inputs = dict(report.get("inputs", {}))
            self.verdict = report["verdict"]
            self.not_run = list(report.get("not_run", []))
        except (KeyError, TypeError, ValueError, AttributeError) as error:
            raise DatasheetError(f"{label} report {self.path} lacks its figures or spec items ({error!r})") from None
        self.folder = self.path.parent
        self.values = {row: {where: value for where, (value, _) in found.items()}
                       for row, found in read_values(self.folder / "spec" / "values.csv", label).items()}
        self._benches = {}

    def row(self, name):
        """Every value of a spec row, by where."""
        if name not in self.values:
            raise DatasheetError(f"{self.label} run has no value of row {name} in {self.folder / 'spec' / 'values.csv'}")
        return self.values[name]

    def value(self, name, where):
        values = self.row(name)
        if where not in values:
            raise DatasheetError(f"{self.label} run has no value of row {name} at {where}")
        return values[where]

    def bench(self, bench, corner):
        key = (bench, corner)
        if key not in self._benches:
            path = self.folder / "spec" / bench / corner / "command.log"
            if not path.exists():
                raise DatasheetError(f"{self.label} run has no figures of {bench} at {corner} ({path} does not exist)")
            self._benches[key] = read_figures(path)
        return self._benches[key]

    def deck_figure(self, bench, where, name):
        """A figure that a deck bench prints exactly once in its run's log."""
        path = self.folder / "spec" / bench / where / "run.log"
        try:
            text = path.read_text()
        except FileNotFoundError:
            raise DatasheetError(f"{self.label} run has no log of {bench} at {where} ({path} does not exist)") from None
        values = [match.group(2) for match in map(FIGURE_LINE.match, text.splitlines())
                  if match and match.group(1) == name]
        if len(values) != 1:
            raise DatasheetError(f"{self.label} run: {bench} at {where} printed {name} {len(values)} times, not once")
        return number(values[0], f"{path}: {name}")

    def has_bench(self, bench, corner):
        return (self.folder / "spec" / bench / corner / "command.log").exists()

    def figure(self, bench, corner, name):
        figures = self.bench(bench, corner)
        if name not in figures:
            raise DatasheetError(f"{self.label} run: {bench} at {corner} printed no {name}")
        return figures[name]

    def status(self, name):
        """(met, text) of a row: binding rows from their spec item, stretch rows from signoff's note on them."""
        if name in self.items:
            item = self.items[name]
            if item.get("status") == "pass":
                return True, "met"
            if item.get("status") == "fail":
                reason = short_reason(item.get("pending", ""))
                return False, "unmet, pending" if reason else "unmet, not on the pending list"
            raise DatasheetError(f"{self.label} run: row {name} has status {item.get('status')!r}")
        for note in self.notes:
            match = STRETCH_NOTE.match(note)
            if match and match.group(1) == name:
                word = match.group(2)
                return word != "missed", {"met": "met", "missed": "not met", "measured": "reported"}[word]
        raise DatasheetError(f"{self.label} run holds no result of row {name}")


def short_reason(reason):
    """The first clause of a pending reason, without its parenthesised details."""
    first = reason.split(";")[0]
    while True:
        trimmed = re.sub(r"\s*\([^()]*\)", "", first)
        if trimmed == first:
            break
        first = trimmed
    return " ".join(first.split())


@dataclass
class Row:
    name: str
    limit: Limit
    values: dict
    worst: tuple
    met: bool
    status: str
    reason: str = ""


def judged(run, limits, name):
    """A spec row of the run with its limit, its worst value picked here against the limit, and its status; the
    worst must be the figure that the report holds for the row."""
    if name not in limits:
        raise DatasheetError(f"no limit of row {name} in the configuration")
    limit = limits[name]
    values = run.row(name)
    worst = limit.worst(values)
    key = f"spec.{name}"
    if key not in run.figures:
        raise DatasheetError(f"{run.label} report holds no figure {key}")
    if not math.isclose(worst[1], run.figures[key], rel_tol=1e-6, abs_tol=1e-9):
        raise DatasheetError(f"{run.label} run: the worst value of {name} in values.csv ({worst[1]} at {worst[0]}) "
                             f"is not the report's figure {run.figures[key]}")
    met, status = run.status(name)
    reason = short_reason(run.items.get(name, {}).get("pending", "")) if not met else ""
    return Row(name, limit, values, worst, met, status, reason)


def fmt(value, digits=1, sign=False):
    if value is None:
        return ""
    text = f"{value:+,.{digits}f}" if sign else f"{value:,.{digits}f}"
    if float(text.replace(",", "")) == 0:
        return text.lstrip("+-")
    return text


def grid(header, rows):
    """reStructuredText grid table; header is a list of (group, label), where columns of one group share a top cell
    and a column of group None spans both header lines."""
    two = any(group is not None for group, _ in header)
    count = len(header)
    for row in rows:
        if len(row) != count:
            raise DatasheetError(f"table row {row} has {len(row)} cells, not {count}")
    width = [max([len(label)] + [len(str(row[index])) for row in rows]) for index, (_, label) in enumerate(header)]
    spans = []
    index = 0
    while index < count:
        group = header[index][0]
        end = index + 1
        while group is not None and end < count and header[end][0] == group:
            end += 1
        spans.append((index, end, group))
        index = end
    for start, end, group in spans:
        if group is not None:
            room = sum(width[start:end]) + 3 * (end - start - 1)
            if len(group) > room:
                width[end - 1] += len(group) - room

    def line(char):
        return "+" + "+".join(char * (w + 2) for w in width) + "+"

    def cells(texts):
        return "| " + " | ".join(str(text).ljust(w) for text, w in zip(texts, width)) + " |"

    out = [line("-")]
    if two:
        top = "|"
        for start, end, group in spans:
            room = sum(width[start:end]) + 3 * (end - start - 1)
            text = group if group is not None else header[start][1]
            top += " " + text.ljust(room) + " |"
        out.append(top)
        middle = ""
        for index, (group, _) in enumerate(header):
            left_open = index > 0 and header[index - 1][0] is not None
            rule = group is not None
            if index == 0:
                middle += "+" if rule else "|"
            else:
                middle += "+" if rule or left_open else "|"
            middle += ("-" if rule else " ") * (width[index] + 2)
        middle += "+" if header[-1][0] is not None else "|"
        out.append(middle)
        out.append(cells([label if group is not None else "" for group, label in header]))
    else:
        out.append(cells([label for _, label in header]))
    out.append(line("="))
    for row in rows:
        out.append(cells(row))
        out.append(line("-"))
    return "\n".join(out)


def section(title, char="-"):
    return f"{title}\n{char * len(title)}\n"


class Sheet:
    def __init__(self, lane, slicer, run_name, limits, corners, long_run=None, flow_run=None):
        self.flow_run = flow_run
        self.lane = lane
        self.slicer = slicer
        self.run_name = run_name
        self.limits = limits
        self.corner_rows = corners
        self.corners = [corner["name"] for corner in corners]
        self.long_corners = [corner for corner in self.corners if corner in self.lane.row("prbs_long")]
        self.short_corners = list(self.lane.row("prbs_short"))
        self.long_run = long_run
        self.gaps = []
        self.open_rows = []

        self.slicer_drawn = any(Path(name).name == "slicer.gds" for name in lane.inputs)
        self.source = ("the schematic blocks with the drawn slicer extracted" if self.slicer_drawn
                       else "the schematic blocks, with no block extracted")

    def judge(self, name, run=None):
        row = judged(self.lane if run is None else run, self.limits, name)
        if not row.met:
            self.open_rows.append(row)
        return row

    def pending_text(self):
        rows, self.open_rows = self.open_rows, []
        if not rows:
            return ""
        lines = [f"- {row.name}: {row.reason or 'not on the pending list'}." for row in rows]
        return "\nUnmet rows, with the reason that the pending list gives:\n\n" + "\n".join(lines) + "\n"

    def channel_header(self, first="figure", short=True, tail=("limit", "status")):
        header = [(None, first)] + [("long route", corner) for corner in self.long_corners]
        if short:
            header += [("short route", corner) for corner in self.short_corners]
        return header + [(None, name) for name in tail]

    def corner_header(self, group, first="figure", tail=("limit", "status")):
        return [(None, first)] + [(group, corner) for corner in self.corners] + [(None, name) for name in tail]

    def lane_figure(self, route, corner, name):
        return self.lane.figure(f"lane_{route}", corner, name)

    def per_channel(self, name, digits, short=True, sign=False):
        cells = [fmt(self.lane_figure("long", corner, name), digits, sign) for corner in self.long_corners]
        if short:
            cells += [fmt(self.lane_figure("short", corner, name), digits, sign) for corner in self.short_corners]
        return cells

    def row_cells(self, row, digits, corners=None):
        corners = self.corners if corners is None else corners
        return [fmt(row.values[corner], digits) if corner in row.values else "" for corner in corners]

    # sections

    def header(self):
        title = "lull-ground lane datasheet"
        others = []
        if self.long_run is not None:
            others.append(f"the long runs of the model from {self.long_run[1]}")
        if self.flow_run is not None:
            others.append(f"the flow's figures from {self.flow_run[0]}")
        besides = f", except {join_words(others)}," if others else ""
        return (f"{title}\n{'=' * len(title)}\n\n"
                f"The tables of this datasheet are generated by ``{COMMAND}`` (``make datasheet``) from the "
                f"{self.run_name}, the sign-off run of signoff/lane.toml and signoff/slicer.toml{besides} and are not "
                f"edited by hand. The lane run's verdict was {self.lane.verdict} and the slicer run's "
                f"{self.slicer.verdict}.\n\n"
                "lull-ground is a ground-referenced die-to-die lane in SG13G2 1.2 V CMOS. One data wire runs at 2 Gb/s "
                "beside a forwarded 1 GHz half-rate clock, and both are driven by flying MIM capacitors charged from "
                "a swing rail and switched across the pad through rppd, so the pad swings about the package ground. "
                "Two PMOS-input StrongARM slicers sample the data pad against ground on both edges of the delayed "
                "clock. The route is chosen by register: a 3 mm unterminated short route or a 25 mm long route "
                "terminated in 68 Ω, with one coupled aggressor. The channels are the project's own RLGC models, and "
                "no compliance with a standard is claimed.\n\n"
                f"Lane figures come from ngspice on {self.source}, with junction areas and estimated wire loads. "
                "A run of a few hundred bits shows that the lane carries data and proves no low error rate, and "
                "ngspice's devices are silent in transient. Figures of the budget model are estimates.\n")

    def conditions(self):
        header = [(None, "corner"), (None, "process"), (None, "supply"), (None, "temperature"),
                  (None, "resistors and capacitors"), (None, "swing rail")]
        rows = []
        for corner in self.corner_rows:
            swing = corner.get("params", {}).get("vswing")
            if swing is None:
                raise DatasheetError(f"corner {corner['name']} sets no swing rail (vswing)")
            rows.append([corner["name"], corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} °C",
                         corner.get("res", "typical"), f"{swing * 1e3:g} mV"])
        return (section("Operating conditions")
                + "\nThe data rate is 2 Gb/s on each route (a UI of 500 ps), from a forwarded 1 GHz clock sampled on "
                  "both edges. The swing rail is a bench source at each corner's value, and the driver's open-circuit "
                  "swing is ± the swing rail by design (±200 mV at tt). The open-circuit swing is not measured in "
                  "this run. The corners are those of the sign-off configuration.\n\n"
                + grid(header, rows) + "\n" + self.pending_text())

    def prbs(self):
        long_errors = self.judge("prbs_long")
        long_bits = self.judge("prbs_long_bits")
        short_errors = self.judge("prbs_short")
        short_bits = self.judge("prbs_short_bits")
        self.judge("prbs_long_tt")

        counts = [f"{fmt(long_errors.values[c], 0)} in {fmt(long_bits.values[c], 0)} bits" for c in self.long_corners]
        counts += [f"{fmt(short_errors.values[c], 0)} in {fmt(short_bits.values[c], 0)} bits" for c in self.short_corners]
        rows = [
            ["PRBS7 errors in bits compared"] + counts
            + [f"0 errors in at least {plain(long_bits.limit.low)} bits, short route at "
               + ", ".join(self.short_corners),
               next((row.status for row in (long_errors, long_bits, short_errors, short_bits) if not row.met), "met")],
            ["bits simulated"] + self.per_channel("bits_simulated", 0) + ["", ""],
            ["MOS devices"] + self.per_channel("mos_devices", 0) + ["", ""],
            ["CPU seconds per simulated bit"] + self.per_channel("cpu_s_per_bit", 1) + ["", ""],
        ]
        return (section("Bit errors")
                + f"\nEach lane run carries PRBS7 through pads and channel on transistors ({self.source}) with the "
                  "codes that the logic trained on the model of that corner, and compares the bits received with "
                  "those sent after settling and the lane's latency. The short route is specified at tt only.\n\n"
                + grid(self.channel_header(), rows) + "\n" + self.pending_text())

    def eye(self):
        height = self.judge("eye_height")
        width = self.judge("eye_width")
        rows = [
            ["eye height (mV)"] + self.per_channel("eye_height_mv", 1) + [height.limit.text() + ", long route",
                                                                        height.status],
            ["eye width (UI)"] + self.per_channel("eye_width_ui", 3) + [width.limit.text() + ", long route",
                                                                      width.status],
            ["eye centre against 0 V (mV)"] + self.per_channel("eye_centre_mv", 1, sign=True) + ["reported", ""],
        ]
        for row, name in ((height, "eye_height_mv"), (width, "eye_width_ui")):
            for corner in row.values:
                if not math.isclose(row.values[corner], self.lane_figure("long", corner, name), rel_tol=1e-6):
                    raise DatasheetError(f"lane run: {row.name} at {corner} differs from lane_long's {name}")
        return (section("Eye at the receiver pad")
                + "\nThe eye is the PRBS7 eye at the receiver pad in the same lane runs, which carry no jitter or noise "
                  f"({self.source}).\n\n"
                + grid(self.channel_header(), rows) + "\n" + self.pending_text())

    def slicer_table(self):
        trim = self.judge("slicer_trim_range")
        offset = self.judge("slicer_offset")
        stretch = self.judge("slicer_offset_stretch")
        spread = self.lane.row("slicer_offset_spread")
        _, spread_status = self.lane.status("slicer_offset_spread")
        alone = self.judge("slicer_trim_range", self.slicer)
        samples = len(offset.values)
        where, spread_value = next(iter(spread.items()))

        def slicer_cells(name, digits, sign=False):
            return [fmt(self.lane.deck_figure("slicer", corner, name), digits, sign) for corner in self.corners]

        # offsets before trim of each sample, from the slicer bench's own logs
        raw = [self.lane.deck_figure("slicer", sample.replace(" ", "_"), "offset_raw_mv") for sample in offset.values]
        if samples < 2 or not math.isclose(stdev(raw), spread_value, rel_tol=1e-6):
            raise DatasheetError(f"lane run: the offsets before trim in the slicer samples' logs give a sigma of "
                                 f"{stdev(raw) if samples > 1 else float('nan'):.4g} mV, not the report's "
                                 f"{spread_value:.4g} mV")
        rows = [
            ["trim range, smaller excursion (mV)"] + self.row_cells(trim, 1) + [trim.limit.text(), trim.status],
            ["the same in the slicer's own run (mV)"]
            + [fmt(alone.values[c], 1) if c in alone.values else "not run" for c in self.corners]
            + [alone.limit.text(), alone.status],
            ["offset at code 0, no mismatch (mV)"] + slicer_cells("offset_raw_mv", 2, True) + ["reported", ""],
            ["decision at ±5 mV, ck to outr - outi at half the supply (ps)"] + slicer_cells("decision_ps", 1)
            + ["450 ps planned at slow", ""],
            ["ck to q settled (ps)"] + slicer_cells("q_settle_ps", 1) + ["550 ps planned at slow", ""],
            ["inputs not decided before ck falls, half band (mV)"] + slicer_cells("resolve_mv", 3) + ["reported", ""],
            ["energy per decision (fJ)"] + slicer_cells("energy_fj", 0) + ["reported", ""],
            [f"offset after trim, worst of {samples} samples (mV)"]
            + [fmt(offset.worst[1], 2) if c == "tt" else "" for c in self.corners]
            + [offset.limit.text(), offset.status],
            ["the same against the stretch limit (mV)"]
            + [fmt(stretch.worst[1], 2) if c == "tt" else "" for c in self.corners]
            + [stretch.limit.text(), stretch.status],
            [f"offset before trim, sigma of {samples} samples (mV)"]
            + [fmt(spread_value, 2) if c == "tt" else "" for c in self.corners]
            + ["reported", spread_status],
            ["the same, mean, least and greatest (mV)"]
            + [f"{fmt(mean(raw), 2, True)}, {fmt(min(raw), 2, True)} to {fmt(max(raw), 2, True)}" if c == "tt" else ""
               for c in self.corners] + ["reported", ""],
        ]
        if not where.startswith("tt"):
            raise DatasheetError(f"lane run: the spread before trim was taken at {where}, not at tt")
        return (section("Slicer")
                + ("\nThe slicer is drawn and extracted (capacitance only) in both runs. " if self.slicer_drawn else
                   "\nThe lane run simulates the slicer from its schematic, and the slicer's own run extracts it. ")
                + "The trim range comes from the slicer bench at each corner, in the lane configuration and in the "
                  "slicer's own configuration. The decision and settling times stand beside the plan's budgets, "
                  "which are not limits of the specification. "
                  f"The offsets come from {samples} fixed-seed mismatch samples at tt, each the worse of the even and "
                  f"odd slicer, and the worst sample was {offset.worst[0]}.\n\n"
                + grid(self.corner_header("corner"), rows) + "\n" + self.pending_text())

    def delay_table(self):
        step = self.judge("delay_step")
        smallest = self.judge("delay_monotonic")
        span = self.judge("delay_range")
        span_fast = self.judge("delay_range_fast")
        duty = self.judge("clock_duty")
        mismatch = self.judge("clock_duty_mismatch")
        rows = [
            ["largest step (ps)"] + self.row_cells(step, 2) + [step.limit.text(), step.status],
            ["smallest step (ps)"] + self.row_cells(smallest, 2) + [smallest.limit.text(), smallest.status],
            ["range, code 0 to 127 (ps)"] + self.row_cells(span, 0) + [span.limit.text(), span.status],
            ["range at the fast corner (ps)"] + self.row_cells(span_fast, 0) + [span_fast.limit.text(),
                                                                                span_fast.status],
            ["clock-path duty-cycle error (ps)"] + self.row_cells(duty, 1) + [duty.limit.text(), duty.status],
            [f"the same at code 0, worst of {len(mismatch.values)} mismatch samples (ps)"]
            + [fmt(mismatch.worst[1], 1) if c == "tt" else "" for c in self.corners]
            + [mismatch.limit.text(), mismatch.status],
        ]
        return (section("Delay line and clock path")
                + "\nThe delay figures come from a sweep of the delay line's 128 codes in one transient, and the "
                  "duty-cycle figures from the clock path of clock_rx and delay_line, both simulated from the "
                  "schematic. "
                  f"The largest step is {fmt(step.worst[1], 2)} ps at {step.worst[0]} and the shortest range "
                  f"{fmt(span.worst[1], 0)} ps at {span.worst[0]}.\n\n"
                + grid(self.corner_header("corner"), rows) + "\n" + self.pending_text())

    def energy(self):
        data = self.judge("energy_data")
        stretch = self.judge("energy_data_stretch")
        groups = [("clock driver with its swing rail", "energy_clock_driver_pj", "energy_clock_driver"),
                  ("clock receiver", "energy_clock_rx_pj", "energy_clock_rx"),
                  ("delay line", "energy_delay_line_pj", "energy_delay_line")]
        rows = [["data path, swing rail included"] + self.per_channel("energy_data_pj", 2)
                + [data.limit.text() + ", long route", data.status],
                ["the same against the stretch limit"] + self.per_channel("energy_data_pj", 2)
                + [stretch.limit.text() + ", long route", stretch.status]]
        for label, name, row in groups:
            _, status = self.lane.status(row)
            rows.append([label] + self.per_channel(name, 2) + ["reported", status])
        for corner, value in data.values.items():
            if not math.isclose(value, self.lane_figure("long", corner, "energy_data_pj"), rel_tol=1e-6):
                raise DatasheetError(f"lane run: energy_data at {corner} differs from lane_long's energy_data_pj")
        return (section("Energy per bit")
                + "\nEach group's energy in pJ/bit is read from its own supply in the lane run, integrated over two "
                  f"whole PRBS7 periods and divided by the bits sent ({self.source}). The data path holds tx_clkgen, "
                  "tx_serializer, the data gr_driver with its swing rail, pad_esd, rx_term, both slicers, rx_retimer "
                  "and rx_demux.\n\n"
                + grid(self.channel_header(), rows) + "\n" + self.pending_text())

    def model(self):
        height = self.judge("model_opening_height")
        width = self.judge("model_opening_width")
        trained_height = self.judge("opening_trained_height")
        trained_margin = self.judge("opening_trained_margin")
        corners = [corner for corner in self.corners if self.lane.has_bench("model", corner)]
        for corner in height.values:
            if corner not in corners:
                raise DatasheetError(f"lane run has no figures of model at {corner} ({self.lane.folder / 'spec' / 'model' / corner / 'command.log'} does not exist)")
        for corner in corners:
            self.check_assumptions(corner)
        for corner in [c for c in self.corners if c not in corners]:
            self.gaps.append(f"the model bench at {corner}")

        def cells(name, digits):
            return [fmt(self.lane.figure("model", c, name), digits) if c in corners else "not run" for c in self.corners]

        for row, name in ((height, "opening_mv"), (width, "opening_ui"), (trained_height, "opening_trained_mv"),
                          (trained_margin, "opening_trained_ui")):
            for corner, value in row.values.items():
                if not math.isclose(value, self.lane.figure("model", corner, name), rel_tol=1e-6):
                    raise DatasheetError(f"lane run: {row.name} at {corner} differs from the model bench's {name}")

        rows = [
            ["opening at 1e-12 at the best phase, height (mV)"] + cells("opening_mv", 1)
            + [height.limit.text(), height.status],
            ["the same, width (UI)"] + cells("opening_ui", 3) + [width.limit.text(), width.status],
            ["best phase, after the launch edge (ps)"] + cells("phase_ps", 0) + ["", ""],
            ["trained delay code"] + cells("trained_code", 0) + ["", ""],
            ["trained phase, after the launch edge (ps)"] + cells("trained_phase_ps", 0) + ["", ""],
            ["opening at 1e-12 at the trained phase, height (mV)"] + cells("opening_trained_mv", 1)
            + [trained_height.limit.text(), trained_height.status],
            ["the same, distance to the nearer edge (UI)"] + cells("opening_trained_ui", 3)
            + [trained_margin.limit.text(), trained_margin.status],
            ["peak-distortion eye, no jitter, height (mV)"] + cells("eye_height_mv", 1) + ["", ""],
            ["the same, width (UI)"] + cells("eye_width_ui", 3) + ["", ""],
            ["dual-Dirac jitter at the best phase (mV)"] + cells("jitter_mv", 2) + ["", ""],
            ["crosstalk, each level (mV)"] + cells("crosstalk_mv", 2) + ["", ""],
            ["noise, Q times its rms, each level (mV)"] + cells("noise_mv", 2) + ["", ""],
            ["offset, each level (mV)"] + cells("offset_mv", 1) + ["", ""],
            ["slicer's undecided band, each level (mV)"] + cells("slicer_mv", 2) + ["", ""],
            ["cursors past the record, at the best phase (mV)"] + cells("tail_mv", 2) + ["", ""],
        ]
        assumptions = [
            ["error rate", f"{BER:g}", f"Q = {Q:.3f}"],
            ["deterministic jitter", f"{DJ_UI:g} UI peak to peak", "dual Dirac"],
            ["random jitter", f"{RJ_PS:g} ps rms", f"total jitter {DJ_UI + 2 * Q * RJ_PS / UI_PS:.3f} UI"],
            ["noise", f"{NOISE_MV:g} mV rms", "Q times the rms on each level"],
            ["slicer offset", f"{OFFSET_MV:g} mV", "on each level"],
        ]
        return (section("Budget model")
                + "\nThe budget model runs peak-distortion analysis on the pulse responses of the blocks at the "
                  f"corner ({self.source}), shifts the eye's edges by dual-Dirac jitter and subtracts the bounded "
                  "terms from both levels. Its openings are estimates at an error rate of 1e-12 under these "
                  "assumptions:\n\n"
                + grid([(None, "term"), (None, "value"), (None, "use")], assumptions) + "\n\n"
                + "The best phase is where the jittered eye is tallest, and the specification's opening is taken "
                  "there. The trained phase is that of the delay code which the logic trains on the model bench's own "
                  "model in Icarus, where the lane samples. Phases are given after the launch edge of the sampled "
                  "bit. A corner marked not run had no model bench in this run.\n\n"
                + grid(self.corner_header("corner"), rows) + "\n" + self.pending_text())

    def check_assumptions(self, corner):
        figures = self.lane.bench("model", corner)
        for name in ("offset_mv", "noise_mv", "jitter_ui"):
            if name not in figures:
                raise DatasheetError(f"lane run: model at {corner} printed no {name}")
        expected = {"offset_mv": OFFSET_MV, "noise_mv": Q * NOISE_MV, "jitter_ui": DJ_UI + 2 * Q * RJ_PS / UI_PS}
        for name, value in expected.items():
            if not math.isclose(figures[name], value, rel_tol=1e-3):
                raise DatasheetError(f"lane run: model at {corner} ran with {name} = {figures[name]}, where the "
                                     f"datasheet's assumptions give {value:.5g}")

    def agreement(self):
        height = self.judge("agree_height")
        width = self.judge("agree_width")
        short = False
        rows = [
            ["transistor eye height (mV)"] + self.per_channel("eye_height_mv", 1, short) + ["", ""],
            ["model eye height, same bits (mV)"] + self.per_channel("model_eye_height_mv", 1, short) + ["", ""],
            ["height error of the model (%)"] + self.row_cells(height, 2, self.long_corners)
            + [height.limit.text(), height.status],
            ["transistor eye width (UI)"] + self.per_channel("eye_width_ui", 3, short) + ["", ""],
            ["model eye width, same bits (UI)"] + self.per_channel("model_eye_width_ui", 3, short) + ["", ""],
            ["width error of the model (%)"] + self.row_cells(width, 2, self.long_corners)
            + [width.limit.text(), width.status],
        ]
        return (section("Agreement of the model with the transistors")
                + "\nEach long-route lane run compares its pad eye with the model's eye on the same bits, by "
                  "superposition of the corner's victim and aggressor pulses, without jitter or noise. The pulses "
                  f"come from the same corner's blocks ({self.source}).\n\n"
                + grid(self.channel_header(short=False), rows) + "\n" + self.pending_text())

    def training(self):
        phase = self.judge("phase_error")
        rows = [
            ["trim codes, even and odd"]
            + [f"{fmt(self.lane_figure(r, c, 'trim_even'), 0, True)}, {fmt(self.lane_figure(r, c, 'trim_odd'), 0, True)}"
               for r, c in self.channel_columns()] + ["", ""],
            ["delay code"] + self.per_channel("delay_code", 0) + ["", ""],
            ["margin h (trim steps)"] + self.per_channel("margin_steps", 0) + ["", ""],
            ["window (delay codes)"] + self.per_channel("window_codes", 0) + ["", ""],
            ["delay step of the clock path, fitted (ps)"] + self.per_channel("delay_step_ps", 2) + ["", ""],
            ["trained phase, after the launch edge (ps)"] + self.per_channel("trained_phase_ps", 0) + ["", ""],
            ["model opening at the trained phase (mV)"] + self.per_channel("opening_trained_mv", 1) + ["", ""],
            ["the same, distance to the nearer edge (UI)"] + self.per_channel("opening_trained_ui", 3) + ["", ""],
            ["sampling instant less the model's phase (ps)"] + self.per_channel("phase_error_ps", 2, sign=True)
            + [phase.limit.text() + ", long route", phase.status],
            ["slicer's sampling delay after ck (ps)"] + self.per_channel("slicer_sampling_delay_ps", 1) + ["", ""],
        ]
        drift = ""
        if "fast" in self.long_corners:
            left_ps = self.lane_figure("long", "fast", "opening_trained_ui") * UI_PS
            drift = (f"At fast about {fmt(10 * left_ps / FAST_SUPPLY_PS_PER_10MV, 0)} mV uses the {fmt(left_ps, 1)} "
                     "ps that training leaves to the nearer edge of the model's opening at the trained phase. ")
        return (section("Training")
                + "\nEvery lane run first measures its corner's blocks, trains the RTL in Icarus on the model of "
                  "those blocks with the margin search, and runs the transistor lane with the codes found. The model "
                  "opening in this table comes from each lane run's own pulse and is an estimate under the "
                  "assumptions of the budget model. The sampling instant is measured in the transistor lane at the "
                  f"trained code ({self.source}).\n\n"
                + grid(self.channel_header(), rows) + "\n" + self.pending_text()
                + "\nTrained codes hold only at the temperature and supply at which training ran. The receive clock "
                  "path (clock_rx and delay_line, 2.0 to 3.9 ns of CMOS on the raw supply) has no matching delay in "
                  "the data path, and a 10 mV rise of every supply moves it by -30 to -54 ps at the trained codes of "
                  "tt, slow and fast (schematic runs of the clock path with a 10 mV step of every supply, recorded in "
                  "the design review). " + drift + "Codes trained at 27 °C and 1.2 V and held at 125 °C and 1.14 V "
                  "make the lane sample the neighbouring bit, so every word slips by one bit. The PRBS7 check "
                  "synchronises itself to the slipped stream, so once the sample lies in that bit neither the status "
                  "nor the errors register shows the slip. No lane run holds its codes across a change of temperature "
                  "or supply, so no change is known to be safe, and the lane must be retrained by a write of 1 to bit "
                  "0 of the control register after any change of either. A retraining repeats the whole sequence from "
                  "the slicer trims on. One training of the RTL in Icarus on the model of lane_long at slow ended "
                  "158.8 µs after it began (the training trace of the CI run of 91f0b10), and no run gives the time "
                  "at the other corners.\n")

    def channel_columns(self):
        return [("long", c) for c in self.long_corners] + [("short", c) for c in self.short_corners]

    def logic(self):
        rows = []
        for name, label in (("logic_bench", "failed cases"), ("logic_reset", "outputs unknown after reset"),
                            ("logic_timeout", "cases beyond the trim range that end in a flagged time-out")):
            row = self.judge(name)
            rows.append([label, fmt(row.worst[1], 0), row.limit.text(unit=False).replace(" at tt", ""), row.status])
        registers = grid([(None, "register"), (None, "address"), (None, "width"), (None, "function")],
                         [list(row) for row in REGISTERS])
        status = grid([(None, "status bit"), (None, "meaning")], [list(row) for row in STATUS_BITS])
        return (section("Logic")
                + "\nThe cocotb bench runs the RTL in Icarus with both loops closed around the behavioural link of "
                  "the model, with no transistor corner.\n\n"
                + grid([(None, "figure"), (None, "value"), (None, "limit"), (None, "status")], rows) + "\n"
                + self.pending_text() + "\n"
                + "The register map below is written by hand, since the run holds no register. "
                  "Addresses 11 to 15 read 0, and writes to trim_even, trim_odd, dly and duty are ignored while training "
                  "is busy. The errors register counts from the first cycle of mission, while the aligner still "
                  "passes marker words, so the marker's hand-over leaves a few counts after every training (5 in a "
                  "cocotb run of the logic on the typical long route), and a write must clear it before it is read."
                  "\n\n"
                + registers + "\n\n" + status + "\n")

    def layout(self):
        figures = self.slicer.figures
        if "slicer.area_um2" not in figures:
            raise DatasheetError("slicer report holds no figure slicer.area_um2")
        rows = [["area", f"{fmt(figures['slicer.area_um2'], 0)} µm²", "LVS of build/layout/slicer.gds"]]
        if "slicer.wiring_fF" in figures:
            rows.append(["extracted wiring capacitance", f"{fmt(figures['slicer.wiring_fF'], 1)} fF", "extraction"])
        for check in ("drc", "lvs"):
            entry = self.slicer.checks.get(check)
            if entry is None:
                raise DatasheetError(f"slicer report holds no {check} check")
            texts = "; ".join(item.get("text", "") for item in entry.get("items", []))
            rows.append([check.upper(), entry.get("status", ""), texts])
        return (section("Slicer layout")
                + "\nThe slicer is the one drawn block. Its figures come from the slicer's own sign-off report of "
                  f"the {self.run_name}, which checks the drawing made by ``make slicer-layout``.\n\n"
                + grid([(None, "figure"), (None, "value"), (None, "from")], rows) + "\n" + self.pending_text())

    def flow(self):
        present = [name for name in FLOW_ROWS if name in self.lane.values]
        if present and len(present) != len(FLOW_ROWS):
            missing = ", ".join(name for name in FLOW_ROWS if name not in present)
            raise DatasheetError(f"lane run holds some flow rows but not {missing}")
        if present and self.flow_run is not None:
            raise DatasheetError("the lane run holds the flow figures, so a separate flow run is not used")
        if not present and self.flow_run is None:
            texts = sorted({self.lane.items[name].get("text", "") for name in FLOW_ROWS if name in self.lane.items})
            reasons = sorted({short_reason(self.lane.items[name].get("pending", ""))
                              for name in FLOW_ROWS if name in self.lane.items} - {""})
            sentence = "The flow bench was not part of this run, so the flow's slack and violations are not given"
            if texts:
                sentence += f" (the report says: {'; '.join(texts)})"
            sentence += "."
            if reasons:
                sentence += f" Its rows are unmet and pending: {'; '.join(reasons)}."
            self.gaps.append("the flow bench")
            return section("Logic flow") + "\n" + sentence + "\n"

        labels = {"flow_routed": ("detailed-route violations", 0), "flow_antenna": ("antenna violations", 0),
                  "flow_setup_slow": ("worst setup slack, slow Liberty corner (ns)", 3),
                  "flow_hold_slow": ("worst hold slack, slow Liberty corner (ns)", 3),
                  "flow_setup_fast": ("worst setup slack, fast Liberty corner (ns)", 3),
                  "flow_hold_fast": ("worst hold slack, fast Liberty corner (ns)", 3)}
        rows = []
        for name in FLOW_ROWS:
            label, digits = labels[name]
            if present:
                row = self.judge(name)
                value, status = row.worst[1], row.status
            else:
                if name not in self.limits:
                    raise DatasheetError(f"no limit of row {name} in the configuration")
                limit = self.limits[name]
                value = self.flow_run[1][name][1]
                status = "met" if limit.holds(value) else "unmet"
            limit_text = self.limits[name].text(unit=False).replace(" at tt", "")
            rows.append([label, fmt(value, digits, sign=digits > 0), limit_text, status])
        text = ("\nThe logic is taken through the PDK's stock OpenROAD flow and timed with a 5% derate at the slow "
                "and fast Liberty corners.")
        if not present:
            text += (f" The {self.run_name} held no flow bench, so these figures come from {self.flow_run[0]}, a "
                     "run of the flow bench of signoff/lane.toml alone, and are judged here against the "
                     "specification's limits.")
            self.gaps.append("the flow bench (its figures come from a separate run)")
        table = grid([(None, "figure"), (None, "value"), (None, "limit"), (None, "status")], rows)
        source = self.run_name if present else self.flow_run[0]
        return (section("Logic flow") + text + "\n\n"
                + f".. table:: Figures from {source}\n\n" + indent(table, "   ") + "\n" + self.pending_text())

    def long_runs(self):
        if self.long_run is None:
            self.gaps.append("the long runs of the model")
            return (section("Long runs of the model")
                    + "\nThe long runs of the model are not part of this datasheet.\n")
        path, name, runs, terms, source = self.long_run
        columns = self.channel_columns()
        offset = plain(terms["offset_mv"])

        def cells(get):
            return [get(runs[column]) for column in columns]

        def phase_cells(phase, key, digits, sign=False):
            return cells(lambda run: fmt(run["phases"][phase][key], digits, sign))

        def errors(phase):
            return cells(lambda run: f"{run['phases'][phase]['errors_offset_plus']:,} and "
                                     f"{run['phases'][phase]['errors_offset_minus']:,}")

        def rate(phase):
            def text(run):
                result = run["phases"][phase]
                if result["error_rate_kind"] == "bound":
                    return f"below {scientific(result['error_rate'])}"
                return f"{scientific(result['error_rate'])} counted"
            return cells(text)

        rows = [
            ["bits at each phase"] + cells(lambda run: f"{run['bits']:,}"),
            ["seed"] + cells(lambda run: str(run["seed"])),
            ["delay code trained on the model"] + cells(lambda run: str(run["trained_code"])),
            ["phase of that code, after the launch edge (ps)"] + phase_cells("trained", "phase_ps", 0),
            [f"errors at +{offset} and -{offset} mV, trained phase"] + errors("trained"),
            ["error rate or its 95% bound, trained phase"] + rate("trained"),
            ["opening at 1e-12 at the trained phase (mV)"] + phase_cells("trained", "opening_mv", 1),
            ["trained phase to the nearer edge of the opening (UI)"]
            + phase_cells("trained", "opening_margin_ui", 3),
            ["best phase of the opening, after the launch edge (ps)"] + phase_cells("best", "phase_ps", 0),
            [f"errors at +{offset} and -{offset} mV, best phase"] + errors("best"),
            ["error rate or its 95% bound, best phase"] + rate("best"),
            ["opening at 1e-12 at the best phase (mV)"] + phase_cells("best", "opening_mv", 1),
            ["opening width at 1e-12 at the best phase (UI)"] + cells(lambda run: fmt(run["opening_width_ui"], 3)),
            ["slicer's undecided band (mV)"] + cells(lambda run: fmt(run["slicer_band_mv"], 2)),
            ["CPU seconds of the bench, block runs included"] + cells(lambda run: fmt(run["cpu_s"], 0)),
        ]
        bits = sorted({run["bits"] for run in runs.values()})
        told = (f"{bits[0]:,}" if len(bits) == 1 else f"{bits[0]:,} to {bits[-1]:,}")
        if bits == [2 ** 20]:
            told = "2^20 (1,048,576)"
        assumptions = (f"{plain(terms['dj_ui'])} UI peak-to-peak DJ, {plain(terms['rj_ps'])} ps rms RJ, "
                       f"{plain(terms['noise_mv'])} mV rms noise and {offset} mV of offset either way")
        return (section("Long runs of the model")
                + f"\nThe figures of this section come from {name} ({Path(path).name}), bit-by-bit runs of the "
                  f"budget model on the pulses of each corner's blocks ({source}). Each channel is run at the phase "
                  "of the delay code that the logic trains on that model, where the lane samples, and at the best "
                  "phase. Every bit is sampled with its own jitter and noise and is decided against the threshold "
                  f"raised and lowered by the offset, and the rate is that of the worse of the two counts. The aggressor of the "
                  "long route is sampled at its worst phase.\n\n"
                  f"The counts are a model estimate with {assumptions}, as the file gives them. The {told} PRBS7 "
                  "bits of a run show no rate near 1e-12, which only the extrapolation gives, so a run without an "
                  "error is given the 95% bound of 3 over the bits run and never a rate of 0. The openings at 1e-12 "
                  "are that extrapolation, taken at the same phases.\n\n"
                + grid(self.channel_header(tail=()), rows) + "\n" + self.pending_text())

    def not_held(self):
        gaps = list(self.gaps)
        gaps += [f"{item}" for item in self.lane.not_run]
        gaps.append("the crossed corners of supply and temperature")
        text = ("This run did not hold " + join_words(gaps) + ". The short route was run at "
                + ", ".join(self.short_corners) + " only.")
        return section("Not in this run") + "\n" + text + "\n"

    def text(self):
        parts = [self.header(), self.conditions(), self.prbs(), self.eye(), self.training(), self.energy(),
                 self.slicer_table(), self.delay_table(), self.model(), self.agreement(), self.logic(),
                 self.layout(), self.flow(), self.long_runs(), self.not_held()]
        return "\n".join(parts)


def join_words(items):
    items = list(items)
    if len(items) <= 1:
        return "".join(items)
    return ", ".join(items[:-1]) + " and " + items[-1]


LONG_RUN_FIELDS = ("route", "corner", "source", "bits", "seed", "assumptions", "slicer_band_mv", "trained_code",
                   "margin_steps", "window_codes", "opening_width_ui", "tail_mv", "cpu_s", "phases")
LONG_RUN_ASSUMPTIONS = ("dj_ui", "rj_ps", "noise_mv", "offset_mv", "ber")
PHASES = ("trained", "best")
PHASE_FIELDS = ("phase_ps", "bits", "errors_offset_plus", "errors_offset_minus", "errors", "error_rate",
                "error_rate_kind", "opening_mv", "opening_margin_ui", "aggressor_phase_ps", "cpu_s")

# errors at which a Poisson count of zero has 5% probability
ZERO_COUNT_BOUND = 3.0


def whole(value, where, least=0):
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise DatasheetError(f"{where} must be a whole number of at least {least}, got {value!r}")
    return value


def real(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DatasheetError(f"{where} must be a finite number, got {value!r}")
    return float(value)


def fields(record, names, where):
    if not isinstance(record, dict):
        raise DatasheetError(f"{where} is not an object")
    missing = [name for name in names if name not in record]
    if missing:
        raise DatasheetError(f"{where} lacks {', '.join(missing)}")
    return record


def check_phase(phase, bits, route, where):
    fields(phase, PHASE_FIELDS, where)
    for name in ("phase_ps", "opening_mv", "opening_margin_ui", "cpu_s", "error_rate"):
        real(phase[name], f"{where}: {name}")
    if whole(phase["bits"], f"{where}: bits", 1) != bits:
        raise DatasheetError(f"{where}: {phase['bits']} bits where the run gives {bits}")
    plus = whole(phase["errors_offset_plus"], f"{where}: errors_offset_plus")
    minus = whole(phase["errors_offset_minus"], f"{where}: errors_offset_minus")
    errors = whole(phase["errors"], f"{where}: errors")
    for name, value in (("errors_offset_plus", plus), ("errors_offset_minus", minus)):
        if value > bits:
            raise DatasheetError(f"{where}: {name} counts {value} errors in {bits} bits")
    if errors != max(plus, minus):
        raise DatasheetError(f"{where}: errors is {errors}, not the worse of {plus} and {minus}")
    kind, rate = ("bound", ZERO_COUNT_BOUND / bits) if errors == 0 else ("counted", errors / bits)
    if phase["error_rate_kind"] != kind or not math.isclose(phase["error_rate"], rate, rel_tol=1e-9):
        raise DatasheetError(f"{where}: error rate {phase['error_rate']!r} ({phase['error_rate_kind']!r}) where "
                             f"{errors} errors in {bits} bits give {rate:.6g} ({kind})")
    if route == "short":
        if phase["aggressor_phase_ps"] is not None:
            raise DatasheetError(f"{where}: the short route has no aggressor, but aggressor_phase_ps is given")
    else:
        real(phase["aggressor_phase_ps"], f"{where}: aggressor_phase_ps")


def read_long_run(path, channels):
    """Long model runs as make model-long collects them: ({(route, corner): run}, assumptions). Every channel must
    have exactly one run, and every run the same assumptions."""
    data = read_json(path, "long-run file")
    if not isinstance(data, dict) or not isinstance(data.get("runs"), list) or not data["runs"]:
        raise DatasheetError(f"long-run file {path} holds no list of runs")
    runs = {}
    assumptions = None
    for index, record in enumerate(data["runs"]):
        fields(record, LONG_RUN_FIELDS, f"long-run file {path}: run {index + 1}")
        channel = (record["route"], record["corner"])
        where = f"long-run file {path}: {channel[0]} route at {channel[1]}"
        if channel not in channels:
            raise DatasheetError(f"{where} is not a channel of the datasheet")
        if channel in runs:
            raise DatasheetError(f"{where} is given twice")
        if record["source"] != "model":
            raise DatasheetError(f"{where}: source is {record['source']!r}, not the model")
        bits = whole(record["bits"], f"{where}: bits", 1)
        whole(record["seed"], f"{where}: seed")
        for name in ("trained_code", "margin_steps", "window_codes"):
            whole(record[name], f"{where}: {name}")
        for name in ("slicer_band_mv", "opening_width_ui", "tail_mv", "cpu_s"):
            real(record[name], f"{where}: {name}")

        terms = fields(record["assumptions"], LONG_RUN_ASSUMPTIONS, f"{where}: assumptions")
        terms = {name: real(terms[name], f"{where}: assumptions: {name}") for name in LONG_RUN_ASSUMPTIONS}
        if assumptions is None:
            assumptions = terms
        elif terms != assumptions:
            raise DatasheetError(f"{where} ran under other assumptions ({terms}) than the first run ({assumptions})")

        fields(record["phases"], PHASES, f"{where}: phases")
        for name in PHASES:
            check_phase(record["phases"][name], bits, channel[0], f"{where}: {name} phase")
        runs[channel] = record
    missing = [f"{route} route at {corner}" for route, corner in channels if (route, corner) not in runs]
    if missing:
        raise DatasheetError(f"long-run file {path} has no run of the {join_words(missing)}")
    return runs, assumptions


def read_flow_run(folder, limits):
    """{row: (where, value)} of the flow rows in a run of the flow bench alone; each row must hold one value in its
    limit's unit."""
    path = Path(folder) / "spec" / "values.csv"
    values = read_values(path, "flow")
    found = {}
    for name in FLOW_ROWS:
        if name not in values:
            raise DatasheetError(f"flow run has no value of row {name} in {path}")
        if len(values[name]) != 1:
            raise DatasheetError(f"flow run gives row {name} at {', '.join(values[name])}, where one value is expected")
        (where, (value, unit)), = values[name].items()
        if name in limits and unit != limits[name].unit:
            raise DatasheetError(f"flow run gives row {name} in {unit!r}, where its limit is in {limits[name].unit!r}")
        found[name] = (where, value)
    return found


def long_run_source(root):
    """How the long-run bench's configuration simulates the blocks whose pulses the model runs on."""
    path = Path(root) / "benches" / "model_long.toml"
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise DatasheetError(f"the long-run configuration {path} does not exist") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"the long-run configuration {path} cannot be read ({error})") from None
    drawn = sorted(cell["name"] for cell in data.get("cell", []) if cell.get("layout"))
    if not drawn:
        return "the schematic blocks, with no block extracted"
    return f"the schematic blocks with the drawn {join_words(drawn)} extracted"


def build(lane_report, slicer_report, run_name, config=None, root=ROOT, long_run=None, long_run_name=None,
          flow_run=None, flow_run_name=None):
    if not run_name or not run_name.strip():
        raise DatasheetError("the run needs a name")
    config = Path(config) if config is not None else Path(root) / "signoff" / "lane.toml"
    limits, corners = read_limits(config, root)
    lane = Run(lane_report, "lane")
    slicer = Run(slicer_report, "slicer")
    runs = None
    if long_run is not None:
        if not long_run_name or not long_run_name.strip():
            raise DatasheetError("a long-run file needs the name of the run that wrote it")
        names = [corner["name"] for corner in corners]
        channels = ([("long", corner) for corner in names if corner in lane.row("prbs_long")]
                    + [("short", corner) for corner in lane.row("prbs_short")])
        runs = (long_run, long_run_name.strip(), *read_long_run(long_run, channels), long_run_source(root))
    flow = None
    if flow_run is not None:
        if not flow_run_name or not flow_run_name.strip():
            raise DatasheetError("a flow run needs its name")
        flow = (flow_run_name.strip(), read_flow_run(flow_run, limits))
    return Sheet(lane, slicer, run_name.strip(), limits, corners, runs, flow).text()


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__)
    parser.add_argument("lane", type=Path, help="report.json of signoff/lane.toml")
    parser.add_argument("slicer", type=Path, help="report.json of signoff/slicer.toml")
    parser.add_argument("--run", required=True, help="name of the run, such as 'CI run of 91f0b10'")
    parser.add_argument("--config", type=Path, help="the lane's sign-off configuration, signoff/lane.toml by default")
    parser.add_argument("--long-run", type=Path, help="results of the long model runs (JSON)")
    parser.add_argument("--long-run-name", help="name of the run that wrote the long-run file")
    parser.add_argument("--flow-run", type=Path, help="folder of a run of the flow bench alone, for a lane run without it")
    parser.add_argument("--flow-run-name", help="name of that flow run")
    parser.add_argument("-o", "--output", type=Path, default=ROOT / "doc" / "datasheet.rst")
    arguments = parser.parse_args(argv)
    try:
        text = build(arguments.lane, arguments.slicer, arguments.run, arguments.config, ROOT, arguments.long_run,
                     arguments.long_run_name, arguments.flow_run, arguments.flow_run_name)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 2
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
