import json

import pytest

from lullground import logic_bench, train

NAMES = ["trim_even", "trim_odd", "dly", "margin", "window", "trim_timeout_even", "trim_timeout_odd",
         "sweep_timeout", "aligned", "trained", "narrow_eye", "saturated"]


@pytest.fixture
def params(tmp_path):
    # a real pulse file of the cases, so that the parameters pass the link's own check
    path = tmp_path / "train.json"
    cases = logic_bench.ROOT / "tests" / "cases"
    data = json.loads((cases / "lopsided_slow.json").read_text())
    data["pulse"] = str(cases / data["pulse"])
    path.write_text(json.dumps(data))
    return path


def fake(monkeypatch, result, outcome=True):
    def simulate(build, testcases, extra_env=None, root=None, jobs=1):
        folder = build / "results"
        folder.mkdir(parents=True)
        if result is not None:
            (folder / "train.json").write_text(json.dumps(result))
        return {"train": outcome}

    monkeypatch.setattr(logic_bench, "simulate", simulate)


def lines(text):
    return [line.split(" = ") for line in text.splitlines()]


def test_figures_in_order(monkeypatch, params, tmp_path, capsys):
    # status 0xB8 is aligned, trained, narrow eye and saturated
    result = dict(status=0x98 | 0x20, trim_even=-12, trim_odd=20, dly=42, margin=18, window=6, misses=[])
    fake(monkeypatch, result)
    assert train.main([str(params), "--build", str(tmp_path / "build")]) == 0
    printed = lines(capsys.readouterr().out)
    assert [name for name, _ in printed] == NAMES
    assert dict(printed) == {"trim_even": "-12", "trim_odd": "20", "dly": "42", "margin": "18", "window": "6",
                             "trim_timeout_even": "0", "trim_timeout_odd": "0", "sweep_timeout": "0", "aligned": "1",
                             "trained": "1", "narrow_eye": "1", "saturated": "1"}


def test_untrained_exits_one(monkeypatch, params, tmp_path, capsys):
    fake(monkeypatch, dict(status=0x01, trim_even=31, trim_odd=0, dly=0, margin=0, window=6, misses=[]))
    assert train.main([str(params), "--build", str(tmp_path / "build")]) == 1
    assert dict(lines(capsys.readouterr().out))["trim_timeout_even"] == "1"


def test_missing_figure_fails(monkeypatch, params, tmp_path):
    fake(monkeypatch, dict(status=0x18, trim_even=0, trim_odd=0, dly=42, window=6, misses=[]))
    assert train.main([str(params), "--build", str(tmp_path / "build")]) == 2
    fake(monkeypatch, None)
    assert train.main([str(params), "--build", str(tmp_path / "other")]) == 2


def test_garbled_parameters_fail(tmp_path):
    path = tmp_path / "bad.json"
    path.write_text("{")
    assert train.main([str(path), "--build", str(tmp_path / "build")]) == 2
