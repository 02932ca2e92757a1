import pytest

from twostep import fine_offset, wiring_offset


def test_the_deck_takes_the_header_and_the_view_after_its_title():
    deck = wiring_offset.build_deck("Bench title\nvdd vdd 0 {vdd}\n.end\n", "/h.spice", "/n.spice")
    lines = deck.splitlines()
    assert lines[:4] == ["Bench title", ".include /h.spice", ".include /n.spice", "vdd vdd 0 {vdd}"]


def test_a_bench_without_a_title_fails():
    with pytest.raises(fine_offset.MeasureError):
        wiring_offset.build_deck(".include x\n", "/h", "/n")


@pytest.mark.parametrize("order", ["extracted", "schematic"])
def test_the_largest_difference_is_found_in_either_view(order):
    plain = {"mid": [0.01] * 11, "low": [0.02] * 11, "high": [-0.01] * 11}
    drawn = {level: list(values) for level, values in plain.items()}
    drawn["low"][7] += 0.05
    drawn["high"][2] -= 0.02
    first, second = (drawn, plain) if order == "extracted" else (plain, drawn)
    worst, level, index = wiring_offset.largest_difference(first, second)
    assert worst == pytest.approx(0.05)
    assert (level, index) == ("low", 7)


def test_views_that_do_not_pair_up_fail():
    plain = {"mid": [0.0] * 11, "low": [0.0] * 11}
    with pytest.raises(fine_offset.MeasureError):
        wiring_offset.largest_difference(plain, {"mid": [0.0] * 11})
    with pytest.raises(fine_offset.MeasureError):
        wiring_offset.largest_difference(plain, {"mid": [0.0] * 11, "low": [0.0] * 10})
    with pytest.raises(fine_offset.MeasureError):
        wiring_offset.largest_difference({}, {})


def test_a_failed_simulation_fails(tmp_path):
    with pytest.raises(fine_offset.MeasureError):
        wiring_offset.simulate(str(tmp_path / "run"), "broken deck\nx1 a b nothing\n.end\n")
