import json

import numpy as np
import pytest

from lullground import longrun, model, prbs, pulse
from lullground.model import Assumptions, ModelError
from lullground.pulse import Pulse

UI = 500e-12
STEP = 1e-12
COUNT = 500
RECORD = 101 * COUNT + 1
PRBS7 = prbs.prbs7(127)
PRBS9 = prbs.prbs9(511)

# whole PRBS7 periods, so the counts of ones, zeros and changes are exact
PERIODS = 40
BITS = 127 * PERIODS
ONES = 64 * PERIODS
ZEROS = 63 * PERIODS
CHANGES = 64 * PERIODS

QUIET = Assumptions(ber=1e-12, dj_ui=0.0, rj=0.0, noise=0.0, offset=0.0)


def assume(**changes):
    return Assumptions(**{**QUIET.__dict__, **changes})


def block(start_ui, stop_ui, amplitude=0.05):
    """amplitude from start_ui to stop_ui after the launch edge, 0 elsewhere."""
    x = np.arange(RECORD) / COUNT
    return np.where((x >= start_ui) & (x < stop_ui), amplitude, 0.0)


def make(victim, aggressor=None):
    return Pulse("synthetic", "long" if aggressor is not None else "short", STEP, UI, victim, aggressor)


def run(victim, phase_ui, assumptions=QUIET, bits=BITS, seed=1, pattern=PRBS7, aggressor=None, **options):
    shape = make(victim, aggressor)
    return model.long_run(shape, phase_ui * UI, bits, seed, pattern, PRBS9 if aggressor is not None else None, assumptions,
                          **options)


def test_pulse_without_isi_or_noise_makes_no_error():
    counted = run(block(0.5, 1.5), 1.0)
    assert (counted.bits, counted.errors_high, counted.errors_low) == (BITS, 0, 0)
    assert counted.phase == pytest.approx(UI)


def test_offset_beyond_the_cursor_fails_every_bit_of_one_sign():
    counted = run(block(0.5, 1.5), 1.0, assume(offset=0.08))
    assert (counted.errors_high, counted.errors_low, counted.errors) == (ONES, ZEROS, ONES)

    # the complement sends more zeros than ones, so the worse sign changes over
    inverted = run(block(0.5, 1.5), 1.0, assume(offset=0.08), pattern=1 - PRBS7)
    assert (inverted.errors_high, inverted.errors_low, inverted.errors) == (ZEROS, ONES, ONES)


def test_offset_under_the_cursor_makes_no_error():
    counted = run(block(0.5, 1.5), 1.0, assume(offset=0.04))
    assert (counted.errors_high, counted.errors_low) == (0, 0)


def test_slicer_band_counts_against_both_signs():
    # 50 mV of cursor less 20 mV of offset clears by 30 mV, so a 35 mV band fails the bits on the offset's side only
    counted = run(block(0.5, 1.5), 1.0, assume(offset=0.02), slicer=0.035)
    assert (counted.errors_high, counted.errors_low) == (ONES, ZEROS)
    assert run(block(0.5, 1.5), 1.0, assume(offset=0.02), slicer=0.025).errors == 0


@pytest.mark.parametrize("phase_ui", [0.4, 1.6])
def test_phase_past_an_edge_decides_on_the_neighbour(phase_ui):
    # before the edge the previous bit's pulse is sampled, after it the next bit's, so each change of bit fails
    assert run(block(0.5, 1.5), phase_ui).errors == CHANGES


def test_seed_reproduces_the_count_and_another_seed_draws_again():
    # 10 mV of cursor in 10 mV rms noise fails a bit with the normal tail at 1 sigma, 0.1587
    noisy = assume(noise=0.01)
    first = run(block(0.5, 1.5, 0.01), 1.0, noisy, bits=2 ** 16, seed=7)
    again = run(block(0.5, 1.5, 0.01), 1.0, noisy, bits=2 ** 16, seed=7)
    other = run(block(0.5, 1.5, 0.01), 1.0, noisy, bits=2 ** 16, seed=8)
    assert first == again
    assert other.errors_high != first.errors_high
    assert first.errors_high == pytest.approx(0.1587 * 2 ** 16, abs=500)


