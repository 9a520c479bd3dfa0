import itertools
import json
from pathlib import Path

import pytest

from lullground import logic_bench, runplots

TRACE = Path(__file__).resolve().parent / "cases" / "training_trace.csv"


def test_trace_rows_of_the_typed_in_case():
    rows = runplots.read_trace(TRACE)
    assert len(rows) == 11
    assert rows[0] == (2.3, 0, 0, 0, "trim")
    assert rows[6] == (1500.0, 15, 15, 2, "sweep_plus")
    assert rows[-1] == (2600.0, -1, -1, 1, "mission")


def test_state_spans_start_and_end_at_the_changes():
    spans = runplots.state_spans(runplots.read_trace(TRACE))
    assert spans == [(2.3, 382.3, "trim"), (382.3, 1500.0, "sweep_zero"), (1500.0, 2000.0, "sweep_plus"),
                     (2000.0, 2500.0, "sweep_minus"), (2500.0, 2600.0, "align"), (2600.0, 2600.0, "mission")]


def test_trace_plot_is_written(tmp_path):
    png = tmp_path / "trace.png"
    runplots.trace(TRACE, png, "typed-in trace")
    assert png.read_bytes()[:4] == b"\x89PNG"


@pytest.mark.parametrize("line, message", [
    ("3000,-1,-1,1", "fields"),
    ("3000,-1,-1,1,idle", "unknown state"),
    ("100,-1,-1,1,mission", "does not follow"),
    ("3000,-1,40,1,mission", "out of range"),
    ("3000,-1,-1,128,mission", "out of range"),
    ("3000,-1,x,1,mission", "not a time"),
])
def test_garbled_trace_fails(tmp_path, line, message):
    path = tmp_path / "trace.csv"
    path.write_text(TRACE.read_text() + line + "\n")
    with pytest.raises(runplots.PlotError, match=message):
        runplots.read_trace(path)


def test_trace_without_its_header_or_file_fails(tmp_path):
    path = tmp_path / "trace.csv"
    path.write_text("".join(TRACE.read_text().splitlines(True)[1:]))
    with pytest.raises(runplots.PlotError, match="header"):
        runplots.read_trace(path)
    with pytest.raises(runplots.PlotError, match="does not exist"):
        runplots.read_trace(tmp_path / "none.csv")


def test_eye_needs_the_bench_figures_and_record(tmp_path):
    folder = tmp_path / "spec" / "lane_long" / "fast"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("pad_bit0_ns = 7.3\nsettled_from_bit = 37\ndelay_code = 101\n")
    with pytest.raises(runplots.PlotError, match="slicer_sampling_delay_ps"):
        runplots.eye(tmp_path, "lane_long", "fast", tmp_path / "eye.png", "typed-in run", "schematic")
    (folder / "command.log").write_text("pad_bit0_ns = 7.3\nsettled_from_bit = 37\ndelay_code = 101\n"
                                        "slicer_sampling_delay_ps = 75.2\n")
    with pytest.raises(runplots.PlotError, match="lane.txt"):
        runplots.eye(tmp_path, "lane_long", "fast", tmp_path / "eye.png", "typed-in run", "schematic")


def test_trace_of_a_training_ends_at_the_trained_codes(tmp_path):
    # one training of lane_logic in Icarus on a typed-in link whose slicers trim to unequal codes
    cases = logic_bench.ROOT / "tests" / "cases"
    params = json.loads((cases / "lopsided_trimmed_far.json").read_text())
    params["pulse"] = str(cases / params["pulse"])
    (tmp_path / "train.json").write_text(json.dumps(params))
    trace_path = tmp_path / "trace.csv"
    outcomes = logic_bench.simulate(tmp_path / "build", ["train"], {"LULL_TRAIN_PARAMS": str(tmp_path / "train.json"),
                                                                   "LULL_TRACE": str(trace_path)})
    result = logic_bench.case_result(tmp_path / "build", "train")
    assert outcomes == {"train": True}

    rows = runplots.read_trace(trace_path)
    states = [state for *_, state in rows]
    assert states[0] == "trim" and states[-1] == "mission"
    assert [state for state, _ in itertools.groupby(states)][:4] == ["trim", "sweep_zero", "sweep_plus", "sweep_minus"]
    assert rows[-1][1:4] == (result["trim_even"], result["trim_odd"], result["dly"])

    # the margin search moves each threshold by ±h about its own trimmed code, and h ends as the margin
    assert result["trim_even"] != result["trim_odd"]
    margin = result["margin"]
    assert any(row[1] == result["trim_even"] + margin for row in rows if row[4] == "sweep_plus")
    assert any(row[2] == result["trim_odd"] - margin for row in rows if row[4] == "sweep_minus")
    assert all(abs(row[1]) <= 31 and abs(row[2]) <= 31 for row in rows)
