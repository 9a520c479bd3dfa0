import numpy as np
import pytest

from lullground.prbs import join_words, prbs7, prbs9, split_words


def longest_run(bits, value):
    doubled = np.concatenate((bits, bits))
    longest = current = 0
    for bit in doubled:
        current = current + 1 if bit == value else 0
        longest = max(longest, current)
    return longest


def test_prbs7_period_and_balance():
    bits = prbs7(3 * 127)
    assert bits.dtype == np.uint8
    assert len(bits) == 381
    assert np.array_equal(bits[:127], bits[127:254])
    assert np.array_equal(bits[:127], bits[254:])
    for shift in range(1, 127):
        assert not np.array_equal(bits[:127], bits[shift:shift + 127])
    assert np.count_nonzero(bits[:127]) == 64


def test_prbs7_recurrence_across_the_seed():
    state = 0x35
    bits = prbs7(200, state)
    seed = [(state >> k) & 1 for k in range(6, -1, -1)]
    history = np.concatenate((seed, bits))
    for n in range(7, len(history)):
        assert history[n] == history[n - 6] ^ history[n - 7]


def test_prbs7_first_bits_from_all_ones():
    # b[n] = b[n-6] ^ b[n-7] from seven ones gives six zeros, then a one
    assert prbs7(10).tolist() == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0]


def test_prbs7_runs():
    bits = prbs7(127)
    assert longest_run(bits, 0) == 6
    assert longest_run(bits, 1) == 7


def test_prbs9_period_recurrence_and_balance():
    bits = prbs9(2 * 511 + 9)
    assert np.array_equal(bits[:511], bits[511:1022])
    for shift in range(1, 511):
        assert not np.array_equal(bits[:511], bits[shift:shift + 511])
    for n in range(9, len(bits)):
        assert bits[n] == bits[n - 5] ^ bits[n - 9]
    assert np.count_nonzero(bits[:511]) == 256
    assert longest_run(bits[:511], 0) == 8


def test_state_selects_phase():
    reference = prbs7(254)
    shifted = prbs7(127, state=int("".join(str(b) for b in reference[:7]), 2))
    assert np.array_equal(shifted, reference[7:134])


@pytest.mark.parametrize("generator, bad", [(prbs7, 0), (prbs7, 0x80), (prbs7, -1),
                                            (prbs9, 0), (prbs9, 0x200), (prbs7, 1.0)])
def test_bad_state_raises(generator, bad):
    with pytest.raises(ValueError):
        generator(10, bad)


@pytest.mark.parametrize("count", [-1, 2.5, "8", True])
def test_bad_count_raises(count):
    with pytest.raises(ValueError):
        prbs7(count)


def test_zero_count_is_empty():
    assert len(prbs9(0)) == 0


def test_split_words_order():
    bits = prbs7(8 * 20)
    streams = split_words(bits)
    assert streams.shape == (8, 20)
    for k in range(8):
        for n in range(20):
            assert streams[k, n] == bits[8 * n + k]
    assert streams[3, 2] == bits[19]


def test_join_inverts_split():
    bits = prbs9(4 * 30)
    streams = split_words(bits, lanes=4)
    assert np.array_equal(join_words(streams), bits)
    assert join_words([[1, 1], [0, 0]]).tolist() == [1, 0, 1, 0]


def test_split_bad_input_raises():
    with pytest.raises(ValueError):
        split_words(prbs7(20))
    with pytest.raises(ValueError):
        split_words([0, 1, 2, 0, 1, 0, 1, 0])
    with pytest.raises(ValueError):
        split_words(prbs7(16), lanes=0)


def test_join_bad_input_raises():
    with pytest.raises(ValueError):
        join_words([[0, 1, 1], [1, 0]])
    with pytest.raises(ValueError):
        join_words([0, 1, 1, 0])
    with pytest.raises(ValueError):
        join_words([[0, 3], [1, 0]])
