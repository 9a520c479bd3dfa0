import json

from lullground import logic_bench


def fake_run(monkeypatch, tmp_path, outcomes, results):
    def simulate(build, testcases, extra_env=None, root=None):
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
    results["driver_disabled"].update(timeout_due=True, timeout_flagged=False)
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
