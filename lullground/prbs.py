import numpy as np


def _check_count(count):
    if isinstance(count, (bool, np.bool_)) or not isinstance(count, (int, np.integer)):
        raise ValueError(f"bit count must be an integer, got {count!r}")
    if count < 0:
        raise ValueError(f"bit count must not be negative, got {count}")
    return int(count)


def _lfsr(count, state, length, tap):
    """Fibonacci LFSR with b[n] = b[n - tap] xor b[n - length].

    Bit 0 of state is the bit sent just before the first output and bit
    length - 1 the oldest, so the recurrence also holds across the seed.
    """
    count = _check_count(count)
    mask = (1 << length) - 1
    if isinstance(state, (bool, np.bool_)) or not isinstance(state, (int, np.integer)):
        raise ValueError(f"state must be an integer, got {state!r}")
    if not 0 < state <= mask:
        raise ValueError(f"state must be in 1..{mask:#x}, got {state:#x}")

    period = mask
    bits = np.empty(period, dtype=np.uint8)
    register = int(state)
    for n in range(period):
        bit = ((register >> (length - 1)) ^ (register >> (tap - 1))) & 1
        register = ((register << 1) | bit) & mask
        bits[n] = bit
    return np.resize(bits, count).astype(np.uint8)


def prbs7(count, state=0x7F):
    """PRBS7 (x^7 + x^6 + 1) as a uint8 array of count bits."""
    return _lfsr(count, state, 7, 6)


def prbs9(count, state=0x1FF):
    """PRBS9 (x^9 + x^5 + 1) as a uint8 array of count bits."""
    return _lfsr(count, state, 9, 5)


def _check_bits(bits):
    array = np.asarray(bits)
    if array.ndim != 1:
        raise ValueError(f"bits must be one-dimensional, got shape {array.shape}")
    if array.size and not np.isin(array, (0, 1)).all():
        raise ValueError("bits must hold only 0 and 1")
    return array.astype(np.uint8)


def split_words(bits, lanes=8):
    """Deal a serial stream into lanes streams, serial bit lanes*n + k going to stream k.

    Returns a (lanes, words) uint8 array whose row k is stream dk.
    """
    lanes = _check_count(lanes)
    if lanes == 0:
        raise ValueError("lanes must be at least 1")
    bits = _check_bits(bits)
    if bits.size % lanes:
        raise ValueError(f"{bits.size} bits do not fill whole words of {lanes}")
    return bits.reshape(-1, lanes).T.copy()


def join_words(streams):
    """Inverse of split_words: rows d0..dk-1 back into one serial stream."""
    try:
        array = np.asarray(streams)
    except ValueError as error:
        raise ValueError(f"streams must have equal lengths: {error}") from None
    if array.ndim != 2 or array.shape[0] == 0:
        raise ValueError(f"streams must be a (lanes, words) array, got shape {array.shape}")
    if array.dtype == object:
        raise ValueError("streams must have equal lengths")
    _check_bits(array.ravel())
    return array.T.reshape(-1).astype(np.uint8)
