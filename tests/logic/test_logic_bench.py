import json

from lullground import logic_bench


def fake_run(monkeypatch, tmp_path, outcomes, results, runs=None):
    def simulate(build, testcases, extra_env=None, root=None, top=logic_bench.TOP, module="bench"):
        if runs is not None:
            runs.append((top, module, list(testcases)))
        folder = build / "results"
        folder.mkdir(parents=True)
        for name in testcases:
            if name in results:
                (folder / f"{name}.json").write_text(json.dumps(results[name]))
        return {name: outcomes[name] for name in testcases if name in outcomes}

    monkeypatch.setattr(logic_bench, "simulate", simulate)
    return logic_bench.main(["--build", str(tmp_path / "bench")])


def passing():
    results = {name: {"misses": []} for name in logic_bench.ALL_CASES}
    results["reset_outputs_known"]["unknown_outputs"] = 0
    results["trim_beyond_range_even"].update(timeout_due=True, timeout_flagged=True)
    results["driver_disabled"].update(timeout_due=True, timeout_flagged=False)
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


def test_every_bench_runs_once(monkeypatch, tmp_path, capsys):
    outcomes, results = passing()
    runs = []
    assert fake_run(monkeypatch, tmp_path, outcomes, results, runs) == 0
    assert runs == [
        ("lane_logic", "bench", list(logic_bench.CASES)),
        ("lane_logic", "flow_cases", list(logic_bench.FLOW_CASES)),
        ("lane_prbs_check", "prbs_check_cases", list(logic_bench.PRBS_CHECK_CASES)),
    ]
    assert figures(capsys.readouterr().out)["failures"] == "0"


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


def test_prbs_check_that_cannot_build(monkeypatch, tmp_path, capsys):
    calls = []

    def simulate(build, testcases, extra_env=None, root=None, top=logic_bench.TOP, module="bench"):
        calls.append(top)
        if top == logic_bench.PRBS_CHECK_TOP:
            raise logic_bench.BenchError("lane_prbs_check does not build")
        folder = build / "results"
        folder.mkdir(parents=True)
        for name in testcases:
            (folder / f"{name}.json").write_text(json.dumps({"misses": [], "unknown_outputs": 0}))
        return {name: True for name in testcases}

    monkeypatch.setattr(logic_bench, "simulate", simulate)
    assert logic_bench.main(["--build", str(tmp_path / "bench")]) != 0
    assert calls[-1] == logic_bench.PRBS_CHECK_TOP
    assert "failures" not in capsys.readouterr().out
