import pytest

from twostep import trim


def test_errors_of_an_ideal_converter_are_zero():
    assert trim.errors(-31.0, 31.0) == (0.0, 0.0)


def test_errors_have_the_right_sign():
    gain, offset = trim.errors(-30.0, 33.0)
    assert gain == pytest.approx(1.0)
    assert offset == pytest.approx(1.5)


def test_codes_move_against_the_errors():
    # thresholds 1.5 LSB high: lower them by three offset steps
    assert trim.codes(-29.5, 32.5) == (0, -3)
    # span 2 LSB short: widen it by four gain steps
    assert trim.codes(-30.0, 30.0) == (4, 0)
    assert trim.codes(-32.0, 32.0) == (-4, 0)


def test_codes_account_for_the_codes_in_use():
    # measured at OFFSET = +2 with thresholds still 0.5 LSB high
    assert trim.codes(-30.5, 31.5, offset_code=2) == (0, 1)
    assert trim.codes(-31.5, 31.5, gain_code=-1) == (-3, 0)


def test_codes_clamp_at_the_ends():
    assert trim.codes(-20.0, 42.0) == (0, -8)
    assert trim.codes(-40.0, 22.0) == (0, 7)


def test_twos_complement_bits():
    assert trim.twos_complement_bits(0) == [0, 0, 0, 0]
    assert trim.twos_complement_bits(-1) == [1, 1, 1, 1]
    assert trim.twos_complement_bits(-8) == [0, 0, 0, 1]
    assert trim.twos_complement_bits(5) == [1, 0, 1, 0]
    with pytest.raises(ValueError):
        trim.twos_complement_bits(8)
