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
    results = {name: {"misses": []} for name in logic_bench.CASES}
    results["reset_outputs_known"]["unknown_outputs"] = 0
    results["trim_beyond_range_even"].update(timeout_due=True, timeout_flagged=True)
    results["trim_beyond_range_odd"].update(timeout_due=True, timeout_flagged=False)
    results["driver_disabled"].update(timeout_due=True, timeout_flagged=True)
    return {name: True for name in logic_bench.CASES}, results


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
