"""benches/slicer.sp on behavioural slicers of known threshold, trim step and regeneration."""

import math
import os
import re
import subprocess
from pathlib import Path

import pytest
from standin_bench import run_on_standins

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "slicer.sp"
STANDINS = ROOT / "tests" / "cases" / "slicer_standins.spice"
VDD = 1.2

# a stand-in latch swings 0.6 V from the clock edge to the SR stage's threshold
LATCH_SWING = 0.6
SAMPLE_LINE = "let sample ="


def run_deck(tmp_path, even, odd, standins=None, vdd=VDD, sample=False):
    """Run the bench as signoff does, with the stand-ins in place of the deck's own copies of the cells
    and each slicer instance given its stand-in's parameters. The stand-ins have no mismatch to read,
    so the line that tells a sample from a corner is replaced. Returns the figures and the error lines."""
    lines = DECK.read_text().splitlines()[1:]
    lines = [line for line in lines if not re.match(r"\.include\s+\S*circuits/", line)]
    assert sum(line.startswith(SAMPLE_LINE) for line in lines) == 1
    lines = [f"{SAMPLE_LINE} {int(sample)}" if line.startswith(SAMPLE_LINE) else line for line in lines]
    for index, line in enumerate(lines):
        for name, settings in (("Xeven", even), ("Xodd", odd)):
            if line.startswith(name + " ") and line.split()[-1] == "slicer":
                lines[index] = line + "".join(f" {key}={value}" for key, value in settings.items())
    cells = tmp_path / "cells.spice"
    cells.write_text(STANDINS.read_text() if standins is None else standins)
    _, figures, errors = run_on_standins(tmp_path, "* slicer bench on stand-in cells", cells, lines, vdd)
    return figures, errors


def latch_time(tau, level):
    return tau * math.log(1 + LATCH_SWING / level)


TRAINED = ["offset_raw_mv", "offset_trimmed_mv", "code_even", "code_odd", "trim_plus_mv", "trim_minus_mv", "trim_range_mv"]

# Offsets and steps in mV. At +6.2 mV and 2 mV a step the search goes down and crosses half
# between codes -3 (+0.2 mV) and -4 (-1.8 mV), where a tie keeps the later code.
UNEQUAL = [
    (dict(offset="6.2m", step="2m"), dict(offset="-4.5m", step="1.8m"),
     dict(offset_raw_mv=6.2, offset_trimmed_mv=1.8, code_even=-4, code_odd=3, trim_plus_mv=55.8, trim_minus_mv=-55.8, trim_range_mv=55.8)),
    (dict(offset="-4.5m", step="1.8m"), dict(offset="6.2m", step="2m"),
     dict(offset_raw_mv=6.2, offset_trimmed_mv=1.8, code_even=3, code_odd=-4, trim_plus_mv=55.8, trim_minus_mv=-55.8, trim_range_mv=55.8)),
    (dict(offset="-9.1m", step="2m"), dict(offset="2.3m", step="2.2m"),
     dict(offset_raw_mv=-9.1, offset_trimmed_mv=2.1, code_even=5, code_odd=-2, trim_plus_mv=62, trim_minus_mv=-62, trim_range_mv=62)),
    (dict(offset="2.3m", step="2.2m"), dict(offset="-9.1m", step="2m"),
     dict(offset_raw_mv=-9.1, offset_trimmed_mv=2.1, code_even=-2, code_odd=5, trim_plus_mv=62, trim_minus_mv=-62, trim_range_mv=62)),
]

# bisection steps of 0.25 mV at code 0 and at the trained code, and 0.31 mV at +-31
TOLERANCE = dict(offset_raw_mv=0.2, offset_trimmed_mv=0.2, code_even=0, code_odd=0, trim_plus_mv=0.5, trim_minus_mv=0.5, trim_range_mv=0.5)


@pytest.mark.parametrize("even, odd, expected", UNEQUAL)
def test_offset_and_trim_of_the_worse_slicer(tmp_path, even, odd, expected):
    figures, errors = run_deck(tmp_path, even, odd)
    assert errors == []
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=TOLERANCE[name]), name


