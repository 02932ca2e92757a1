import pathlib
import subprocess
import sys

import pytest

from twostep import convert, record
from pipeline import ideal_reads, write_record

LSB = 1.0 / 64
CODES = [36, 27, 44, 4, 59, 13, 50, 22]


def centre(code):
    return (code - 31.5) * LSB


def test_code_errors_are_zero_for_an_ideal_pipeline():
    rows = convert.code_errors(ideal_reads(CODES), [centre(code) for code in CODES] + [0, 0],
                               warmup=2, measured=6)
    assert [(ideal, code) for _, ideal, code in rows] == [(code, code) for code in CODES[2:]]


def test_a_short_record_fails():
    with pytest.raises(ValueError):
        convert.code_errors(ideal_reads(CODES[:3]), [0.0] * 5, warmup=1, measured=3)


def test_no_rows_cannot_be_judged():
    with pytest.raises(ValueError):
        convert.worst_error([])


def bench_record(folder, errors, levels=None):
    """A convert record of 19 samples whose samples 5 and 12 are off by the given errors."""
    codes = [(7 * sample + 20) % 60 + 2 for sample in range(19)]
    inputs = [centre(code) for code in codes] + [0.0, 0.0]
    inputs[5] = centre(codes[5] - errors[0])
    inputs[12] = centre(codes[12] - errors[1])
    write_record(folder / "convert.txt", ideal_reads(codes), inputs, levels=levels)


def figures(text):
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line)


@pytest.mark.parametrize("errors", [(+3, -1), (-1, +3), (-3, +1), (+1, -3)])
def test_the_post_script_prints_the_worst_error_in_either_order(tmp_path, capsys, errors):
    bench_record(tmp_path, errors)
    convert.main(str(tmp_path))
    printed = figures(capsys.readouterr().out)
    assert printed["max_code_error_lsb"] == "3"
    assert printed["undecided_outputs"] == "0"


def test_an_undecided_latch_that_is_read_is_counted(tmp_path, capsys):
    # edge 9 reads sample 7; the array that p does not select is the one read
    reads = ideal_reads([(7 * sample + 20) % 60 + 2 for sample in range(19)])
    read_array = "fb" if reads[9]["p"] else "fa"
    idle_array = "fa" if read_array == "fb" else "fb"
    bench_record(tmp_path, (0, 0), levels={(9, f"{read_array}4"): 0.9, (9, f"{idle_array}4"): 0.9})
    convert.main(str(tmp_path))
    out = capsys.readouterr().out
    assert figures(out)["undecided_outputs"] == "1"
    assert f"sample  7: undecided {read_array}4" in out


def test_an_undecided_coarse_bit_counts_for_the_next_edge(tmp_path, capsys):
    bench_record(tmp_path, (0, 0), levels={(8, "c2"): 1.0})
    convert.main(str(tmp_path))
    out = capsys.readouterr().out
    assert figures(out)["undecided_outputs"] == "1"
    assert "sample  7: undecided c2" in out


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(OSError):
        convert.main(str(tmp_path))


@pytest.mark.parametrize("damage", ["truncate", "garble", "empty"])
def test_a_garbled_record_fails(tmp_path, damage):
    bench_record(tmp_path, (0, 0))
    path = tmp_path / "convert.txt"
    lines = path.read_text().splitlines()
    if damage == "truncate":
        lines = lines[:len(lines) // 2]
    elif damage == "garble":
        lines[40] = lines[40].replace("e", "x", 3)
    else:
        lines = []
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        convert.main(str(tmp_path))


@pytest.mark.parametrize("present", [False, True])
def test_the_post_script_exits_nonzero_without_a_good_record(tmp_path, present):
    if present:
        (tmp_path / "convert.txt").write_text("0 1 0\n")
    root = pathlib.Path(__file__).parents[1]
    result = subprocess.run([sys.executable, "-m", "twostep.convert"], env={"SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True, cwd=root)
    assert result.returncode == 1
    assert "max_code_error_lsb" not in result.stdout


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
        level["fa3"] = 0.8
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
    assert reads[0]["undecided"]["fine_a"] == ["fa3"] and reads[0]["undecided"]["fine_b"] == []
    assert inputs[0] == pytest.approx(0.2)
