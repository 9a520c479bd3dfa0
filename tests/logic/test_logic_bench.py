import json

from lullground import logic_bench


def fake_run(monkeypatch, tmp_path, outcomes, results):
    def simulate(build, testcases, extra_env=None, root=None, jobs=1):
        folder = build / "results"
        folder.mkdir(parents=True)
        for name, result in results.items():
            (folder / f"{name}.json").write_text(json.dumps(result))
        return outcomes

    monkeypatch.setattr(logic_bench, "simulate", simulate)
    return logic_bench.main(["--build", str(tmp_path / "bench")])


def passing():
    results = {name: {"misses": []} for name in logic_bench.ALL_CASES}
    results["reset_outputs_known"]["unknown_outputs"] = 0
    results["trim_beyond_range_even"].update(timeout_due=True, timeout_flagged=True)
    results["trim_beyond_range_odd"].update(timeout_due=True, timeout_flagged=False)
    results["driver_disabled"].update(timeout_due=True, timeout_flagged=True)
    return {name: True for name in logic_bench.ALL_CASES}, results


def figures(text):
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line and not line.startswith("miss"))


def test_counts(monkeypatch, tmp_path, capsys):
    outcomes, results = passing()
    outcomes["route_change"] = False
    results["route_change"]["misses"] = ["no training after the route changed"]
    assert fake_run(monkeypatch, tmp_path, outcomes, results) == 0
    out = capsys.readouterr().out
    assert figures(out) == {"failures": "1", "reset_unknown": "0", "timeouts_flagged": "1"}
    assert "miss: route_change: no training after the route changed" in out


def test_missing_result_is_a_failure(monkeypatch, tmp_path, capsys):
    outcomes, results = passing()
    del outcomes["window_at_code_zero"]
    assert fake_run(monkeypatch, tmp_path, outcomes, results) != 0
    out = capsys.readouterr().out
    assert figures(out)["failures"] == "1"
    assert "miss: window_at_code_zero: no result" in out


def test_missing_reset_figure(monkeypatch, tmp_path, capsys):
    outcomes, results = passing()
    del results["reset_outputs_known"]
    assert fake_run(monkeypatch, tmp_path, outcomes, results) != 0
    assert "reset_unknown" not in capsys.readouterr().out


def test_simulator_that_cannot_run(monkeypatch, tmp_path, capsys):
    def simulate(*arguments, **keywords):
        raise logic_bench.BenchError("lane_logic does not build")

    monkeypatch.setattr(logic_bench, "simulate", simulate)
    assert logic_bench.main(["--build", str(tmp_path / "bench")]) != 0
    assert "failures" not in capsys.readouterr().out


def test_partition_spreads_every_case_once():
    groups = logic_bench.partition(list(logic_bench.CASES), 4)
    assert len(groups) == 4
    assert sorted(name for group in groups for name in group) == sorted(logic_bench.CASES)

    # each group keeps the order of the list, and the heaviest cases go to different groups
    order = {name: index for index, name in enumerate(logic_bench.CASES)}
    assert all(group == sorted(group, key=order.get) for group in groups)
    heavy = [index for index, group in enumerate(groups) for name in group if name in ("route_change", "trimmed_far_slow")]
    assert len(set(heavy)) == 2
    loads = [sum(logic_bench.WEIGHTS.get(name, 1) for name in group) for group in groups]
    assert max(loads) - min(loads) <= 1

    assert logic_bench.partition(["narrow_eye", "lopsided_slow"], 4) == [["narrow_eye"], ["lopsided_slow"]]
    assert logic_bench.partition(["narrow_eye", "lopsided_slow"], 1) == [["narrow_eye", "lopsided_slow"]]


def test_jobs_out_of_range(tmp_path):
    for jobs in ("0", "5"):
        try:
            logic_bench.main(["--build", str(tmp_path / "bench"), "--jobs", jobs])
        except SystemExit as stop:
            assert stop.code == 2
        else:
            raise AssertionError(f"--jobs {jobs} accepted")


def test_every_case_runs_once_in_its_own_bench():
    planned = logic_bench.parts(list(logic_bench.ALL_CASES), 4)
    names = [name for _, _, group in planned for name in group]
    assert sorted(names) == sorted(logic_bench.ALL_CASES)
    for top, module, group in planned:
        assert all(logic_bench.bench_of(name) == (top, module) for name in group)
    benches = [(top, module) for top, module, _ in planned]
    assert benches.count(("lane_logic", "bench")) == 4
    assert benches.count(("lane_logic", "flow_cases")) == 1
    assert benches.count(("lane_prbs_check", "prbs_check_cases")) == 1
    assert logic_bench.bench_of("train") == ("lane_logic", "bench")


def test_prbs_check_miss_counts(monkeypatch, tmp_path, capsys):
    outcomes, results = passing()
    outcomes["all_zero_word_fails"] = False
    results["all_zero_word_fails"]["misses"] = ["an all-zero word after prbs7 not flagged"]
    outcomes["rx_clock_stopped"] = False
    results["rx_clock_stopped"]["misses"] = ["stopped bit set None transmit cycles after the receive clock stopped"]
    fake_run(monkeypatch, tmp_path, outcomes, results)
    out = capsys.readouterr().out
    assert figures(out)["failures"] == "2"
    assert "miss: all_zero_word_fails: an all-zero word after prbs7 not flagged" in out
    assert "miss: rx_clock_stopped: stopped bit set None" in out


def test_missing_prbs_check_result_is_a_failure(monkeypatch, tmp_path, capsys):
    outcomes, results = passing()
    del results["slip_dropped_bit_recovers"]
    assert fake_run(monkeypatch, tmp_path, outcomes, results) != 0
    out = capsys.readouterr().out
    assert figures(out)["failures"] == "1"
    assert "miss: slip_dropped_bit_recovers: no result" in out
