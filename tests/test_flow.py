from pathlib import Path

import pytest

from lullground import flow

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


# route log
def test_route_violations_last_iteration_not_least():
    # the first pass ends clean, the pass after the antenna repair leaves one
    assert flow.route_violations(case("flow_route.log")) == 1


def test_route_violations_last_iteration_not_most():
    log = case("flow_route.log").replace("Number of violations = 1.", "Number of violations = 3000.")
    assert flow.route_violations(log) == 3000


def test_route_violations_zero():
    log = case("flow_route.log").replace("Number of violations = 1.", "Number of violations = 0.")
    assert flow.route_violations(log) == 0


def test_route_without_counts_fails():
    log = "\n".join(line for line in case("flow_route.log").splitlines() if "DRT-0199" not in line)
    with pytest.raises(flow.FlowError, match="no count"):
        flow.route_violations(log)


def test_route_unfinished_fails():
    log = case("flow_route.log").replace("[INFO DRT-0198] Complete detail routing.", "")
    with pytest.raises(flow.FlowError, match="did not complete"):
        flow.route_violations(log)


def test_route_garbled_count_fails():
    log = case("flow_route.log").replace("Number of violations = 1.", "Number of violations = one.")
    with pytest.raises(flow.FlowError):
        flow.route_violations(log)


# antenna log
def test_antenna_nets_not_pins():
    assert flow.antenna_violations(case("flow_antenna.log")) == 3


def test_antenna_missing_fails():
    log = case("flow_antenna.log").replace("[INFO ANT-0002] Found 3 net violations.\n", "")
    with pytest.raises(flow.FlowError, match="0 counts"):
        flow.antenna_violations(log)


def test_antenna_garbled_fails():
    log = case("flow_antenna.log").replace("Found 3 net", "Found -3 net")
    with pytest.raises(flow.FlowError):
        flow.antenna_violations(log)


# timing log
def test_slacks_known_answer():
    assert flow.worst_slacks(case("flow_sta.log")) == (pytest.approx(0.105), pytest.approx(-0.0652))


def test_slacks_read_by_name_in_either_order():
    lines = case("flow_sta.log").splitlines()
    setup = next(line for line in lines if line.startswith("worst slack max"))
    hold = next(line for line in lines if line.startswith("worst slack min"))
    swapped = "\n".join(line for line in lines if not line.startswith("worst slack")) + f"\n{hold}\n{setup}\n"
    assert flow.worst_slacks(swapped) == (pytest.approx(0.105), pytest.approx(-0.0652))


def test_slacks_negative_setup():
    log = case("flow_sta.log").replace("worst slack max 0.1050", "worst slack max -1.5e-01")
    assert flow.worst_slacks(log)[0] == pytest.approx(-0.15)


def test_slacks_missing_hold_fails():
    log = "\n".join(line for line in case("flow_sta.log").splitlines() if not line.startswith("worst slack min"))
    with pytest.raises(flow.FlowError, match="no worst min"):
        flow.worst_slacks(log)


def test_slacks_garbled_fails():
    for garbled in ("worst slack max 0.10.50", "worst slack max nan", "worst slack max", "worst slack max 0.1050 ns"):
        log = case("flow_sta.log").replace("worst slack max 0.1050", garbled)
        with pytest.raises(flow.FlowError):
            flow.worst_slacks(log)


def test_slacks_twice_fails():
    log = case("flow_sta.log") + "worst slack max 0.5\n"
    with pytest.raises(flow.FlowError, match="twice"):
        flow.worst_slacks(log)


# bench
def test_bench_without_flow_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert flow.main(["--work", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "FLOW_HOME" in captured.err
    assert " = " not in captured.out
