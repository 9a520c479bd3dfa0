"""benches/delay_line.sp on a behavioural delay line whose delay is linear in the units its lines count."""

import math
import re
from pathlib import Path

import pytest
from standin_bench import run_on_standins

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "regulated" / "delay_line.sp"
STANDINS = ROOT / "tests" / "cases" / "regulated" / "delay_line_standins.spice"
VDD = 1.2

# each chain has 16 stages of 50 fF, and a stage with its soft comparator takes 0.74 RC (ln 2 for a hard one)
STAGES = 16
STAGE_CAP = 50e-15
STAGE_RC = 0.74
FIGURES = ["step_max_ps", "step_min_ps", "range_ps", "insertion_ps"]


def unit_ps(ohm):
    """Delay of one counted unit for a stage resistance of ohm a unit."""
    return STAGES * STAGE_RC * STAGE_CAP * ohm * 1e12


def run_deck(tmp_path, settings=None, standins=None, vdd=VDD, down=False, supply=None):
    """Run the bench as signoff does, with the stand-ins in place of the cells and the line and the supply given
    their parameters."""
    lines = DECK.read_text().splitlines()[1:]
    for index, line in enumerate(lines):
        if line.startswith("+ ") and line.split()[-1] == "delay_line":
            lines[index] = line + "".join(f" {key}={value}" for key, value in (settings or {}).items())
        if line.startswith("x") and line.split()[-1] == "clock_supply":
            lines[index] = line + "".join(f" {key}={value}" for key, value in (supply or {}).items())
        if down and line.startswith(".param down="):
            lines[index] = ".param down=1"
    cells = tmp_path / "cells.spice"
    cells.write_text(STANDINS.read_text() if standins is None else standins)
    text, figures, errors = run_on_standins(tmp_path, "* delay line bench on stand-in cells", cells, lines, vdd)
    delays = {int(match[1]): (float(match[2]), float(match[3]))
              for match in re.finditer(r"(?m)^code (\d+) delay y (\S+) yb (\S+) ps", text)}
    return figures, delays, errors


# y and yb with unequal steps, in both orders; the worse edge sets each figure
@pytest.mark.parametrize("y_ohm, yb_ohm", [(11, 14), (14, 11)])
def test_steps_and_range_of_the_worse_edge(tmp_path, y_ohm, yb_ohm):
    figures, delays, errors = run_deck(tmp_path, dict(step=y_ohm, ybstep=yb_ohm))
    assert errors == []
    assert sorted(delays) == list(range(128))
    small, large = unit_ps(min(y_ohm, yb_ohm)), unit_ps(max(y_ohm, yb_ohm))
    assert figures["step_max_ps"] == pytest.approx(large, rel=0.15)
    assert figures["step_min_ps"] == pytest.approx(small, rel=0.15)
    assert figures["range_ps"] == pytest.approx(127 * small, rel=0.03)
    assert figures["missed_edges"] == 0 and figures["decode_errors"] == 0 and figures["crowded_slots"] == 0

    # the two edges keep the ratio of their stages, and the smaller range is taken
    y_range, yb_range = delays[127][0] - delays[0][0], delays[127][1] - delays[0][1]
    assert yb_range / y_range == pytest.approx(yb_ohm / y_ohm, rel=0.02)
    assert figures["range_ps"] == pytest.approx(min(y_range, yb_range), abs=0.01)
    assert figures["insertion_ps"] == pytest.approx(unit_ps(600), rel=0.1)

    # the stand-in supply gives 0.85 of its input on both rails, settled long before the first slot
    assert figures["vclk_line_v"] == pytest.approx(0.85 * VDD, abs=1e-3)
    assert figures["vclk_rx_v"] == pytest.approx(0.85 * VDD, abs=1e-3)
    assert abs(figures["vclk_line_drift_mv"]) < 0.05


