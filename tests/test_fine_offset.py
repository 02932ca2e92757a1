import pytest

from twostep import fine_offset, waveform

LSB = fine_offset.INTERNAL_LSB


def preamp_rows(gains, offsets_lsb, residues_lsb):
    """One conversion per residue list, every preamplifier linear around its offset."""
    rows = []
    for residues in residues_lsb:
        rows.append([(residue * LSB, gain * (residue + offset) * LSB)
                     for residue, gain, offset in zip(residues, gains, offsets_lsb)])
    return rows


def found_for(levels):
    found = []
    for level, (gains, offsets) in levels.items():
        for row in preamp_rows(gains, offsets, [[-1.0] * 11, [0.0] * 11, [1.0] * 11]):
            found.append((level, row))
    return found


def test_fit_returns_gain_and_offset():
    points = [(x * LSB, 8.0 * (x + 0.2) * LSB) for x in (-1.0, 0.0, 1.0)]
    gain, offset = fine_offset.fit(points)
    assert gain == pytest.approx(8.0)
    assert offset / LSB == pytest.approx(0.2)


def test_fit_rejects_a_falling_output_and_a_single_point():
    with pytest.raises(fine_offset.MeasureError):
        fine_offset.fit([(-LSB, 0.1), (LSB, -0.1)])
    with pytest.raises(fine_offset.MeasureError):
        fine_offset.fit([(0.0, 0.0)])


def test_residual_is_mean_plus_three_sigma():
    offsets = [0.1, -0.1] * 5 + [0.0]
    sigma = (10 * 0.01 / 10) ** 0.5
    assert fine_offset.residual(offsets) == pytest.approx(3 * sigma)
    shifted = [value + 0.05 for value in offsets]
    assert fine_offset.residual(shifted) == pytest.approx(0.05 + 3 * sigma)
    assert fine_offset.residual([-value for value in shifted]) == pytest.approx(0.05 + 3 * sigma)


@pytest.mark.parametrize("worst", ["low", "high"])
def test_summary_picks_the_worst_level_and_gain_change(worst):
    flat = [8.0] * 11
    levels = {
        "mid": (flat, [0.0] * 11),
        "low": ([8.4 if worst == "low" else 8.2] * 11, [0.05] * 11),
        "high": ([8.4 if worst == "high" else 8.2] * 11, [-0.02] * 11),
    }
    spread = [0.1 if j % 2 else -0.1 for j in range(11)]
    levels[worst] = (levels[worst][0], spread)
    results = fine_offset.measure(found_for(levels))
    figures = fine_offset.summary(results)
    assert figures["residual_lsb"] == pytest.approx(fine_offset.residual(spread))
    assert figures[f"residual_{worst}_lsb"] == pytest.approx(figures["residual_lsb"])
    assert figures["gain_min"] == pytest.approx(8.0)
    assert figures["gain_change_pct"] == pytest.approx(5.0)


def test_a_missing_level_fails():
    found = [entry for entry in found_for({"mid": ([8.0] * 11, [0.0] * 11),
                                           "low": ([8.0] * 11, [0.0] * 11)})]
    with pytest.raises(fine_offset.MeasureError):
        fine_offset.measure(found)


def test_conversions_read_residue_and_level(tmp_path):
    supply = 1.8
    names = fine_offset.VECTORS
    held = 0.02
    rows = []
    # one warm-up strobe at 10 ns, the array samples at 20 ns, the measured strobe at 40 ns
    for time in (0.0, 9.9e-9, 10.1e-9, 19.9e-9, 20.1e-9, 39.9e-9, 40.1e-9, 45e-9):
        level = {name: 0.0 for name in names}
        level["stb"] = supply if 10e-9 < time < 12e-9 or time > 40e-9 else 0.0
        level["trkh"] = supply if time < 20e-9 else 0.0
        level["vhp"] = 0.75 + held / 2
        level["vhn"] = 0.75 - held / 2
        level["vcmr"] = 0.75
        for j in fine_offset.PREAMPS:
            level[f"r{j}"] = 0.75 + (j - 1) * LSB
            level[f"op{j}"] = 0.6 + 0.01 * j
            level[f"on{j}"] = 0.6
        rows.append(" ".join(f"{time:e} {level[name]:e}" for name in names))
    path = tmp_path / "fine_offset.txt"
    path.write_text("\n".join(rows) + "\n")
    time, columns = waveform.read_wrdata(str(path), names)
    found = fine_offset.conversions(time, columns)
    assert len(found) == 1
    level, points = found[0]
    assert level == "mid"
    assert points[1][0] == pytest.approx(held)
    assert points[3][0] == pytest.approx(held - 2 * LSB)
    assert points[3][1] == pytest.approx(0.03)


def test_a_garbled_record_fails(tmp_path):
    path = tmp_path / "fine_offset.txt"
    path.write_text("0 0.1 x\n")
    with pytest.raises(waveform.WaveformError):
        waveform.read_wrdata(str(path), fine_offset.VECTORS)
