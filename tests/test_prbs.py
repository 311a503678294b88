import pytest

from orx8.prbs import prbs7, prbs31


def longest_run(bits, value):
    longest = current = 0
    for bit in bits:
        current = current + 1 if bit == value else 0
        longest = max(longest, current)
    return longest


def smallest_period(bits, limit):
    for period in range(1, limit + 1):
        if all(bits[index] == bits[index + period] for index in range(len(bits) - period)):
            return period
    return None


# PRBS7

def test_prbs7_first_bits_from_recurrence():
    # b(n) = b(n-6) xor b(n-7) after seven ones: six zeros, a one, five zeros, two ones, ...
    expected = "0000001000001100001010001111001000101100"
    assert "".join(map(str, prbs7(40))) == expected


def test_prbs7_period_and_balance():
    bits = prbs7(3 * 127)
    assert smallest_period(bits, 200) == 127
    assert sum(bits[:127]) == 64


def test_prbs7_runs():
    bits = prbs7(127) * 2
    assert longest_run(bits, 1) == 7
    assert longest_run(bits, 0) == 6


def test_prbs7_seed_shifts_the_sequence():
    reference = prbs7(254)
    other = prbs7(127, seed=0x01)
    assert other != reference[:127]
    assert any(reference[shift:shift + 127] == other for shift in range(127))


# PRBS31

def test_prbs31_first_bits_from_recurrence():
    # b(n) = b(n-28) xor b(n-31) after 31 ones: 28 zeros, then three ones, then zeros until b(56)
    bits = prbs31(60)
    assert bits[:28] == [0] * 28
    assert bits[28:31] == [1, 1, 1]
    assert bits[31:56] == [0] * 25
    assert bits[56:59] == [1, 1, 1]


def test_prbs31_runs_and_balance():
    bits = prbs31(200000)
    assert longest_run(bits, 1) <= 31
    assert abs(sum(bits) / len(bits) - 0.5) < 0.01


# BAD INPUT

@pytest.mark.parametrize("count", [-1, 2.5, "8", None, True])
def test_bad_count_raises(count):
    with pytest.raises(ValueError):
        prbs7(count)


@pytest.mark.parametrize("seed", [0, 0x80, -1, 1.0])
def test_bad_prbs7_seed_raises(seed):
    with pytest.raises(ValueError):
        prbs7(10, seed=seed)


def test_bad_prbs31_seed_raises():
    with pytest.raises(ValueError):
        prbs31(10, seed=1 << 31)
    with pytest.raises(ValueError):
        prbs31(10, seed=0)
