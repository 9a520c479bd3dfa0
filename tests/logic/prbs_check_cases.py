import json

import numpy as np

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from bench import results_folder
from lullground import prbs

CLOCK_NS = 4
WORD_BITS = 16


def words_of(bits):
    """16-bit words of a serial stream, the oldest bit in bit 0."""
    bits = np.asarray(bits, dtype=np.int64)
    count = len(bits) // WORD_BITS
    weights = 1 << np.arange(WORD_BITS)
    return [int(np.dot(bits[WORD_BITS * n:WORD_BITS * (n + 1)], weights)) for n in range(count)]


def expected_errors(history, word):
    """Error flags of a word's bits after the given seven older bits (oldest first).

    A bit fails against the XOR of the bits six and seven before it, or when it ends a run of
    seven zeros.
    """
    stream = list(history) + [(word >> bit) & 1 for bit in range(WORD_BITS)]
    flags = []
    for n in range(7, len(stream)):
        wrong = stream[n] != stream[n - 6] ^ stream[n - 7]
        zeros = not any(stream[n - 6:n + 1])
        flags.append(wrong or zeros)
    return flags


class Checker:
    def __init__(self, dut):
        self.dut = dut
        self.misses = []
        self.history = [0] * 7
        self.flags = []

    def miss(self, text):
        if text not in self.misses:
            self.misses.append(text)

    async def start(self):
        dut = self.dut
        dut.rst_ni.value = 0
        dut.word_valid_i.value = 0
        dut.word_i.value = 0
        dut.clk_i.value = 0
        await Timer(1, unit="ns")
        Clock(dut.clk_i, CLOCK_NS, unit="ns").start()
        for _ in range(3):
            await RisingEdge(dut.clk_i)
        await FallingEdge(dut.clk_i)
        dut.rst_ni.value = 1

    async def word(self, word, valid=True):
        """Drives one word for a cycle; returns error_o, or None where it is unknown."""
        dut = self.dut
        await FallingEdge(dut.clk_i)
        dut.word_i.value = word
        dut.word_valid_i.value = int(valid)
        await Timer(1, unit="ns")
        signal = dut.error_o.value
        error = int(signal) if signal.is_resolvable else None
        if error is None:
            self.miss("error_o unknown")
        if valid:
            flags = expected_errors(self.history, word)
            self.flags.append(flags)
            if error is not None and error != any(flags):
                self.miss(f"word {len(self.flags) - 1} ({word:#06x}): error_o {error}, {int(any(flags))} expected")
            self.history = [(word >> bit) & 1 for bit in range(WORD_BITS - 7, WORD_BITS)]
        await RisingEdge(dut.clk_i)
        return error

    async def words(self, words):
        return [await self.word(word) for word in words]


def record(name, checker, **result):
    result = dict(result, case=name, misses=checker.misses)
    (results_folder() / f"{name}.json").write_text(json.dumps(result, indent=1, default=str))
    assert not checker.misses, "; ".join(checker.misses)


async def primed(dut):
    checker = Checker(dut)
    await checker.start()
    await checker.word(words_of(prbs.prbs7(WORD_BITS))[0])
    return checker


def prbs_words(count, skip=1):
    bits = prbs.prbs7(WORD_BITS * (count + skip))
    return words_of(bits)[skip:]


@cocotb.test()
async def prbs_words_pass(dut):
    checker = await primed(dut)
    errors = await checker.words(prbs_words(64))
    if any(errors):
        checker.miss(f"{sum(e == 1 for e in errors)} of 64 prbs7 words flagged")
    record("prbs_words_pass", checker, errors=sum(e == 1 for e in errors))


@cocotb.test()
async def all_zero_word_fails(dut):
    checker = await primed(dut)
    await checker.words(prbs_words(8))
    if await checker.word(0x0000) != 1:
        checker.miss("an all-zero word after prbs7 not flagged")
    record("all_zero_word_fails", checker)


@cocotb.test()
async def all_one_word_fails(dut):
    checker = await primed(dut)
    await checker.words(prbs_words(8))
    if await checker.word(0xFFFF) != 1:
        checker.miss("an all-one word after prbs7 not flagged")
    if await checker.word(0xFFFF) != 1:
        checker.miss("an all-one word after all ones not flagged")
    record("all_one_word_fails", checker)


async def slip_case(dut, name, slip):
    # the slip lands on bit 9 of word 10, so the seven bits it can spoil end with that word
    checker = await primed(dut)
    bits = list(prbs.prbs7(WORD_BITS * 41))[WORD_BITS:]
    at = WORD_BITS * 10 + 9
    bits = slip(bits, at)
    errors = await checker.words(words_of(bits)[:30])
    spoiled = [n for n, error in enumerate(errors) if error]
    if spoiled != [10]:
        checker.miss(f"words flagged around a slip at bit 9 of word 10: {spoiled}, [10] expected")
    flags = checker.flags[11]
    if not any(flags):
        checker.miss("the reference finds no error at the slip")
    if any(flags[:9]):
        checker.miss("the reference flags a bit before the slip")
    record(name, checker, spoiled=spoiled)


@cocotb.test()
async def slip_dropped_bit_recovers(dut):
    await slip_case(dut, "slip_dropped_bit_recovers", lambda bits, at: bits[:at] + bits[at + 1:])


@cocotb.test()
async def slip_repeated_bit_recovers(dut):
    await slip_case(dut, "slip_repeated_bit_recovers", lambda bits, at: bits[:at] + [bits[at - 1]] + bits[at:])


@cocotb.test()
async def zero_mission_counts_errors(dut):
    # a dead line after prbs7, and from reset with no history at all
    checker = await primed(dut)
    await checker.words(prbs_words(4))
    after_prbs = sum(e == 1 for e in await checker.words([0x0000] * 32))
    if after_prbs != 32:
        checker.miss(f"{after_prbs} of 32 all-zero words after prbs7 flagged")

    dut.rst_ni.value = 0
    await Timer(1, unit="ns")
    dut.rst_ni.value = 1
    checker.history = [0] * 7
    from_reset = sum(e == 1 for e in await checker.words([0x0000] * 32))
    if from_reset != 32:
        checker.miss(f"{from_reset} of 32 all-zero words after reset flagged")
    record("zero_mission_counts_errors", checker, after_prbs=after_prbs, from_reset=from_reset)


@cocotb.test()
async def history_held_between_words(dut):
    # a word without word_valid_i must leave the history alone, and it is chosen so that the
    # next word would fail after it
    checker = await primed(dut)
    words = prbs_words(8)
    held = 0x0000
    if not any(expected_errors([(held >> bit) & 1 for bit in range(WORD_BITS - 7, WORD_BITS)], words[4])):
        checker.miss("the next word would pass after the held word too")
    await checker.words(words[:4])
    await checker.word(held, valid=False)
    errors = await checker.words(words[4:])
    if any(errors):
        checker.miss("a word without its strobe moved the history")
    record("history_held_between_words", checker)