# A walk that reaches +-31 without crossing half keeps that code and is noted, and the final search
# covers the whole range of that code. A reversed trim (negative step) walks away from zero, so its
# trimmed offset is |offset| + 31*|step| and its excursions are negative. The last case is an offset
# beyond a trim range of the right sign.
TIMED_OUT = [
    ("even", dict(offset="6.2m", step="-2m"), dict(offset="-4.5m", step="1.8m"),
     dict(offset_raw_mv=6.2, offset_trimmed_mv=68.2, code_even=-31, code_odd=3, trim_plus_mv=-62, trim_minus_mv=62, trim_range_mv=-62)),
    ("odd", dict(offset="-4.5m", step="1.8m"), dict(offset="6.2m", step="-2m"),
     dict(offset_raw_mv=6.2, offset_trimmed_mv=68.2, code_even=3, code_odd=-31, trim_plus_mv=-62, trim_minus_mv=62, trim_range_mv=-62)),
    ("odd", dict(offset="4.1m", step="2.2m"), dict(offset="-5.3m", step="-1.6m"),
     dict(offset_raw_mv=-5.3, offset_trimmed_mv=54.9, code_even=-2, code_odd=31, trim_plus_mv=-49.6, trim_minus_mv=49.6, trim_range_mv=-49.6)),
    ("even", dict(offset="55m", step="1.2m"), dict(offset="-0.7m", step="2m"),
     dict(offset_raw_mv=55, offset_trimmed_mv=17.8, code_even=-31, code_odd=1, trim_plus_mv=37.2, trim_minus_mv=-37.2, trim_range_mv=37.2)),
]

# both ends of the final search are found to 0.22 mV at an end code
TIMED_OUT_TOLERANCE = dict(TOLERANCE, offset_trimmed_mv=0.35)


@pytest.mark.parametrize("side, even, odd, expected", TIMED_OUT)
def test_trim_search_that_reaches_an_end_is_noted_and_measured(tmp_path, side, even, odd, expected):
    figures, errors = run_deck(tmp_path, even, odd)
    assert errors == []
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=TIMED_OUT_TOLERANCE[name]), name

    end = int(expected[f"code_{side}"])
    notes = [line for line in (tmp_path / "run.log").read_text().splitlines() if "timed out" in line]
    assert notes == [f"note: the trim search of the {side} slicer timed out at code {end:+d}"]
    assert figures["offset_trimmed_mv"] > 15


@pytest.mark.parametrize("late", ["even", "odd"])
def test_late_slicer_sets_decision_time_and_resolution(tmp_path, late):
    slow, fast = dict(offset="1.1m", tau="90p"), dict(offset="-0.7m", tau="40p")
    figures, errors = run_deck(tmp_path, *((slow, fast) if late == "even" else (fast, slow)))
    assert errors == []
    # the threshold is found to 0.125 mV, which moves a 5 mV decision of this stand-in by 2 ps
    expected = latch_time(90e-12, 5e-3) * 1e12
    assert figures["decision_plus_ps"] == pytest.approx(expected, abs=6)
    assert figures["decision_minus_ps"] == pytest.approx(expected, abs=6)
    assert figures["decision_ps"] == pytest.approx(expected, abs=6)
    assert figures["q_settle_ps"] == pytest.approx(expected + 7, abs=6)

    # resolved when the latch time is shorter than the 500 ps that ck is high
    band = LATCH_SWING / math.expm1(500e-12 / 90e-12) * 1e3
    assert 0.85 * band < figures["resolve_mv"] < 1.15 * band + 0.25
    assert figures["energy_fj"] == pytest.approx(VDD * 100, rel=0.03)


def test_fast_slicer_decision_time(tmp_path):
    figures, errors = run_deck(tmp_path, dict(offset="1.1m"), dict(offset="-0.7m"))
    assert errors == []
    assert figures["decision_ps"] == pytest.approx(latch_time(40e-12, 5e-3) * 1e12, abs=4)
    assert figures["resolve_mv"] < 0.3


# Both outputs rise to 0.7 V with the clock and go to the rails over 120 ps from the latch time, so
# either output passes half the supply at the clock edge and their difference 60 ps after the latch time.
def test_decision_is_timed_on_the_latch_difference(tmp_path):
    slicer = dict(offset="1.1m", tau="40p", common=0.7, ramp="120p")
    figures, errors = run_deck(tmp_path, slicer, dict(slicer, offset="-0.7m"))
    assert errors == []
    expected = latch_time(40e-12, 5e-3) * 1e12 + 60
    for name in ("decision_plus_ps", "decision_minus_ps", "decision_ps"):
        assert figures[name] == pytest.approx(expected, abs=6), name
    # the stand-in's SR stage follows the slow difference, so q crosses with it
    assert figures["decision_ps"] - 1 < figures["q_settle_ps"] < expected + 10


# Before it decides, the output that will win sits at 0.7 V and the other at 0.3 V. The stand-in's
# outputs move over about 20 ps, and their difference passes half the supply 5.5 ps before the latch time.
@pytest.mark.parametrize("late", ["even", "odd"])
def test_one_output_past_half_supply_is_no_decision(tmp_path, late):
    slow, fast = dict(offset="1.1m", tau="70p", common=0.5, lead=0.4), dict(offset="-0.7m", tau="40p")
    figures, errors = run_deck(tmp_path, *((slow, fast) if late == "even" else (fast, slow)))
    assert errors == []
    assert figures["decision_ps"] == pytest.approx(latch_time(70e-12, 5e-3) * 1e12 - 5.5, abs=6)


