import pytest

from twostep import ladder

LSB = 1.0 / 64


def hold_record(gain, level=0.26):
    """Two holds of each sign: the held difference is gain times the input at the hold start."""
    time, columns = [], {name: [] for name in ladder.FRONT_END}
    for step in range(0, 1000):
        moment = step * 0.1e-9
        applied = level if moment < 50e-9 else -level
        phase = moment % 25e-9
        holding = 8e-9 <= phase < 20e-9
        held = gain * (level if moment < 58e-9 else -level)
        time.append(moment)
        columns["inp"].append(1 + applied / 2)
        columns["inn"].append(1 - applied / 2)
        columns["vhp"].append(0.75 + held / 2)
        columns["vhn"].append(0.75 - held / 2)
        columns["hld"].append(1.8 if holding else 0.0)
    return time, columns


def test_front_end_gain_is_the_held_slope():
    assert ladder.front_end_gain(*hold_record(0.84)) == pytest.approx(0.84, rel=1e-3)
    assert ladder.front_end_gain(*hold_record(0.42)) == pytest.approx(0.42, rel=1e-3)


def test_front_end_gain_needs_both_signs():
    time, columns = hold_record(0.84)
    columns["inp"] = [1.13] * len(time)
    columns["inn"] = [0.87] * len(time)
    with pytest.raises(ValueError):
        ladder.front_end_gain(time, columns)


def ideal_rows(gain, offset_step=0.5, gain_step=0.5, switch_drop=0.0005):
    """Points of an ideal ladder: OFFSET moves VCMR, GAIN widens the T1 .. T63 span."""
    lsb = gain * LSB
    rows = []
    for sweep in (0, 1):
        for index in range(16):
            code = index - 8
            shift = offset_step * code if sweep == 0 else 0.0
            span = 62 + (gain_step * code if sweep == 1 else 0.0)
            vcmr = 0.75 - shift * lsb
            rows.append({"sweep": sweep, "index": index, "vcmr": vcmr,
                         "t1": 0.75 - span / 2 * lsb, "t63": 0.75 + span / 2 * lsb,
                         "refp": 1.25, "refn": 0.25,
                         "top_switch": 1.25 - switch_drop, "bottom_switch": 0.25 + switch_drop / 2})
    return rows


def test_trim_figures_of_an_ideal_ladder():
    figures = ladder.trim_figures(ideal_rows(0.84), 0.84)
    assert figures["trim_offset_step_min_lsb"] == pytest.approx(0.5)
    assert figures["trim_offset_step_max_lsb"] == pytest.approx(0.5)
    assert figures["trim_offset_range_lsb"] == pytest.approx(7.5)
    assert figures["trim_gain_step_min_lsb"] == pytest.approx(0.5)
    assert figures["trim_gain_range_lsb"] == pytest.approx(7.5)
    assert figures["trim_mid_gain_error_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert figures["trim_switch_ratio_pct"] == pytest.approx(0.05)


def test_a_wrong_gain_scales_every_step():
    figures = ladder.trim_figures(ideal_rows(0.84), 0.42)
    assert figures["trim_offset_step_max_lsb"] == pytest.approx(1.0)


def test_offset_moves_thresholds_up():
    figures = ladder.trim_figures(ideal_rows(0.84, offset_step=-0.5), 0.84)
    assert figures["trim_offset_range_lsb"] == pytest.approx(-7.5)


def test_the_worst_switch_is_taken_from_either_end():
    rows = ideal_rows(0.84)
    for row in rows:
        row["top_switch"], row["bottom_switch"] = 1.25 - 0.0002, 0.25 + 0.0008
    assert ladder.trim_figures(rows, 0.84)["trim_switch_ratio_pct"] == pytest.approx(0.08)


def test_a_missing_code_fails():
    with pytest.raises(ValueError):
        ladder.trim_figures(ideal_rows(0.84)[:-1], 0.84)


def test_garbled_points_fail(tmp_path):
    path = tmp_path / "points.txt"
    path.write_text(" ".join(ladder.COLUMNS) + "\n0 1 0.3\n")
    with pytest.raises(ValueError):
        ladder.read_points(str(path))
