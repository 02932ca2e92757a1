import pytest

from twostep import encoder
from pipeline import ideal_reads

LSB = 1.0 / 64


def test_ideal_code_centres_and_edges():
    assert encoder.ideal_code(0.0) == 32
    assert encoder.ideal_code(-1e-6) == 31
    assert encoder.ideal_code(0.5 * LSB) == 32
    assert encoder.ideal_code(4.5 * LSB) == 36
    assert encoder.ideal_code(-4.5 * LSB) == 27
    assert encoder.ideal_code(0.6) == 63
    assert encoder.ideal_code(-0.6) == 0


def test_thermometer_count_tolerates_a_bubble():
    assert encoder.thermometer_count([1, 1, 0, 1, 0, 0]) == 3


def test_fine_code_runs_from_minus_two_to_nine():
    assert encoder.fine_code([0] * 11) == -2
    assert encoder.fine_code([1] * 11) == 9
    assert encoder.fine_code([1, 1, 1, 0, 0, 0, 0, 0, 0, 0, 0]) == 1


def test_fine_code_rejects_a_short_array():
    with pytest.raises(ValueError):
        encoder.fine_code([1] * 10)


def test_combine_clamps_both_ends():
    assert encoder.combine(0, -2) == 0
    assert encoder.combine(7, 9) == 63
    assert encoder.combine(3, 5) == 29


@pytest.mark.parametrize("first_array_a", [True, False])
def test_pairing_recovers_codes_with_subrange_changes(first_array_a):
    codes = [36, 27, 44, 4, 59, 13, 50, 22, 41, 31, 32, 23]
    paired = encoder.pair(ideal_reads(codes, first_array_a))
    assert paired[0] is None
    assert paired[2:] == codes


def test_pairing_corrects_coarse_errors_in_the_overrange():
    codes = [38, 39, 40, 41, 7, 16]
    errors = {0: 1, 1: 1, 2: -1, 3: -1, 4: 1, 5: -1}
    paired = encoder.pair(ideal_reads(codes, coarse_error=errors))
    assert paired[2:] == codes


def test_reading_the_selected_array_would_fail():
    codes = [36, 27, 44, 4, 59, 13, 50, 22]
    reads = ideal_reads(codes)
    for read in reads:
        read["p"] = 1 - read["p"]
    assert encoder.pair(reads)[2:] != codes


def test_pairing_with_the_current_coarse_would_fail():
    codes = [36, 27, 44, 4, 59, 13, 50, 22]
    reads = ideal_reads(codes)
    shifted = [dict(read, coarse=reads[index + 1]["coarse"]) for index, read in enumerate(reads[:-1])]
    assert encoder.pair(shifted + reads[-1:])[2:] != codes


@pytest.mark.parametrize("p, read_group, idle_group", [(1, "fine_b", "fine_a"), (0, "fine_a", "fine_b")])
def test_undecided_outputs_are_those_sliced_into_the_code(p, read_group, idle_group):
    def read(**undecided):
        groups = {"coarse": [], "p": [], "fine_a": [], "fine_b": []}
        groups.update(undecided)
        return {"coarse": [0] * 7, "p": p, "fine_a": [0] * 11, "fine_b": [0] * 11, "undecided": groups}

    previous = read(coarse=["c5"], fine_a=["fa1"], fine_b=["fb1"])
    current = read(coarse=["c6"], p=["p"], **{read_group: ["x3"], idle_group: ["y7"]})
    assert encoder.undecided_outputs(previous, current) == ["c5", "p", "x3"]
    assert encoder.undecided_outputs(read(), read(**{idle_group: ["y7"]})) == []
