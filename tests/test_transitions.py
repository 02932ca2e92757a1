import pytest

from twostep import encoder, transitions

LSB = 1.0 / 64


def converter(offset=0.0, gain=1.0):
    calls = []

    def convert(levels):
        calls.append(len(levels))
        return [encoder.ideal_code((gain * level + offset) * LSB) for level in levels]

    return convert, calls


def test_ideal_transitions():
    convert, _ = converter()
    first, last = transitions.find(convert)
    assert first == pytest.approx(-31.0, abs=0.13)
    assert last == pytest.approx(31.0, abs=0.13)


@pytest.mark.parametrize("offset, gain", [(1.3, 1.0), (-2.2, 1.0), (0.0, 1.03), (0.4, 0.97)])
def test_offset_and_gain_are_found(offset, gain):
    convert, calls = converter(offset, gain)
    first, last = transitions.find(convert)
    assert first == pytest.approx((-31.0 - offset) / gain, abs=0.13)
    assert last == pytest.approx((31.0 - offset) / gain, abs=0.13)
    assert calls == [14, 18]


def test_a_transition_outside_the_range_fails():
    convert, _ = converter(offset=4.0)
    with pytest.raises(ValueError):
        transitions.find(convert)


def test_bracket_takes_the_last_level_below():
    assert transitions.bracket([0, 1, 2, 3, 4], [0, 1, 0, 1, 1], 1) == (2, 3)
    with pytest.raises(ValueError):
        transitions.bracket([0, 1], [0, 1, 1], 1)


def test_arrays_that_disagree_near_the_transition_are_bracketed():
    # every other conversion sees thresholds 0.3 LSB higher, as a second array would
    count = [0]

    def convert(levels):
        codes = []
        for level in levels:
            shift = 0.3 if count[0] % 2 else 0.0
            count[0] += 1
            codes.append(encoder.ideal_code((level - shift) * LSB))
        return codes

    first, last = transitions.find(convert)
    assert -31.4 < first < -30.6
    assert 30.6 < last < 31.4
