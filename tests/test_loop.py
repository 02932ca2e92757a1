import pytest

from twostep import loop


def one_pole_two_pole(gain, first_pole, second_pole, frequencies):
    return [gain / ((1 + 1j * f / first_pole) * (1 + 1j * f / second_pole)) for f in frequencies]


FREQUENCIES = [10 ** (3 + step / 40) for step in range(7 * 40 + 1)]


def test_closed_loop_gives_back_the_loop_gain():
    loop_gain = one_pole_two_pole(100.0, 1e5, 1e7, FREQUENCIES)
    closed = [value / (1 + value) for value in loop_gain]
    for recovered, original in zip(loop.loop_from_closed(closed), loop_gain):
        assert abs(recovered - original) < 1e-9 * abs(original)


def test_margin_of_a_two_pole_loop():
    # T = 100 / ((1 + jf/0.1 MHz)(1 + jf/10 MHz)) falls through 1 at 7.86 MHz with 52.6 deg
    unity, margin = loop.phase_margin(FREQUENCIES, one_pole_two_pole(100.0, 1e5, 1e7, FREQUENCIES))
    assert unity == pytest.approx(7.86e6, rel=0.01)
    assert margin == pytest.approx(52.56, abs=0.3)


def test_a_wider_second_pole_gives_more_margin():
    _, narrow = loop.phase_margin(FREQUENCIES, one_pole_two_pole(100.0, 1e5, 1e7, FREQUENCIES))
    _, wide = loop.phase_margin(FREQUENCIES, one_pole_two_pole(100.0, 1e5, 1e8, FREQUENCIES))
    assert wide > narrow + 30


def test_an_inverted_loop_has_a_negative_margin():
    inverted = [-value for value in one_pole_two_pole(100.0, 1e5, 1e8, FREQUENCIES)]
    _, margin = loop.phase_margin(FREQUENCIES, inverted)
    assert margin < -60


def test_a_loop_below_unity_fails():
    with pytest.raises(ValueError):
        loop.phase_margin(FREQUENCIES, one_pole_two_pole(0.5, 1e5, 1e8, FREQUENCIES))


def test_empty_record_fails():
    with pytest.raises(ValueError):
        loop.phase_margin([], [])


def test_bias_loop_gain():
    assert loop.bias_loop_gain(2.0, 1.0) == pytest.approx(0.5)
    assert loop.bias_loop_gain(1.0, 2.0) == pytest.approx(-1.0)
    with pytest.raises(ValueError):
        loop.bias_loop_gain(0.0, 1.0)


def test_complex_columns_read_pairs(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("1e3 0.5 1e3 -0.25\n1e4 0.4 1e4 -0.3\n")
    frequency, values = loop.complex_columns(str(path), ["h"])
    assert frequency == [1e3, 1e4]
    assert values["h"][0] == complex(0.5, -0.25)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("1e3 0.5 1e3\n")
    with pytest.raises(ValueError):
        loop.complex_columns(str(path), ["h"])
