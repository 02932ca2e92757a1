import os
import subprocess
import sys

import pytest

from twostep import fine_ab, fine_offset, waveform

LSB = fine_offset.INTERNAL_LSB
PERIOD = 50e-9
EDGE = 0.1e-9
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# held levels in LSB, the first conversion a warm-up as in the testbench
SWEEP = [-7] + list(range(-7, 14, 2))


def flat(offsets):
    return [offsets.get(j, 0.0) for j in fine_offset.PREAMPS]


def signals(offsets_a, offsets_b, gains=(10.0, 12.0), periods=len(SWEEP)):
    """Step functions of every recorded node as lists of (change time, value)."""
    supply = 1.8
    steps = {name: [] for name in fine_ab.VECTORS}

    # sample on each fall of trkh, strobe at the end of each period
    steps["stb"].append((0.0, 0.0))
    steps["trkh"].append((0.0, supply))
    for period in range(periods):
        start = period * PERIOD
        steps["trkh"] += [(start + 25.35e-9, 0.0), (start + PERIOD + 0.65e-9, supply)]
        steps["stb"] += [(start + PERIOD + 0.15e-9, supply), (start + PERIOD + 12.65e-9, 0.0)]

    # place the lines at -1 to +9 LSB about vcmr, the middle level
    steps["vcmr"].append((0.0, 0.75))
    for j in fine_offset.PREAMPS:
        steps[f"r{j}"].append((0.0, 0.75 + (j - 1) * LSB))

    # step the held input and the preamplifier outputs
    for array, offsets, gain in (("a", offsets_a, gains[0]), ("b", offsets_b, gains[1])):
        held_p, held_n = fine_ab.ARRAYS[array][0]
        out_p, out_n = fine_ab.ARRAYS[array][1]
        steps[held_p].append((0.0, 0.75))
        steps[held_n].append((0.0, 0.75))
        for j in fine_offset.PREAMPS:
            steps[f"{out_p}{j}"].append((0.0, 0.6))
            steps[f"{out_n}{j}"].append((0.0, 0.6))
        for period, level in enumerate(SWEEP[:periods]):
            start = period * PERIOD
            held = level * LSB
            steps[held_p].append((start + 12.5e-9, 0.75 + held / 2))
            steps[held_n].append((start + 12.5e-9, 0.75 - held / 2))
            for j in fine_offset.PREAMPS:
                output = gain * (held - (j - 1) * LSB + offsets[j] * LSB)
                steps[f"{out_p}{j}"].append((start + 30e-9, 0.6 + output / 2))
                steps[f"{out_n}{j}"].append((start + 30e-9, 0.6 - output / 2))
    return steps, periods * PERIOD + 20e-9


def level_at(changes, when):
    value = changes[0][1]
    for time, level in changes:
        if time <= when:
            value = level
    return value


def write_record(path, offsets_a, offsets_b, **options):
    """A wrdata record whose edges take 0.1 ns, so interpolation between rows is exact."""
    steps, end = signals(offsets_a, offsets_b, **options)
    times = {0.0, end}
    for changes in steps.values():
        for time, _ in changes[1:]:
            times.update((time - EDGE / 2, time + EDGE / 2))
    rows = []
    for time in sorted(times):
        rows.append(" ".join(f"{time:.6e} {level_at(steps[name], time):.9e}" for name in fine_ab.VECTORS))
    path.write_text("\n".join(rows) + "\n")
    return path


def measured(path):
    time, columns = waveform.read_wrdata(str(path), fine_ab.VECTORS)
    return {array: fine_ab.array_fit(time, columns, array)[1] for array in fine_ab.ARRAYS}


def run_main(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "twostep.fine_ab"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def figure(output):
    lines = [line for line in output.splitlines() if line.startswith("ab_difference_lsb = ")]
    assert len(lines) == 1, output
    return float(lines[0].split("=")[1])


def test_offsets_and_difference_from_a_record(tmp_path):
    offsets_a = flat({3: 0.1})
    offsets_b = flat({3: 0.3, 7: -0.05})
    path = write_record(tmp_path / "fine_ab.txt", offsets_a, offsets_b)
    print(f"record of {len(path.read_text().splitlines())} rows")

    found = measured(path)
    assert found["a"] == pytest.approx(offsets_a, abs=1e-6)
    assert found["b"] == pytest.approx(offsets_b, abs=1e-6)

    worst, where = fine_ab.difference(found["a"], found["b"])
    assert worst == pytest.approx(0.2, abs=1e-6)
    assert where == 3


def test_main_prints_the_figure(tmp_path):
    write_record(tmp_path / "fine_ab.txt", flat({5: -0.04}), flat({5: 0.08}))
    result = run_main(tmp_path)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout) == pytest.approx(0.12, abs=1e-4)
    assert "worst at preamplifier 5" in result.stdout


@pytest.mark.parametrize("sign", [1, -1])
def test_the_worst_preamplifier_wins_in_either_order(sign):
    offsets_a = flat({2: sign * 0.15, 8: 0.0})
    offsets_b = flat({2: 0.0, 8: sign * 0.12})
    worst, where = fine_ab.difference(offsets_a, offsets_b)
    assert worst == pytest.approx(0.15)
    assert where == 2

    worst, where = fine_ab.difference(offsets_b, offsets_a)
    assert worst == pytest.approx(0.15)
    assert where == 2

    later = flat({2: sign * 0.12, 8: -sign * 0.15})
    worst, where = fine_ab.difference(later, flat({}))
    assert worst == pytest.approx(0.15)
    assert where == 8


def test_the_worst_preamplifier_wins_through_the_record(tmp_path):
    write_record(tmp_path / "fine_ab.txt", flat({1: 0.17, 9: -0.02}), flat({1: 0.05, 9: 0.19}))
    result = run_main(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout) == pytest.approx(0.21, abs=1e-4)
    assert "worst at preamplifier 9" in result.stdout


def test_a_missing_record_fails(tmp_path):
    result = run_main(tmp_path)
    assert result.returncode != 0
    assert "ab_difference_lsb" not in result.stdout


def test_a_garbled_record_fails(tmp_path):
    path = write_record(tmp_path / "fine_ab.txt", flat({}), flat({}))
    lines = path.read_text().splitlines()
    lines[40] = lines[40].rsplit(" ", 1)[0] + " nan"
    path.write_text("\n".join(lines) + "\n")
    result = run_main(tmp_path)
    assert result.returncode != 0
    assert "ab_difference_lsb" not in result.stdout

    path.write_text("0 0.1 x\n")
    result = run_main(tmp_path)
    assert result.returncode != 0
    assert "ab_difference_lsb" not in result.stdout


def test_a_short_record_fails(tmp_path):
    write_record(tmp_path / "fine_ab.txt", flat({}), flat({}), periods=len(SWEEP) - 3)
    result = run_main(tmp_path)
    assert result.returncode != 0
    assert "ab_difference_lsb" not in result.stdout
    assert "conversions" in result.stderr


def test_a_falling_preamplifier_fails(tmp_path):
    write_record(tmp_path / "fine_ab.txt", flat({}), flat({}), gains=(10.0, -12.0))
    result = run_main(tmp_path)
    assert result.returncode != 0
    assert "ab_difference_lsb" not in result.stdout


def test_an_array_without_every_offset_fails():
    with pytest.raises(fine_offset.MeasureError):
        fine_ab.difference(flat({})[:10], flat({}))
    with pytest.raises(fine_offset.MeasureError):
        fine_ab.difference(flat({3: float("nan")}), flat({}))