def test_chunk_does_not_change_the_draws():
    noisy = assume(noise=0.01, dj_ui=0.3, rj=5e-12)
    whole = run(block(0.5, 1.5, 0.01), 1.0, noisy, bits=20000, seed=3, chunk=20000)
    pieces = run(block(0.5, 1.5, 0.01), 1.0, noisy, bits=20000, seed=3, chunk=777)
    assert whole == pieces


def early_draws(seed, bits):
    """Bits whose DJ draw is early, from the first of the seed's three streams."""
    stream = np.random.default_rng(np.random.SeedSequence(seed).spawn(3)[0])
    return stream.random(bits) < 0.5


def test_dj_of_a_third_of_a_ui_moves_samples_across_a_known_edge():
    # 0.3 UI peak to peak moves each sample 0.15 UI either way, equally likely. From 0.6 UI the early
    # sample lands at 0.45 UI, before the edge at 0.5 UI, and fails where the bit differs from the one
    # before it; the late one lands at 0.75 UI and never fails.
    bits, seed = 127 * 400, 5
    jittered = assume(dj_ui=0.3)
    changed = PRBS7[np.arange(bits) % 127] != PRBS7[(np.arange(bits) - 1) % 127]
    expected = int(np.count_nonzero(changed & early_draws(seed, bits)))
    assert expected == pytest.approx(64 * 400 / 2, abs=500)
    assert run(block(0.5, 1.5), 0.6, jittered, bits=bits, seed=seed).errors == expected

    # from 0.7 UI the early sample lands at 0.55 UI, inside, so twice the DJ would fail here too
    assert run(block(0.5, 1.5), 0.7, jittered, bits=bits, seed=seed).errors == 0

    # from 1.4 UI the late sample lands at 1.55 UI and takes the next bit, failing where it differs
    following = PRBS7[(np.arange(bits) + 1) % 127] != PRBS7[np.arange(bits) % 127]
    late = int(np.count_nonzero(following & ~early_draws(seed, bits)))
    assert run(block(0.5, 1.5), 1.4, jittered, bits=bits, seed=seed).errors == late


def test_dj_of_half_the_size_stays_inside():
    assert run(block(0.5, 1.5), 0.6, assume(dj_ui=0.15)).errors == 0


def test_rj_fails_the_normal_tail():
    # Between its 1 ps samples a change of bit crosses 0 V at 249.5 ps, so from 259.5 ps with 5 ps rms
    # the early tail beyond 2 sigma, 0.02275, fails on every change of bit.
    counted = run(block(0.5, 1.5), 0.519, assume(rj=5e-12), bits=127 * 800, seed=2)
    assert counted.errors == pytest.approx(0.02275 * 64 * 800, abs=120)


def test_aggressor_at_its_worst_phase_flips_where_it_opposes():
    # 60 mV of aggressor against 50 mV of cursor fails every bit that the aggressor's bit opposes
    counted = run(block(0.5, 1.5), 1.0, aggressor=block(0.2, 0.4, 0.06))
    assert counted.aggressor_phase == pytest.approx(0.2 * UI)
    index = np.arange(BITS)
    assert counted.errors == int(np.count_nonzero(PRBS7[index % 127] != PRBS9[index % 511]))
    assert run(block(0.5, 1.5), 1.0, aggressor=block(0.2, 0.4, 0.04)).errors == 0


@pytest.mark.parametrize("first, second, worst", [(0.02, 0.06, 0.6), (0.06, 0.02, 0.2)])
def test_aggressor_phase_is_the_larger_sum_in_either_order(first, second, worst):
    aggressor = block(0.2, 0.3, first) + block(0.6, 0.7, second)
    assert run(block(0.5, 1.5), 1.0, aggressor=aggressor).aggressor_phase == pytest.approx(worst * UI)


