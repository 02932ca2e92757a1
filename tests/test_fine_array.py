import pytest

from twostep import fine_array, waveform

SUPPLY = 1.8


def columns_of(time, **signals):
    """Every record vector at 0 V, with the given ones as functions of time."""
    columns = {name: [0.0] * len(time) for name in fine_array.VECTORS}
    for name, shape in signals.items():
        columns[name] = [shape(when) for when in time]
    return columns


def pulse(start, end):
    return lambda when: SUPPLY if start <= when < end else 0.0


def test_residual_is_the_worst_preamplifier_at_the_end_of_auto_zero():
    time = [k * 1e-9 for k in range(60)]
    signals = {"az_a": pulse(10e-9, 30.5e-9), "inp_source": lambda when: 1.26, "inn_source": lambda when: 0.74}
    for j in fine_array.PREAMPS:
        signals[f"xfine_a.ap{j}"] = lambda when, j=j: 0.9 + (0.002 if j == 4 else 0.0005)
        signals[f"xfine_a.an{j}"] = lambda when: 0.9
    rows = fine_array.autozero_residuals(time, columns_of(time, **signals), SUPPLY)
    assert len(rows) == 1
    when, level, worst = rows[0]
    assert when == pytest.approx(30.5e-9, abs=0.6e-9)
    assert level == pytest.approx(0.52 / fine_array.LSB)
    assert worst == pytest.approx(2.0)


def test_an_auto_zero_that_started_before_the_record_is_left_out():
    time = [k * 1e-9 for k in range(40)]
    columns = columns_of(time, az_a=pulse(-1.0, 10.5e-9))
    with pytest.raises(fine_array.MeasureError):
        fine_array.autozero_residuals(time, columns, SUPPLY)


@pytest.mark.parametrize("deviations", [(0.02, 0.005), (0.005, 0.02)])
def test_recovery_takes_the_worst_reset_in_either_order(deviations):
    time = [k * 0.5e-9 for k in range(500)]
    level = 0.6
    starts = [20e-9, 100e-9, 180e-9]
    ends = [45e-9, 125e-9, 205e-9]

    def node(when):
        if 45e-9 - 1e-9 < when < 45e-9 + 1e-9:
            return level + deviations[0]
        if 125e-9 - 1e-9 < when < 125e-9 + 1e-9:
            return level - deviations[1]
        return level

    values = [node(when) for when in time]
    worst = fine_array.recovery(time, values, starts, starts, ends)
    assert worst == pytest.approx(max(deviations) / level * 100, rel=1e-6)


def test_recovery_without_a_reset_fails():
    time = [0.0, 1e-9]
    with pytest.raises(fine_array.MeasureError):
        fine_array.recovery(time, [0.6, 0.6], [], [], [])


def test_decision_time_and_sign_follow_the_outputs():
    time = [k * 0.01e-9 for k in range(500)]
    strobe = 1e-9

    def falling(when):
        return SUPPLY if when < strobe + 0.6e-9 else SUPPLY - (when - strobe - 0.6e-9) * 4e9

    outp = [SUPPLY] * len(time)
    outn = [max(falling(when), 0.0) for when in time]
    delay, sign = fine_array.decision_time(time, outp, outn, strobe, SUPPLY)
    assert delay == pytest.approx(0.6e-9 + 0.9 / 4e9, abs=0.02e-9)
    assert sign == 1
    delay, sign = fine_array.decision_time(time, outn, outp, strobe, SUPPLY)
    assert sign == -1


def test_an_undecided_latch_gives_none():
    time = [k * 0.1e-9 for k in range(200)]
    assert fine_array.decision_time(time, [SUPPLY] * 200, [SUPPLY] * 200, 1e-9, SUPPLY) is None


def test_residues_are_scaled_by_the_step_between_thresholds():
    step = 0.1
    inputs = [(3.3 - j) * step for j in range(11)]
    decisions = [(1e-9, 1 if value > 0 else -1) for value in inputs]
    found_step, points = fine_array.conversion_points(inputs, decisions)
    assert found_step == pytest.approx(step)
    assert [round(residue, 6) for residue, _, _ in points] == [round(3.3 - j, 6) for j in range(11)]
    assert all(ok for _, _, ok in points)


def test_a_swapped_output_is_flagged():
    inputs = [(3.3 - j) * 0.1 for j in range(11)]
    decisions = [(1e-9, -1 if value > 0 else 1) for value in inputs]
    _, points = fine_array.conversion_points(inputs, decisions)
    assert not any(ok for _, _, ok in points)


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_decision_above_the_floor_in_either_order(order):
    points = [(0.05, 3e-9, True), (0.15, 1.2e-9, True), (0.4, 0.8e-9, True), (-0.12, 1.5e-9, True)][::order]
    assert fine_array.slowest_decision(points) == pytest.approx(1.5e-9)


def test_an_undecided_latch_counts_as_the_window():
    points = [(0.15, None, None), (0.4, 0.8e-9, True)]
    assert fine_array.slowest_decision(points) == pytest.approx(fine_array.DECISION_WINDOW)


def test_slowest_decision_needs_an_input_near_the_floor():
    with pytest.raises(fine_array.MeasureError):
        fine_array.slowest_decision([(0.6, 1e-9, True), (0.9, 0.8e-9, True)])


def test_a_garbled_record_fails(tmp_path):
    path = tmp_path / "fine_array.txt"
    path.write_text("0 1 2\n")
    with pytest.raises(waveform.WaveformError):
        waveform.read_wrdata(str(path), fine_array.VECTORS)
