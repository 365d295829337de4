import numpy as np
import pytest

from haskew.bits import compare_paths
from haskew.prbs import prbs7

SENT = prbs7(40 + 254 + 30)


def received(offset, rise_first=True, pairs=200):
    """Split the sent stream, starting at sent[offset], into the two paths.

    Negative offsets put that many unrelated bits ahead of the data.
    """
    line = np.r_[np.resize([1, 1, 0], max(0, -offset)), SENT[max(0, offset):]]
    line = line[:2 * pairs]
    first, second = line[0::2].copy(), line[1::2].copy()
    return (first, second) if rise_first else (second, first)


@pytest.mark.parametrize("offset", [-50, -7, -1, 0, 3, 28])
@pytest.mark.parametrize("rise_first", [True, False])
def test_clean_stream(offset, rise_first):
    rise, fall = received(offset, rise_first)
    result = compare_paths(SENT, rise, fall)
    assert (result.rise_errors, result.fall_errors) == (0, 0)
    assert result.offset == offset
    assert result.rise_first == rise_first
    assert result.bits_compared == 254
    assert result.path_bits == 127


@pytest.mark.parametrize("rise_first", [True, False])
def test_flip_counts_on_its_own_path(rise_first):
    rise, fall = received(-5, rise_first)
    fall[60] ^= 1
    result = compare_paths(SENT, rise, fall)
    assert (result.rise_errors, result.fall_errors) == (0, 1)

    rise, fall = received(-5, rise_first)
    rise[61] ^= 1
    rise[90] ^= 1
    result = compare_paths(SENT, rise, fall)
    assert (result.rise_errors, result.fall_errors) == (2, 0)


def test_flip_outside_window_not_counted():
    rise, fall = received(0)
    rise[5] ^= 1
    fall[160] ^= 1
    result = compare_paths(SENT, rise, fall)
    assert (result.rise_errors, result.fall_errors) == (0, 0)


def test_slipped_path_is_not_hidden():
    # The falling path runs two of its bits late, which a separate offset
    # per path would align away. A slip of one bit is the other order.
    rise, fall = received(-4)
    fall = np.r_[0, 0, fall[:-2]]
    result = compare_paths(SENT, rise, fall)
    assert result.rise_errors == 0
    assert result.fall_errors > 30


def test_stuck_path():
    rise, fall = received(-9)
    result = compare_paths(SENT, rise, np.zeros_like(fall))
    assert result.offset == -9
    assert result.rise_errors == 0
    assert 50 < result.fall_errors < 80


def test_random_bits_do_not_align():
    noise = np.random.default_rng(11).integers(0, 2, (2, 200))
    result = compare_paths(SENT, noise[0], noise[1])
    assert result.rise_errors > 20 and result.fall_errors > 20
    assert result.rise_errors + result.fall_errors > 80


def test_offset_outside_the_received_bits():
    # at -50 the window needs 344 received bits, so 170 pairs cannot hold it
    rise, fall = received(-50, pairs=170)
    result = compare_paths(SENT, rise, fall)
    assert result.offset != -50
    assert result.rise_errors + result.fall_errors > 80


def test_short_input_raises():
    rise, fall = received(0)
    with pytest.raises(ValueError, match="cover"):
        compare_paths(SENT, rise[:120], fall[:120])
    with pytest.raises(ValueError, match="sent"):
        compare_paths(SENT[:250], rise, fall)
    with pytest.raises(ValueError, match="cover"):
        compare_paths(SENT, [], [])
    with pytest.raises(ValueError, match="0 and 1"):
        compare_paths(SENT, rise * 3, fall)
