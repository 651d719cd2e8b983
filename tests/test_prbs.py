import numpy as np
import pytest

from kosrin.prbs import prbs7, prbs31


def bit_string(bits):
    return "".join(str(int(b)) for b in bits)


# first bits worked by hand from b[k] = b[k-7] ^ b[k-6] and b[k] = b[k-31] ^ b[k-28]
def test_prbs7_first_bits_all_ones_seed():
    assert bit_string(prbs7(16)) == "0000001000001100"


def test_prbs7_first_bits_seed_one():
    assert bit_string(prbs7(16, seed=0x01)) == "0000011000010100"


def test_prbs31_first_bits():
    assert bit_string(prbs31(16, seed=0x12345678)) == "0000011100101101"


# period and balance
@pytest.mark.parametrize("seed", range(1, 128))
def test_prbs7_period_and_ones(seed):
    bits = prbs7(3 * 127, seed=seed)
    first = bits[:127]

    assert np.array_equal(bits[127:254], first)
    assert np.array_equal(bits[254:], first)
    assert np.count_nonzero(first) == 64
    for shift in range(1, 127):
        assert not np.array_equal(np.roll(first, shift), first)


def test_prbs31_balance_and_no_short_repeat():
    bits = prbs31(1 << 16, seed=0x12345678)
    start = bits[:64]

    assert abs(np.mean(bits) - 0.5) < 0.01
    for shift in range(1, bits.size - 64):
        if np.array_equal(bits[shift:shift + 64], start):
            pytest.fail(f"PRBS31 repeats its first 64 bits after {shift}")


# recurrence and seed order
def test_recurrences_hold():
    seven = prbs7(500, seed=0x35)
    thirty_one = prbs31(500, seed=0x5A5A5A5)

    assert np.array_equal(seven[7:], seven[:-7] ^ seven[1:-6])
    assert np.array_equal(thirty_one[31:], thirty_one[:-31] ^ thirty_one[3:-28])


@pytest.mark.parametrize("generator, order, seed", [(prbs7, 7, 0x2B), (prbs31, 31, 0x1234567)])
def test_stream_continues_from_its_last_bits(generator, order, seed):
    bits = generator(200, seed=seed)
    register = int(bit_string(bits[:order]), 2)

    assert np.array_equal(generator(200 - order, seed=register), bits[order:])


# bad arguments
@pytest.mark.parametrize("generator", [prbs7, prbs31])
def test_zero_seed_refused(generator):
    with pytest.raises(ValueError, match="zeros"):
        generator(10, seed=0)


@pytest.mark.parametrize("generator, seed", [(prbs7, 0x80), (prbs31, 1 << 31), (prbs7, -1)])
def test_seed_wider_than_register_refused(generator, seed):
    with pytest.raises(ValueError):
        generator(10, seed=seed)


@pytest.mark.parametrize("count", [-1, 2.5, True, "8"])
def test_bad_bit_count_refused(count):
    with pytest.raises(ValueError):
        prbs7(count)


def test_zero_bits_gives_empty_stream():
    assert prbs31(0).size == 0