def test_bad_inputs_are_refused():
    with pytest.raises(ModelError):
        run(block(0.5, 1.5)[:60 * COUNT], 1.0)
    garbled = block(0.5, 1.5)
    garbled[700] = np.nan
    with pytest.raises(ModelError):
        run(garbled, 1.0)
    for bits in (0, -5, 2.5, True):
        with pytest.raises(ModelError):
            run(block(0.5, 1.5), 1.0, bits=bits)
    for phase in (float("nan"), "1n"):
        with pytest.raises(ModelError):
            model.long_run(make(block(0.5, 1.5)), phase, BITS, 1, PRBS7)
    with pytest.raises(ModelError):
        run(block(0.5, 1.5), 1.0, pattern=np.array([0, 2, 1]))
    with pytest.raises(ModelError):
        model.long_run(make(block(0.5, 1.5)), UI, BITS, 1, PRBS7, PRBS9)
    with pytest.raises(ModelError):
        run(block(0.5, 1.5), 1.0, assume(noise=-1e-3))


def test_error_rate_counted_or_bounded():
    assert longrun.error_rate(0, 1_000_000) == (pytest.approx(3e-6), "bound")
    assert longrun.error_rate(5, 1_000_000) == (pytest.approx(5e-6), "counted")
    for errors, bits in ((-1, 10), (11, 10), (0, 0)):
        with pytest.raises(ValueError):
            longrun.error_rate(errors, bits)


def test_statement_never_gives_a_rate_of_zero():
    result = {"phase_ps": 1245.5, "bits": 1048576, "errors_offset_plus": 0, "errors_offset_minus": 0, "errors": 0,
              "error_rate": 3 / 1048576, "opening_mv": 19.7, "opening_margin_ui": 0.101}
    told = longrun.statement("trained", result)
    assert "0 errors in 1048576 bits" in told and "below 2.86e-06 at 95% confidence" in told


def pulse_file(tmp_path):
    path = tmp_path / "block.pulse"
    pulse.write(path, make(block(0.5, 1.5)))
    return path


def test_count_command_on_a_pulse_file(tmp_path, capsys):
    assert longrun.main(["count", str(pulse_file(tmp_path)), "500", "--bits", str(BITS)]) == 0
    printed = capsys.readouterr().out
    assert f"run_bits = {BITS}" in printed and "run_errors = 0" in printed and "0 errors in" in printed


@pytest.mark.parametrize("damage", ["truncated", "garbled"])
def test_count_command_refuses_a_bad_pulse_file(tmp_path, damage):
    path = pulse_file(tmp_path)
    lines = path.read_text().splitlines()
    lines = lines[:len(lines) // 2] if damage == "truncated" else [*lines[:2000], "0.05 x", *lines[2001:]]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(pulse.PulseError):
        longrun.main(["count", str(path), "500"])


def record(route, corner, errors):
    phase = {"phase_ps": 1000.0, "bits": 100, "errors_offset_plus": errors, "errors_offset_minus": 0, "errors": errors,
             "error_rate": 0.03, "error_rate_kind": "bound", "opening_mv": 20.0, "opening_margin_ui": 0.1}
    return {"route": route, "corner": corner, "phases": {"trained": phase, "best": phase}}


def test_collect_gathers_every_run_in_order(tmp_path):
    for route, corner in (("short", "tt"), ("long", "slow"), ("long", "fast")):
        folder = tmp_path / "runs" / route / corner
        folder.mkdir(parents=True)
        (folder / longrun.RESULTS).write_text(json.dumps(record(route, corner, 0)))
    out = tmp_path / "all.json"
    assert longrun.main(["collect", str(out), str(tmp_path / "runs")]) == 0
    runs = json.loads(out.read_text())["runs"]
    assert [(run["route"], run["corner"]) for run in runs] == [("long", "fast"), ("long", "slow"), ("short", "tt")]


def test_collect_refuses_an_empty_folder_or_a_broken_file(tmp_path):
    (tmp_path / "empty").mkdir()
    with pytest.raises(longrun.LaneError):
        longrun.main(["collect", str(tmp_path / "all.json"), str(tmp_path / "empty")])
    broken = tmp_path / "broken"
    broken.mkdir()
    (broken / longrun.RESULTS).write_text('{"route": "long"}')
    with pytest.raises(longrun.LaneError):
        longrun.main(["collect", str(tmp_path / "all.json"), str(broken)])
