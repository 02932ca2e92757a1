import pytest

from twostep import coarse

SAMPLES = [(1, 1), (0, -1), (1, 1), (1, -1), (0, 1), (0, -1)]


def decisions(flip=None):
    """Clock edges every 25 ns from 1 ns; each comparator shows its expected decision after each edge."""
    time, columns = [], {name: [] for name in coarse.DECISIONS}
    for step in range(int(160e-9 / 0.1e-9)):
        moment = step * 0.1e-9
        sample = max(0, int((moment - 4e-9) // 25e-9))
        sample = min(sample, len(SAMPLES) - 1)
        top, sign = SAMPLES[sample]
        decided = int((moment - 1e-9) // 25e-9) - 1
        time.append(moment)
        columns["top"].append(top)
        columns["sign"].append(sign)
        columns["clk"].append(1.8 if (moment - 1e-9) % 25e-9 < 12.5e-9 and moment > 1e-9 else 0.0)
        for comparator in range(1, 8):
            if decided >= 0:
                level = coarse.expected(*(SAMPLES[decided][0], SAMPLES[decided][1] > 0), comparator)
                if flip == (decided, comparator):
                    level = 1 - level
            else:
                level = 0
            columns[f"cd{comparator}"].append(1.8 * level)
        for name in ("cp1", "cn1", "cp7", "cn7"):
            columns[name].append(1.0)
    return time, columns


def test_expected_decisions():
    assert [coarse.expected(True, True, m) for m in range(1, 8)] == [1] * 7
    assert [coarse.expected(True, False, m) for m in range(1, 8)] == [1] * 6 + [0]
    assert [coarse.expected(False, True, m) for m in range(1, 8)] == [1] + [0] * 6
    assert [coarse.expected(False, False, m) for m in range(1, 8)] == [0] * 7


def test_right_decisions_give_no_error():
    errors, judged = coarse.decision_errors(*decisions())
    assert errors == 0
    assert judged >= 3


def test_one_wrong_decision_is_counted():
    errors, _ = coarse.decision_errors(*decisions(flip=(3, 7)))
    assert errors == 1


def test_a_record_without_clock_fails():
    time, columns = decisions()
    columns["clk"] = [0.0] * len(time)
    with pytest.raises(ValueError):
        coarse.decision_errors(time, columns)


def gates(tap_gate_peak, lift_peak):
    columns = {name: [0.75, 0.75] for name in coarse.GATES}
    columns["t8"] = [0.435, 0.435]
    columns["cgate_cm"] = [0.0, tap_gate_peak]
    columns["xcoarse_driver.boost_cm"] = [1.8, lift_peak]
    columns["xcoarse_driver.turn_cm"] = [1.8, 0.75]
    return columns


def test_gate_stress_takes_the_lower_side_of_the_channel():
    worst, where = coarse.worst_gate_voltage(gates(2.3, 2.0))
    assert worst == pytest.approx(2.3 - 0.435)
    assert where == "tap switch of comparator 1"


def test_gate_stress_sees_the_lift_pmos():
    worst, where = coarse.worst_gate_voltage(gates(1.5, 2.9))
    assert worst == pytest.approx(2.9 - 0.75)
    assert "lift PMOS" in where