def test_rail_level_and_drift_are_read_from_the_run(tmp_path):
    # A rail at 0.8 of its input that settles with 20 ns still rises by 0.96 V times the mean of
    # exp(-t/20 ns) over the first 10 ns of the timed part, 62 to 72 ns, and its average stays within
    # a few mV of 0.96 V over the rest of the sweep.
    rail, settle, lead = 0.8 * VDD, 20e-9, 62e-9
    rise = rail * settle / 10e-9 * (math.exp(-lead / settle) - math.exp(-(lead + 10e-9) / settle))
    figures, delays, errors = run_deck(tmp_path, supply=dict(rail=0.8, settle="20n"))
    assert errors == []
    assert sorted(delays) == list(range(128))
    assert figures["vclk_line_drift_mv"] == pytest.approx(rise * 1e3, rel=0.03)
    assert figures["vclk_line_v"] == pytest.approx(rail, abs=3e-3)
    assert figures["range_ps"] == pytest.approx(127 * unit_ps(11), rel=0.03)


def test_a_line_that_takes_a_unit_away_is_a_negative_step(tmp_path):
    figures, delays, errors = run_deck(tmp_path, dict(line63=-1))
    assert errors == []
    unit = unit_ps(11)
    assert figures["step_min_ps"] == pytest.approx(-unit, rel=0.2)
    assert figures["step_max_ps"] == pytest.approx(unit, rel=0.2)
    assert figures["range_ps"] == pytest.approx(125 * unit, rel=0.03)
    assert delays[64][0] - delays[63][0] == pytest.approx(-unit, rel=0.2)


def test_a_code_figure_does_not_depend_on_the_code_before(tmp_path):
    (tmp_path / "up").mkdir()
    (tmp_path / "down").mkdir()
    up, up_delays, errors = run_deck(tmp_path / "up")
    assert errors == []
    down, down_delays, errors = run_deck(tmp_path / "down", down=True)
    assert errors == []
    assert sorted(down_delays) == list(range(128))

    # the 10 ps step cap leaves about 0.7 ps of noise on a stand-in's delay, and lines still moving
    # at the clock edge would move a code by several ps
    for code in range(128):
        assert down_delays[code][0] == pytest.approx(up_delays[code][0], abs=1), code
        assert down_delays[code][1] == pytest.approx(up_delays[code][1], abs=1), code
    for name in FIGURES:
        assert down[name] == pytest.approx(up[name], abs=1), name


def test_stuck_output_fails(tmp_path):
    figures, _, errors = run_deck(tmp_path, dict(stuck=1))
    assert errors
    assert figures["missed_edges"] > 0
    assert not figures.keys() & set(FIGURES)


def test_lines_that_have_not_settled_fail(tmp_path):
    # 2 pF behind the logic's 1 kohm leaves a time constant of 2 ns against 0.8 ns of settling
    figures, _, errors = run_deck(tmp_path, dict(line_load="2p"))
    assert errors
    assert figures["decode_errors"] > 0
    assert not figures.keys() & set(FIGURES)


def test_edge_too_late_for_its_slot_fails(tmp_path):
    # 2 kohm more at code 64 alone delays its edges by about 1.1 ns past the slot's estimate
    figures, _, errors = run_deck(tmp_path, dict(bump=2000, bump_code=64))
    assert errors
    assert figures["crowded_slots"] + figures["missed_edges"] > 0
    assert not figures.keys() & set(FIGURES)


@pytest.mark.parametrize("cell", ["delay_line", "clock_supply"])
def test_missing_cell_fails(tmp_path, cell):
    standins = re.sub(rf"(?s)\.subckt {cell} .*?\.ends\n", "", STANDINS.read_text())
    assert standins != STANDINS.read_text()
    figures, _, errors = run_deck(tmp_path, standins=standins)
    assert errors and not figures.keys() & set(FIGURES)


def test_missing_supply_parameter_fails(tmp_path):
    figures, _, errors = run_deck(tmp_path, vdd=None)
    assert errors and not figures.keys() & set(FIGURES)
