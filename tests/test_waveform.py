import pytest

from twostep import waveform


def write(tmp_path, text):
    path = tmp_path / "record.txt"
    path.write_text(text)
    return path


def test_read_wrdata_pairs_columns(tmp_path):
    path = write(tmp_path, "0 1 0 2\n1e-9 3 1e-9 4\n")
    time, columns = waveform.read_wrdata(path, ["a", "b"])
    assert time == [0.0, 1e-9]
    assert columns == {"a": [1.0, 3.0], "b": [2.0, 4.0]}


@pytest.mark.parametrize("text", ["", "0 1 0\n1 2 1\n", "0 1 0 x\n1 2 1 3\n", "0 1 0 nan\n1 2 1 3\n",
                                  "1 1 1 1\n0 1 0 1\n"])
def test_read_wrdata_rejects_bad_records(tmp_path, text):
    with pytest.raises(waveform.WaveformError):
        waveform.read_wrdata(write(tmp_path, text), ["a", "b"])


def test_read_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        waveform.read_wrdata(tmp_path / "absent.txt", ["a"])


def test_crossings_tell_rising_from_falling():
    time = [0, 1, 2, 3, 4]
    values = [0, 2, 2, 0, 0]
    assert waveform.crossings(time, values, 1, rising=True) == [0.5]
    assert waveform.crossings(time, values, 1, rising=False) == [2.5]


def test_value_at_interpolates_and_refuses_outside():
    assert waveform.value_at([0, 2], [0, 4], 0.5) == 1
    with pytest.raises(waveform.WaveformError):
        waveform.value_at([0, 2], [0, 4], 3)


def test_logic_at_takes_half_the_supply():
    time = [0, 1]
    assert waveform.logic_at(time, [1.7, 1.7], 0.5, 1.8) == 1
    assert waveform.logic_at(time, [0.1, 0.1], 0.5, 1.8) == 0
    assert waveform.logic_at(time, [0.95, 0.95], 0.5, 1.8) == 1
    assert waveform.logic_at(time, [0.85, 0.85], 0.5, 1.8) == 0


def test_undecided_marks_the_middle_band():
    time = [0, 1]
    assert waveform.undecided(time, [0.9, 0.9], 0.5, 1.8)
    assert not waveform.undecided(time, [1.7, 1.7], 0.5, 1.8)
    assert not waveform.undecided(time, [0.1, 0.1], 0.5, 1.8)
