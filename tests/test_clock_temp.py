import numpy as np
import pytest

from lullground import clock_temp, lane


HEADER = "* slow\n.lib models mos_ss\n.option seed=1\n.temp 125\n.param vdd=1.14\n"


def test_header_at_sets_the_one_temperature():
    text = clock_temp.header_at(HEADER, 135)
    assert ".temp 135\n" in text and ".temp 125" not in text
    assert text.replace(".temp 135", ".temp 125") == HEADER


@pytest.mark.parametrize("header", [HEADER.replace(".temp 125\n", ""), HEADER + ".temp 27\n", HEADER.replace("125", "hot")])
def test_header_without_one_readable_temperature_fails(header):
    with pytest.raises(lane.LaneError):
        clock_temp.header_at(header, 30)


def path_record(path, delays, rail=1.0, y_edges=True, drift=0.0):
    """pad and y as the deck records them, y rising delays[code] after each pad crossing in that code's window,
    and drift s later every s of the run."""
    t = np.arange(0.0, clock_temp.STOP, 2e-12)
    pad = 0.05 * np.sin(2 * np.pi * 1e9 * (t - 0.3e-9))
    shift = np.select([t < 21.7e-9, t < 32.0e-9, t < 42.3e-9], [delays[0], delays[0], delays[64]], delays[127]) + drift * t
    # 40 ps ramps centred on each crossing of half the rail, high for half the period
    phase = (t - 0.3e-9 - shift + 20e-12) % 1e-9
    y = rail * np.clip(np.minimum(phase, 0.54e-9 - phase) / 40e-12, 0.0, 1.0) if y_edges else np.zeros_like(t)
    with open(path, "w") as out:
        out.write("time v(pad) v(y) v(vclk_line)\n")
        np.savetxt(out, np.column_stack([t, pad, y, np.full_like(t, rail)]), fmt="%.9e")


def test_phases_of_a_known_path(tmp_path):
    path_record(tmp_path / "clock.txt", {0: 2.3e-9, 64: 3.05e-9, 127: 3.71e-9})
    phases = clock_temp.phases(tmp_path / "clock.txt")
    assert {code: value * 1e12 for code, value in phases.items()} == pytest.approx({0: 300.0, 64: 50.0, 127: 710.0}, abs=0.5)


@pytest.mark.parametrize("drift, steady", [(0.5e-3, True), (10e-3, False), (-10e-3, False)])
def test_phases_of_a_path_still_settling_fail(tmp_path, drift, steady):
    path_record(tmp_path / "clock.txt", {0: 2.3e-9, 64: 3.05e-9, 127: 3.71e-9}, drift=drift)
    if steady:
        assert clock_temp.phases(tmp_path / "clock.txt")[0] * 1e12 == pytest.approx(300.0 + 0.5 * 19.85, abs=1)
    else:
        with pytest.raises(lane.LaneError, match="had not settled"):
            clock_temp.phases(tmp_path / "clock.txt")


def test_phases_of_a_path_without_a_rail_or_a_clock_fail(tmp_path):
    path_record(tmp_path / "dead.txt", {0: 2e-9, 64: 3e-9, 127: 3.5e-9}, rail=0.02)
    with pytest.raises(lane.LaneError):
        clock_temp.phases(tmp_path / "dead.txt")
    path_record(tmp_path / "still.txt", {0: 2e-9, 64: 3e-9, 127: 3.5e-9}, y_edges=False)
    with pytest.raises(lane.LaneError):
        clock_temp.phases(tmp_path / "still.txt")


def test_phases_of_a_garbled_record_fail(tmp_path):
    (tmp_path / "cut.txt").write_text("time v(pad) v(y)\n0 0 0\n1e-12 0.01 0\n")
    with pytest.raises(lane.waveform.WaveformError):
        clock_temp.phases(tmp_path / "cut.txt")
    with pytest.raises(lane.waveform.WaveformError):
        clock_temp.phases(tmp_path / "missing.txt")


