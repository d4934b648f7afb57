import math

import pytest

from rowmend.trim import TrimSearchError, register_code, search, signed_level


def linear(offset_mv, step_mv):
    """OUT minus its reference, at the column, for a die with this offset and step."""
    return lambda code: offset_mv + step_mv * signed_level(code)


def test_keeps_code_four_where_the_binary_search_stops_at_three():
    code, residual, reads = search(linear(2.0, 0.52))
    assert code == register_code(0, 4)
    assert residual == pytest.approx(-0.08)
    assert register_code(0, 3) in reads


def test_a_negative_offset_sets_the_sign_bit():
    code, residual, _ = search(linear(-2.0, 0.52))
    assert code == register_code(1, 4)
    assert residual == pytest.approx(0.08)


@pytest.mark.parametrize("offset", [-7.3, -1.1, 0.3, 4.9, 9.6])
def test_residual_within_half_a_step(offset):
    _, residual, reads = search(linear(offset, 0.5))
    assert abs(residual) <= 0.25 + 1e-12
    assert len(reads) <= 7


def test_clamps_at_the_largest_code():
    code, residual, reads = search(linear(30.0, 0.5))
    assert code == register_code(0, 31)
    assert residual == pytest.approx(14.5)
    assert max(reads) <= 31


def test_clamps_at_the_most_negative_code():
    code, _, reads = search(linear(-30.0, 0.5))
    assert code == register_code(1, 31)
    assert all(code < 64 for code in reads)


def test_zero_offset_keeps_code_zero():
    assert search(linear(0.0, 0.5))[0] == 0


def test_a_failed_read_fails_the_search():
    def broken(code):
        if code == register_code(0, 16):
            raise RuntimeError("ngspice exited 1")
        return 2.0

    with pytest.raises(TrimSearchError, match="failed"):
        search(broken)


@pytest.mark.parametrize("garbage", [None, "1.2", math.nan, math.inf, True])
def test_a_garbled_read_fails_the_search(garbage):
    with pytest.raises(TrimSearchError, match="not a finite number"):
        search(lambda code: 2.0 if code == 0 else garbage)


def test_codes_out_of_range_are_refused():
    with pytest.raises(ValueError):
        register_code(0, 32)
    with pytest.raises(ValueError):
        signed_level(64)


# AVERAGING

def noisy(offset_mv, step_mv, noise):
    """A die read through a tester whose reads at each code follow the list noise in turn."""
    calls = []

    def read(code):
        calls.append(code)
        return offset_mv + step_mv * signed_level(code) + noise[(len(calls) - 1) % len(noise)]

    return read, calls


def test_each_code_is_the_mean_of_its_reads():
    read, calls = noisy(2.0, 0.52, [0.3, -0.1, -0.2, 0.6])
    code, residual, levels = search(read, reads=4)
    assert code == register_code(0, 4)
    assert residual == pytest.approx(-0.08 + 0.15)
    assert len(calls) == 4 * len(levels)
    assert all(calls[4 * index:4 * index + 4] == [calls[4 * index]] * 4 for index in range(len(levels)))


def test_averaging_undoes_a_read_that_would_flip_the_sign():
    # one read of -0.6 mV on a +0.2 mV die flips the sign; the mean of four does not
    read, _ = noisy(0.2, 0.5, [-0.8, 0.8, 0.1, -0.1])
    assert search(read, reads=1)[0] & 32
    read, _ = noisy(0.2, 0.5, [-0.8, 0.8, 0.1, -0.1])
    assert not search(read, reads=4)[0] & 32


@pytest.mark.parametrize("reads", [0, -2, 1.5, True, "4"])
def test_a_count_of_reads_must_be_a_whole_number_above_zero(reads):
    with pytest.raises(TrimSearchError, match="whole number of reads"):
        search(linear(1.0, 0.5), reads=reads)
