from twostep import codes


def test_missing_codes_lists_each_absent_code():
    present = [code for code in range(64) if code not in (0, 17, 63)]
    assert codes.missing_codes(present + [5, 5]) == [0, 17, 63]
    assert codes.missing_codes(list(range(64))) == []


def test_down_steps_are_counted_not_up_steps():
    assert codes.nonmonotonic_steps([0, 1, 1, 3, 2, 4, 5, 4]) == 2
    assert codes.nonmonotonic_steps([4, 5, 4, 2, 1, 1, 3, 0]) == 4
    assert codes.nonmonotonic_steps(list(range(64))) == 0


def test_overrange_takes_the_worst_side():
    assert codes.overrange_used([(3, 2), (3, -1), (4, 9)]) == 2
    assert codes.overrange_used([(4, 9), (3, -1), (3, 2)]) == 2
    assert codes.overrange_used([(3, -2), (4, 8)]) == 2
    assert codes.overrange_used([(3, 0), (4, 7)]) == 0


def test_overrange_ignores_sides_without_a_neighbour():
    assert codes.overrange_used([(0, -2), (7, 9)]) == 0
    assert codes.overrange_used([(0, 9), (7, -2)]) == 2