def test_drift_per_kelvin_with_its_sign():
    nominal = {0: 300e-12, 64: 50e-12, 127: 990e-12}
    below = {0: 290e-12, 64: 30e-12, 127: 960e-12}
    # code 127 wraps across the period: 990 ps to 20 ps is 30 ps later
    above = {0: 311e-12, 64: 69e-12, 127: 20e-12}
    drifts = clock_temp.drift(below, nominal, above)
    assert {code: value * 1e12 for code, value in drifts.items()} == pytest.approx({0: 1.1, 64: 2.0, 127: 3.0})
    assert clock_temp.worst(drifts) * 1e12 == pytest.approx(3.0)


# the larger step sets a code's figure, and the larger code's figure the worst, whichever side it is on
@pytest.mark.parametrize("below, above, expected", [(-40e-12, 10e-12, 4.0), (-10e-12, 40e-12, 4.0),
                                                     (25e-12, -5e-12, -2.5), (5e-12, -25e-12, -2.5)])
def test_drift_takes_the_larger_step(below, above, expected):
    drifts = clock_temp.drift({0: 500e-12 + below}, {0: 500e-12}, {0: 500e-12 + above})
    assert drifts[0] * 1e12 == pytest.approx(expected)


@pytest.mark.parametrize("values, expected", [({0: 1e-12, 64: -3e-12}, -3.0), ({0: -3e-12, 64: 1e-12}, -3.0),
                                              ({0: 2e-12, 64: -1e-12}, 2.0), ({0: -1e-12, 64: 2e-12}, 2.0)])
def test_worst_drift_in_both_orders(values, expected):
    assert clock_temp.worst(values) * 1e12 == pytest.approx(expected)


def test_drift_needs_the_same_codes():
    with pytest.raises(lane.LaneError):
        clock_temp.drift({0: 0.0}, {0: 0.0, 64: 0.0}, {0: 0.0, 64: 0.0})


def test_temperature_bench_runs_three_temperatures(tmp_path, monkeypatch, capsys):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    for name, value in {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_DIR": str(tmp_path),
                        "SIGNOFF_VDD": "1.14", "SIGNOFF_VSWING": "0.19", "SIGNOFF_CORNER": "slow", "SIGNOFF_TEMP": "125"}.items():
        monkeypatch.setenv(name, value)
    decks = {}

    def run(deck, folder, name):
        # 2 ps/K at every code, falling with temperature
        decks[name] = deck
        temperature = float(deck.split("\n", 1)[0].split()[-2])
        path_record(folder / f"{name}.txt", {code: 2.3e-9 + code * 10e-12 - 2e-12 * (temperature - 125) for code in (0, 64, 127)})

    monkeypatch.setattr(clock_temp, "run_ngspice", run)
    assert clock_temp.main() == 0
    printed = capsys.readouterr().out
    assert {name: (tmp_path / f"header_{name.split('_')[1]}.spice").read_text().count(f".temp {level}")
            for name, level in (("clock_below", 115), ("clock_nominal", 125), ("clock_above", 135))} == \
        dict.fromkeys(("clock_below", "clock_nominal", "clock_above"), 1)
    figures = lane.waveform.parse_measures(printed)
    assert figures["drift_ps_per_k"] == pytest.approx(-2.0, abs=0.05)
    assert figures["drift127_ps_per_k"] == pytest.approx(-2.0, abs=0.05)
    assert figures["phase0_ps"] == pytest.approx(300.0, abs=0.5)
    assert all("xsupply vclk_rx vclk_line iref" in deck for deck in decks.values())


def test_temperature_bench_needs_the_corner_temperature(tmp_path, monkeypatch):
    for name, value in {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": str(tmp_path),
                        "SIGNOFF_VDD": "1.2", "SIGNOFF_VSWING": "0.2", "SIGNOFF_CORNER": "tt"}.items():
        monkeypatch.setenv(name, value)
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    with pytest.raises(lane.LaneError):
        clock_temp.main()


