import pytest

from twostep import overrange
from pipeline import Converter


def transition(coarse, below, above):
    """A transition whose levels beside it gave the fine codes below and above."""
    item = overrange.Transition(coarse)
    item.beside = [(-0.1, (coarse - 1, below[0])), (0.1, (coarse, above[0])),
                   (0.1, (coarse, above[1])), (-0.1, (coarse - 1, below[1]))]
    return item


def test_used_takes_the_worst_side_in_either_order():
    small = transition(3, below=(8, 7), above=(0, -1))
    large = transition(5, below=(7, 9), above=(0, 0))
    assert overrange.used([small, large]) == 2
    assert overrange.used([large, small]) == 2
    assert overrange.used([transition(4, (7, 7), (-2, 0)), transition(2, (8, 7), (0, 0))]) == 2
    assert overrange.used([transition(2, (8, 7), (0, 0)), transition(4, (7, 7), (-2, 0))]) == 2


def test_used_is_zero_inside_the_subrange():
    assert overrange.used([transition(coarse, (7, 7), (0, 0)) for coarse in range(1, 8)]) == 0


def test_missing_levels_fail():
    item = transition(3, (7, 7), (0, 0))
    item.beside.pop()
    with pytest.raises(ValueError):
        overrange.used([item])


@pytest.mark.parametrize("shift, expected", [(+0.6, 1), (-1.4, 2), (+1.7, 2), (0.0, 0)])
def test_a_late_or_early_coarse_threshold_is_seen(shift, expected, capsys):
    converter = Converter(offsets=(0.05, -0.05), coarse_shift={5: shift})
    used, coarse_error = overrange.measure(converter)
    print(capsys.readouterr().out)
    assert used == expected
    assert coarse_error == pytest.approx(shift, abs=0.1)


def test_the_coarse_error_keeps_its_sign_and_takes_the_largest():
    for shifts in ({2: -0.8, 6: 0.5}, {2: 0.5, 6: -0.8}):
        _, coarse_error = overrange.measure(Converter(coarse_shift=shifts))
        assert coarse_error == pytest.approx(-0.8, abs=0.1)


def test_every_level_beside_reaches_both_arrays_and_the_subrange_always_changes():
    converter = Converter(coarse_shift={2: 0.4, 6: -0.7})
    overrange.measure(converter)
    count = 2 + 7 * overrange.rounds()
    assert converter.counts == [count]
    subranges = converter.subranges()
    assert all(earlier != later for earlier, later in zip(subranges, subranges[1:]))
    beside = list(range(count - 28, count))
    for stream in range(7):
        samples = beside[stream::7]
        below = [samples[0], samples[3]]
        above = [samples[1], samples[2]]
        assert {sample % 2 for sample in below} == {0, 1}
        assert {sample % 2 for sample in above} == {0, 1}


def test_a_coarse_transition_out_of_range_fails():
    with pytest.raises(ValueError, match="coarse transition 4"):
        overrange.measure(Converter(coarse_shift={4: 3.5}))
