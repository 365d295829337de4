import numpy as np
import pytest

from haskew.prbs import PERIOD, prbs7, prbs7_errors, prbs7_shift


def lfsr(count, first_tap, second_tap, state=0x7F):
    bits = []
    for _ in range(count):
        bit = ((state >> (first_tap - 1)) ^ (state >> (second_tap - 1))) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return np.array(bits, dtype=np.uint8)


def test_period_and_balance():
    bits = prbs7(3 * PERIOD)
    assert bits.dtype == np.uint8
    assert np.array_equal(bits[:PERIOD], bits[PERIOD:2 * PERIOD])
    assert np.array_equal(bits[:PERIOD], bits[2 * PERIOD:])
    assert int(bits[:PERIOD].sum()) == 64

    # no shorter period
    for period in range(1, PERIOD):
        assert not np.array_equal(bits[:PERIOD], np.roll(bits[:PERIOD], period))


def test_recurrence_is_x7_x6_1():
    bits = prbs7(300).astype(int)
    n = np.arange(7, 300)
    assert np.array_equal(bits[n], bits[n - 6] ^ bits[n - 7])


def test_seed_sets_the_start():
    # seven ones before the first bit, so the stream opens with six zeros
    assert prbs7(8).tolist() == [0, 0, 0, 0, 0, 0, 1, 0]
    assert prbs7_shift(prbs7(PERIOD, seed=0x55)) not in (None, 0)
    with pytest.raises(ValueError):
        prbs7(10, seed=0)


def test_every_second_bit_is_prbs7():
    # Decimation by two: the even bits are PRBS7 shifted by 63 and the odd
    # bits are PRBS7 itself, so each slicer's checker can seed on its own bits.
    line = prbs7(4 * PERIOD)
    assert prbs7_shift(line[0::2]) == 63
    assert prbs7_shift(line[1::2]) == 0
    assert not prbs7_errors(line[0::2]).any()
    assert not prbs7_errors(line[1::2]).any()


def test_wrong_polynomial_is_caught():
    wrong = lfsr(2 * PERIOD, 7, 3)
    assert int(wrong[:PERIOD].sum()) == 64
    assert prbs7_shift(wrong) is None
    assert prbs7_errors(wrong).sum() > 20


def test_checker_counts_one_flip_once():
    bits = prbs7(200)
    bits[100] ^= 1
    errors = prbs7_errors(bits)
    assert errors.sum() == 1
    assert errors[100 - 7]


def test_checker_rejects_bad_input():
    with pytest.raises(ValueError):
        prbs7_errors(prbs7(7))
    with pytest.raises(ValueError):
        prbs7_errors([0, 1, 2, 1, 0, 1, 1, 0])
    with pytest.raises(ValueError):
        prbs7_shift([1, 0, 1])
