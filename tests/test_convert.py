import pytest

from twostep import convert, record
from pipeline import ideal_reads

LSB = 1.0 / 64


def centre(code):
    return (code - 31.5) * LSB


def test_code_errors_are_zero_for_an_ideal_pipeline():
    codes = [36, 27, 44, 4, 59, 13, 50, 22]
    rows = convert.code_errors(ideal_reads(codes), [centre(code) for code in codes] + [0, 0],
                               warmup=2, measured=6)
    assert [(ideal, code) for _, ideal, code in rows] == [(code, code) for code in codes[2:]]


@pytest.mark.parametrize("errors", [(+3, -1), (-1, +3)])
def test_worst_error_is_found_in_either_order(errors):
    codes = [36, 27, 44, 4]
    inputs = [centre(code) for code in codes] + [0, 0]
    inputs[2] = centre(44 - errors[0])
    inputs[3] = centre(4 - errors[1])
    rows = convert.code_errors(ideal_reads(codes), inputs, warmup=2, measured=2)
    assert max(abs(code - ideal) for _, ideal, code in rows) == 3


def test_a_short_record_fails():
    codes = [36, 27, 44]
    with pytest.raises(ValueError):
        convert.code_errors(ideal_reads(codes), [0.0] * 5, warmup=1, measured=3)


def test_record_reads_levels_at_falling_edges(tmp_path):
    supply = 1.8
    names = record.VECTORS
    rows = []
    # two cycles; clock low from 12.5 ns, coarse bit 1 set, A selected, fine_b counts 5
    for time in (0.0, 12.4e-9, 12.6e-9, 25e-9, 37.4e-9, 37.6e-9, 40e-9):
        clock = supply if (time % 25e-9) < 12.5e-9 else 0.0
        level = {name: 0.0 for name in names}
        level["clk"] = clock
        level["p"] = supply
        level["c1"] = supply
        for index in range(5):
            level[f"fb{index}"] = supply
        level["inp_source"] = 1.1
        level["inn_source"] = 0.9
        rows.append(" ".join(f"{time:.6e} {level[name]:.6e}" for name in names))
    path = tmp_path / "convert.txt"
    path.write_text("\n".join(rows) + "\n")
    reads, inputs = record.encoder_reads(path)
    assert len(reads) == 2
    assert reads[0]["coarse"] == [1, 0, 0, 0, 0, 0, 0]
    assert reads[0]["p"] == 1
    assert sum(reads[0]["fine_b"]) == 5 and sum(reads[0]["fine_a"]) == 0
    assert inputs[0] == pytest.approx(0.2)
