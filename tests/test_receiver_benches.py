"""benches/rx_retimer.sp and benches/rx_demux.sp on behavioural receiver cells whose bits are known."""

import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest
from standin_bench import run_on_standins

ROOT = Path(__file__).resolve().parent.parent
STANDINS = Path("tests") / "cases" / "receiver_standins.spice"
FAULTS = ROOT / "tests" / "faults"
VDD = 1.2

RETIMER_COUNTS = ["errors_100mv", "errors_20mv", "swapped_pairs"]


def standins(tmp_path, fault=None, text=None):
    """Copy the stand-in cells, or text in their place, into tmp_path and apply a planted patch to the copy."""
    (tmp_path / STANDINS.parent).mkdir(parents=True)
    (tmp_path / STANDINS).write_text((ROOT / STANDINS).read_text() if text is None else text)
    if fault:
        patch = shutil.which("patch")
        assert patch, "patch is not on PATH"
        done = subprocess.run([patch, "-p1", "-i", str(FAULTS / f"{fault}.patch")], cwd=tmp_path, capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
        assert (tmp_path / STANDINS).read_text() != (ROOT / STANDINS).read_text()
    return tmp_path / STANDINS


def run_deck(tmp_path, deck, fault=None, settings=None, edit=None, vdd=VDD, cells=None):
    """Run a bench as signoff does, with the stand-ins in place of the cells. settings gives an
    instance its stand-in's parameters, edit changes the deck's own lines and cells replaces the
    stand-ins' text."""
    cells = standins(tmp_path, fault, cells)
    lines = (ROOT / "benches" / deck).read_text().splitlines()[1:]
    for instance, values in (settings or {}).items():
        found = [index for index, line in enumerate(lines) if line.split()[:1] == [instance]]
        assert len(found) == 1, instance
        last = found[0]
        while lines[last + 1].startswith("+"):
            last += 1
        lines[last] += "".join(f" {key}={value}" for key, value in values.items())
    if edit:
        lines = edit(lines)
    _, figures, errors = run_on_standins(tmp_path, "* receiver bench on stand-in cells", cells, lines, vdd, timeout=600)
    return figures, unexpected(deck, errors)


def unexpected(deck, errors):
    """Error lines other than the failed measures that the bench's own searches expect."""
    benches = tomllib.loads((ROOT / "benches" / "blocks.toml").read_text())["bench"]
    expected = [name for bench in benches if bench.get("deck") == f"benches/{deck}" for name in bench.get("may_fail", [])]
    return [line for line in errors if not any(re.match(rf"\s*error: measure\s+{name}\s", line, re.I) for name in expected)]


def level_at(deck, source, time):
    """Level of a deck's PWL source at time, from the last point at or before it."""
    text = (ROOT / "benches" / deck).read_text()
    words = re.search(rf"(?ms)^{source} .*?PWL\((.*?)\)", text)[1].replace("+", " ").split()
    scale = dict(p=1e-12, n=1e-9)
    points = [(float(words[index][:-1]) * scale[words[index][-1]], words[index + 1]) for index in range(0, len(words), 2)]
    return [level for start, level in points if start <= time][-1]


# The 128 bits of the retimer's data source. EVEN has a 65th bit, the level held after the record.
BITS = ("10000001001100110011001100000110000101000111100100010110011101010011111000110011001100111000011100010010011011010110111101100011")
EVEN = [int(bit) for bit in BITS[0::2]] + [1]
ODD = [int(bit) for bit in BITS[1::2]]


def test_retimer_pattern_is_the_decks_own():
    levels = [float(level_at("rx_retimer.sp", "Vdata", 250e-12 + bit * 500e-12)) for bit in range(130)]
    assert "".join("1" if level > 0 else "0" for level in levels[:128]) == BITS
    assert levels[128:] == [0.02, 0.02]


def test_retimer_clean_run_counts_nothing(tmp_path):
    figures, errors = run_deck(tmp_path, "rx_retimer.sp")
    assert errors == []
    assert {name: figures[name] for name in RETIMER_COUNTS} == dict.fromkeys(RETIMER_COUNTS, 0)
    assert figures["bits"] == 128
    assert figures["ones"] == BITS.count("1") == 61

    # the stand-in slicers hold q 300 ps after their edge, and the retimer draws 100 uA
    assert figures["slicer_q_latest_ps"] == pytest.approx(300, abs=15)
    assert figures["slicer_q_earliest_ps"] == pytest.approx(300, abs=15)
    assert figures["energy_fj_per_bit"] == pytest.approx(60, rel=0.01)


# A capture master follows its slicer's q once its own clock falls, 500 ps after the slicer's edge,
# or when q arrives if that is later. Each slack and q time must follow its own slicer. The stand-in
# flops and the master's own settling add up to about 20 ps.
@pytest.mark.parametrize("even_ps, odd_ps", [(600, 300), (300, 600)])
def test_retimer_timing_of_each_slicer(tmp_path, even_ps, odd_ps):
    settings = dict(Xeven=dict(delay=f"{even_ps}p"), Xodd=dict(delay=f"{odd_ps}p"))
    figures, errors = run_deck(tmp_path, "rx_retimer.sp", settings=settings)
    assert errors == []
    assert {name: figures[name] for name in RETIMER_COUNTS} == dict.fromkeys(RETIMER_COUNTS, 0)
    assert figures["setup_slack_e1_ps"] == pytest.approx(1000 - max(even_ps, 500) - 10, abs=15)
    assert figures["setup_slack_o1_ps"] == pytest.approx(1000 - max(odd_ps, 500) - 10, abs=15)
    assert figures["slicer_q_latest_ps"] == pytest.approx(600, abs=15)
    assert figures["slicer_q_earliest_ps"] == pytest.approx(300, abs=15)


# Swapped outputs make both bits of a pair wrong wherever they differ, which is 15 of the 32 pairs
# at 100 mV and 12 of the 32 at 20 mV. No pair carries the newer even bit.
def test_retimer_swapped_outputs(tmp_path):
    figures, errors = run_deck(tmp_path, "rx_retimer.sp", fault="retimer_outputs_swapped")
    assert errors == []
    differ = [EVEN[k] != ODD[k] for k in range(64)]
    assert (sum(differ[:32]), sum(differ[32:])) == (15, 12)
    assert figures["errors_100mv"] == 30
    assert figures["errors_20mv"] == 24
    assert figures["swapped_pairs"] == 0


# With re taken from E1, pair k reads the even bit of pair k + 1, which is wrong where the even bit
# changes: 17 times in the first 32 pairs and 21 times in the last 32, the last pair included, since
# the even bit after the record equals pair 63's. Every one of those pairs is counted as swapped.
def test_retimer_newer_even_bit(tmp_path):
    figures, errors = run_deck(tmp_path, "rx_retimer.sp", fault="retimer_even_flop_skipped")
    assert errors == []
    changes = [EVEN[k + 1] != EVEN[k] for k in range(64)]
    assert (sum(changes[:32]), sum(changes[32:]), changes[63]) == (17, 21, False)
    assert figures["errors_100mv"] == 17
    assert figures["errors_20mv"] == 21
    assert figures["swapped_pairs"] == 38


def test_retimer_inverted_outputs_count_every_bit(tmp_path):
    figures, errors = run_deck(tmp_path, "rx_retimer.sp", fault="retimer_outputs_inverted")
    assert errors == []
    assert figures["errors_100mv"] == 64
    assert figures["errors_20mv"] == 64
    assert figures["swapped_pairs"] == 0


def test_retimer_without_a_clock_fails(tmp_path):
    figures, errors = run_deck(tmp_path, "rx_retimer.sp", settings=dict(Xdelay=dict(stuck=1)))
    assert errors
    assert {name: figures[name] for name in RETIMER_COUNTS} == dict.fromkeys(RETIMER_COUNTS, 999)


def test_retimer_output_left_unsaved_fails(tmp_path):
    def drop_re(lines):
        saves = [index for index, line in enumerate(lines) if line.startswith("save ") and " v(re) " in line]
        assert len(saves) == 1
        lines[saves[0]] = lines[saves[0]].replace(" v(re) ", " ")
        return lines

    figures, errors = run_deck(tmp_path, "rx_retimer.sp", edit=drop_re)
    assert any("re or ro not found" in line for line in errors)
    assert {name: figures[name] for name in RETIMER_COUNTS} == dict.fromkeys(RETIMER_COUNTS, 999)


def test_retimer_without_its_flop_nodes_fails(tmp_path):
    # flops whose nodes carry other names leave every crossing measure unfound
    cells = (ROOT / STANDINS).read_text().replace("master", "first").replace("slave", "second")
    figures, errors = run_deck(tmp_path, "rx_retimer.sp", cells=cells)
    assert any("E1 or O1" in line for line in errors)
    assert "setup_slack_e1_ps" not in figures and "setup_slack_o1_ps" not in figures
    assert {name: figures[name] for name in RETIMER_COUNTS} == dict.fromkeys(RETIMER_COUNTS, 0)


def test_retimer_missing_cell_fails(tmp_path):
    cells = re.sub(r"(?s)\.subckt rx_retimer .*?\.ends\n", "", (ROOT / STANDINS).read_text())
    figures, errors = run_deck(tmp_path, "rx_retimer.sp", cells=cells)
    assert errors
    assert all(figures.get(name, 999) == 999 for name in RETIMER_COUNTS)


def test_retimer_missing_supply_parameter_fails(tmp_path):
    figures, errors = run_deck(tmp_path, "rx_retimer.sp", vdd=None)
    assert errors
    assert all(figures.get(name, 999) == 999 for name in RETIMER_COUNTS)


# bits of the slicer outputs that rx_demux's bench drives, pair m read 1.725 ns + m ns into the run
DEMUX_BITS = ("1000000100000110000101000111100100010110011101010011111010000111000100100110110101101111011000110100101110111001100101010111111"
              "1000000100000110000101000111100100010110011101010011111010000111000100100110110101101111011000110100101110111001100101010111111")
DEMUX_EVEN = [int(bit) for bit in DEMUX_BITS[0::2]]
DEMUX_ODD = [int(bit) for bit in DEMUX_BITS[1::2]]


def test_demux_pattern_is_the_decks_own():
    even = "".join("1" if level_at("rx_demux.sp", "Vqe", 1.725e-9 + pair * 1e-9) == "{vdd}" else "0" for pair in range(127))
    odd = "".join("1" if level_at("rx_demux.sp", "Vqo", 2.225e-9 + pair * 1e-9) == "{vdd}" else "0" for pair in range(127))
    assert even == "".join(map(str, DEMUX_EVEN)) and odd == "".join(map(str, DEMUX_ODD))

    # PRBS7, and the record holds two periods of it
    bits = [int(bit) for bit in DEMUX_BITS]
    assert all(bits[index] == bits[index - 6] ^ bits[index - 7] for index in range(7, len(bits)))


# The divider starts from reset with ck250 rising 2 ns after the first edge of ck and every 4 ns
# after that, so the bench reads 28 words, at m = 13, 17, ..., 121, and the newest pair of word m is
# pair m - 3.
WORDS = list(range(13, 123, 4))
LATENCY = 3


def demux_sent(m, latency=LATENCY):
    """The eight bits that word m carries at a latency, in the order of q0..q7."""
    newest = m - latency
    return [bit for pair in range(newest - 3, newest + 1) for bit in (DEMUX_EVEN[pair], DEMUX_ODD[pair])]


def test_demux_clean_run_counts_nothing(tmp_path):
    figures, errors = run_deck(tmp_path, "rx_demux.sp")
    assert errors == []
    assert figures["errors"] == 0
    assert figures["bits"] == 8 * len(WORDS) == 224
    assert figures["latency_cycles"] == LATENCY

    # the stand-in draws 150 uA, and its registers take re and ro on the falling edge of ck
    assert figures["energy_fj_per_bit"] == pytest.approx(90, rel=0.01)
    assert figures["input_setup_ps"] + figures["input_hold_ps"] == pytest.approx(1000, abs=20)


# q0 and q1 differ in 17 of the 28 words, and each such word has two wrong bits
def test_demux_swapped_outputs(tmp_path):
    assert sum(demux_sent(m)[0] != demux_sent(m)[1] for m in WORDS) == 17
    figures, errors = run_deck(tmp_path, "rx_demux.sp", fault="demux_outputs_swapped")
    assert errors == []
    assert figures["errors"] == 34
    assert figures["latency_cycles"] == LATENCY


# At latency 2, 4 or 5 the inverted words match 117 of their 224 bits, so a search for the fewest
# errors would report 107. The count farthest from half is at the true latency.
def test_demux_inverted_outputs_count_every_bit(tmp_path):
    wrong = {latency: sum(1 - got != sent for m in WORDS for got, sent in zip(demux_sent(m), demux_sent(m, latency)))
             for latency in range(2, 10)}
    assert min(wrong.values()) == 107 and wrong[LATENCY] == 224
    figures, errors = run_deck(tmp_path, "rx_demux.sp", fault="demux_outputs_inverted")
    assert errors == []
    assert figures["errors"] == 224
    assert figures["latency_cycles"] == LATENCY


def test_demux_without_a_word_clock_fails(tmp_path):
    figures, errors = run_deck(tmp_path, "rx_demux.sp", settings=dict(Xdut=dict(stuck=1)))
    assert any("words of ck250" in line for line in errors)
    assert figures["errors"] == 999
    assert figures["bits"] == 0


def test_demux_word_left_out_of_the_check_fails(tmp_path):
    def drop_captured3(lines):
        found = [index for index, line in enumerate(lines) if line.startswith("linearize ") and " v(captured3)" in line]
        assert len(found) == 1
        lines[found[0]] = lines[found[0]].replace(" v(captured3)", "")
        return lines

    figures, errors = run_deck(tmp_path, "rx_demux.sp", edit=drop_captured3)
    assert any("vectors missing or short" in line for line in errors)
    assert figures["errors"] == 999


def test_demux_missing_cell_fails(tmp_path):
    cells = re.sub(r"(?s)\.subckt rx_demux .*?\.ends\n", "", (ROOT / STANDINS).read_text())
    figures, errors = run_deck(tmp_path, "rx_demux.sp", cells=cells)
    assert errors
    assert figures.get("errors", 999) == 999


def test_demux_missing_supply_parameter_fails(tmp_path):
    figures, errors = run_deck(tmp_path, "rx_demux.sp", vdd=None)
    assert errors
    assert figures.get("errors", 999) == 999
