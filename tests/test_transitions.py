import pytest

from twostep import encoder, transitions
from pipeline import Converter


def test_ideal_transitions():
    converter = Converter()
    first, last = transitions.find(converter)
    print(f"ideal converter: T1 = {first:.3f}, T63 = {last:.3f}")
    assert first == pytest.approx(-31.0, abs=0.13)
    assert last == pytest.approx(31.0, abs=0.13)


@pytest.mark.parametrize("offset, gain", [(1.3, 1.0), (-2.2, 1.0), (0.0, 1.03), (0.4, 0.97), (3.4, 1.0)])
def test_offset_and_gain_are_found_in_one_short_transient(offset, gain):
    converter = Converter(offsets=(offset, offset), gains=(gain, gain))
    first, last = transitions.find(converter)
    assert first == pytest.approx(-31.0 * gain + offset, abs=0.13)
    assert last == pytest.approx(31.0 * gain + offset, abs=0.13)
    assert converter.counts == [16]


def test_arrays_with_different_thresholds_land_between_them():
    converter = Converter(offsets=(0.35, -0.25), gains=(1.01, 0.99))
    first, last = transitions.find(converter)
    low_first, high_first = sorted([-31 * 1.01 + 0.35, -31 * 0.99 - 0.25])
    low_last, high_last = sorted([31 * 1.01 + 0.35, 31 * 0.99 - 0.25])
    print(f"T1 = {first:.3f} in {low_first:.3f} .. {high_first:.3f}, T63 = {last:.3f} in {low_last:.3f} .. {high_last:.3f}")
    assert low_first - 0.13 <= first <= high_first + 0.13
    assert low_last - 0.13 <= last <= high_last + 0.13


def test_each_search_reaches_both_arrays_and_the_subrange_always_changes():
    converter = Converter()
    transitions.find(converter)
    levels = converter.levels
    assert all(-20 < level < 20 for level in levels[:2])
    first_samples = [sample for sample, level in enumerate(levels) if level < -20]
    last_samples = [sample for sample, level in enumerate(levels) if level > 20]
    assert len(first_samples) == len(last_samples) == transitions.STEPS
    assert {sample % 2 for sample in first_samples} == {0, 1}
    assert {sample % 2 for sample in last_samples} == {0, 1}
    steps = converter.subranges()
    assert all(earlier != later for earlier, later in zip(steps, steps[1:]))


@pytest.mark.parametrize("offset", [4.5, -4.5])
def test_a_transition_outside_the_range_fails(offset):
    with pytest.raises(ValueError, match="outside|range"):
        transitions.find(Converter(offsets=(offset, offset)))


def test_a_gain_that_pushes_one_end_out_fails():
    with pytest.raises(ValueError, match="T63"):
        transitions.find(Converter(offsets=(1.0, 1.0), gains=(1.1, 1.1)))


def test_the_decision_uses_the_combined_code():
    first, last = transitions.searches()
    assert first.reached((0, 1)) and not first.reached((0, 0)) and not first.reached((0, -2))
    assert last.reached((7, 7)) and last.reached((7, 9)) and not last.reached((7, 6))
    assert encoder.combine(6, 9) == 57 and not last.reached((6, 9))