SAMPLE_FIGURES = {"offset_raw_mv", "resolve_mv", "code_even", "code_odd", "offset_trimmed_mv"}


@pytest.mark.parametrize("even, odd, expected", UNEQUAL[:2])
def test_sample_measures_the_offsets_alone(tmp_path, even, odd, expected):
    figures, errors = run_deck(tmp_path, even, odd, sample=True)
    assert errors == []
    assert set(figures) == SAMPLE_FIGURES
    for name in SAMPLE_FIGURES - {"resolve_mv"}:
        assert figures[name] == pytest.approx(expected[name], abs=TOLERANCE[name]), name


# At 0.5 mV a code the first walk of a sample, planned at 1.5 mV a code, stops at code -10 short of
# the crossing, and the second walk goes on to code -19, where the threshold is -0.3 mV.
@pytest.mark.parametrize("sample", [False, True])
def test_sample_walk_that_falls_short_is_run_to_the_end(tmp_path, sample):
    figures, errors = run_deck(tmp_path, dict(offset="9.2m", step="0.5m"), dict(offset="-1.9m", step="2m"), sample=sample)
    assert errors == []
    expected = dict(offset_raw_mv=9.2, code_even=-19, code_odd=1, offset_trimmed_mv=0.3)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=TOLERANCE[name]), name


# The deck's own clock driver is read for the kit's mismatch draw, with the kit's models.
@pytest.mark.parametrize("section, expected", [("mos_tt", 0), ("mos_tt_mismatch", 1)])
def test_sample_is_told_from_a_corner(tmp_path, section, expected):
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the kit's transistor models cannot be found")
    models = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    init = ["set num_threads=1", "set ng_nomodcheck", *(f"osdi {path}" for path in sorted((models / "osdi").glob("*.osdi")))]
    (tmp_path / ".spiceinit").write_text("\n".join(init) + "\n")
    lines = DECK.read_text().splitlines()
    driver = [line for line in lines if line.startswith("XMNck ")]
    probe = [line for line in lines if line.startswith(SAMPLE_LINE)]
    assert len(driver) == 1 and len(probe) == 1
    deck = ["* mismatch probe", f".lib {models}/models/cornerMOSlv.lib {section}", "Vck ck 0 0", "Vdrive ck_drive 0 1.2",
            *driver, ".control", "set num_threads=1", *probe, 'echo "sample = $&sample"', ".endc", ".end"]
    (tmp_path / "probe.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", "probe.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)))
    found = re.findall(r"(?m)^sample = (\S+)$", done.stdout)
    assert found == [str(expected)], done.stdout + done.stderr


def test_slicer_that_never_decides_fails(tmp_path):
    figures, errors = run_deck(tmp_path, dict(decides=0), dict())
    assert errors
    assert not figures.keys() & {"offset_raw_mv", "decision_ps", "trim_range_mv", "offset_trimmed_mv"}


def test_swapped_outputs_fail(tmp_path):
    figures, errors = run_deck(tmp_path, dict(), dict(swapped=1))
    assert errors
    assert not figures.keys() & set(TRAINED)


def test_missing_cell_fails(tmp_path):
    standins = re.sub(r"(?s)\.subckt slicer .*?\.ends\n", "", STANDINS.read_text())
    figures, errors = run_deck(tmp_path, dict(), dict(), standins=standins)
    assert errors and not figures


def test_missing_latch_output_fails(tmp_path):
    figures, errors = run_deck(tmp_path, dict(), dict(), standins=STANDINS.read_text().replace("outr", "latch_r"))
    assert errors
    assert "decision_ps" not in figures


def test_missing_supply_parameter_fails(tmp_path):
    figures, errors = run_deck(tmp_path, dict(), dict(), vdd=None)
    assert errors and not figures


# A stand-in holds its input aperture after its clock's crossing, which the bench must read back
# for each slicer, whichever has the longer one.
@pytest.mark.parametrize("even_ps, odd_ps", [(60, 90), (90, 60)])
def test_sampling_delay_of_each_slicer(tmp_path, even_ps, odd_ps):
    figures, errors = run_deck(tmp_path, dict(aperture=f"{even_ps}p"), dict(aperture=f"{odd_ps}p"))
    assert errors == []
    assert figures["sampling_delay_ps"] == pytest.approx(even_ps, abs=1.5)
    assert figures["sampling_delay_odd_ps"] == pytest.approx(odd_ps, abs=1.5)
    assert figures["sampling_rise_ps"] == pytest.approx(even_ps, abs=1.5)
    assert figures["sampling_fall_ps"] == pytest.approx(even_ps, abs=1.5)


def test_sample_has_no_sampling_delay(tmp_path):
    figures, errors = run_deck(tmp_path, dict(aperture="60p"), dict(), sample=True)
    assert errors == []
    assert "sampling_delay_ps" not in figures
