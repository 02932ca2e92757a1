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


def test_the_held_difference_is_read_before_the_trkh_edge_kicks_it(tmp_path):
    supply = 1.8
    names = fine_offset.VECTORS
    held = 0.02
    rows = []
    for time in (0.0, 9.9e-9, 10.1e-9, 19.9e-9, 19.95e-9, 20.05e-9, 20.1e-9, 21e-9, 39.9e-9, 40.1e-9, 45e-9):
        level = {name: 0.0 for name in names}
        level["stb"] = supply if 10e-9 < time < 12e-9 or time > 40e-9 else 0.0
        level["trkh"] = supply if time < 20e-9 else 0.0
        kick = 0.02 if 19.92e-9 < time < 20.2e-9 else 0.0
        level["vhp"] = 0.75 + held / 2 + kick
        level["vhn"] = 0.75 - held / 2
        level["vcmr"] = 0.75
        for j in fine_offset.PREAMPS:
            level[f"r{j}"] = 0.75
            level[f"op{j}"] = 0.6
            level[f"on{j}"] = 0.6
        rows.append(" ".join(f"{time:e} {level[name]:e}" for name in names))
    path = tmp_path / "fine_offset.txt"
    path.write_text("\n".join(rows) + "\n")
    time, columns = waveform.read_wrdata(str(path), names)
    (level, points), = fine_offset.conversions(time, columns)
    assert points[0][0] == pytest.approx(held)


def test_a_garbled_record_fails(tmp_path):
    path = tmp_path / "fine_offset.txt"
    path.write_text("0 0.1 x\n")
    with pytest.raises(waveform.WaveformError):
        waveform.read_wrdata(str(path), fine_offset.VECTORS)


NETLIST = """* two preamplifier loads of a drawn array
.subckt fine_array vdd pgate vss
X6 vdd pgate xp0 vdd sky130_fd_pr__pfet_01v8 w=4 l=1
X7 xn0 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
X8 xn0 pgate
+ vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
X9 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
X10 xp0 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1
.ends
.subckt latch xp0 pgate vdd
X1 xp0 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
.ends
"""


def every_load():
    return "".join(f"X{20 + 2 * j} vdd pgate xp{j} vdd sky130_fd_pr__pfet_01v8 w=4 l=1\n"
                   f"X{21 + 2 * j} xn{j} pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1\n"
                   for j in fine_offset.PREAMPS)


def test_load_sources_are_found_in_either_orientation_and_split():
    text = NETLIST.replace(".ends\n", every_load() + ".ends\n", 1)
    loads = fine_offset.load_sources(text)
    assert loads["x6"] == (0, "p")
    assert loads["x7"] == (0, "n")
    assert loads["x8"] == (0, "n")
    assert "x9" not in loads and "x10" not in loads and "x1" not in loads
    assert len(loads) == 25


def test_a_missing_load_source_fails():
    with pytest.raises(fine_offset.MeasureError):
        fine_offset.load_sources(NETLIST)


SHOW = """loads at 6.4965E-07
 BSIM4v5: Berkeley Short Channel IGFET Model-4
     device m.xarray.x6.msky130_f m.xarray.x7.msky130_f m.xlatch0.x1.msky13
      model xarray.x6:pshort_mode xarray.x7:pshort_mode xlatch0.x1:pshort_m
        vds             -0.45               0.30               0.1
      vdsat              0.16               0.16               0.1
loads at 6.9965E-07
 BSIM4v5: Berkeley Short Channel IGFET Model-4
     device m.xarray.x6.msky130_f m.xarray.x7.msky130_f
        vds              0.20               0.25
      vdsat              0.16               0.16
"""


def test_shown_devices_read_each_block():
    shown = fine_offset.shown_devices(SHOW)
    assert [when for when, _ in shown] == pytest.approx([649.65e-9, 699.65e-9])
    assert shown[0][1]["x6"] == pytest.approx((-0.45, 0.16))
    assert shown[1][1]["x7"] == pytest.approx((0.25, 0.16))
    assert "xlatch0" not in shown[0][1]


def test_a_garbled_show_block_fails():
    with pytest.raises(fine_offset.MeasureError):
        fine_offset.shown_devices(SHOW.replace("0.30               0.1", "0.30"))


def test_at_balance_interpolates_to_zero_residue():
    assert fine_offset.at_balance([(-LSB, 0.1), (LSB, 0.3)]) == pytest.approx(0.2)
    assert fine_offset.at_balance([(LSB, 0.3), (-LSB, 0.1), (3 * LSB, 0.9)]) == pytest.approx(0.2)
    assert fine_offset.at_balance([(2 * LSB, 0.5), (LSB, 0.3)]) == pytest.approx(0.3)
    with pytest.raises(fine_offset.MeasureError):
        fine_offset.at_balance([])


@pytest.mark.parametrize("weak", ["low", "high"])
def test_load_margin_takes_each_side_at_its_threshold(weak):
    loads = {f"l{j}{side}": (j, side) for j in fine_offset.PREAMPS for side in "pn"}
    found, strobes, shown = [], [], []
    for index, (level, residue) in enumerate([("mid", 0.0), ("low", -1.0), ("low", 1.0), ("high", -1.0),
                                              ("high", 1.0)]):
        strobe = (index + 1) * 50e-9
        found.append((level, [(residue * LSB, 0.0)] * 11))
        strobes.append(strobe)
        devices = {}
        for name, (j, side) in loads.items():
            margin = 0.2 + residue * (0.05 if side == "p" else -0.05)
            if level == weak and (j, side) == (4, "n"):
                margin -= 0.15
            devices[name] = (-(margin + 0.16) if side == "p" else margin + 0.16, 0.16)
        shown.append((strobe - 0.55e-9, devices))
    margins = fine_offset.load_margin(found, strobes, shown, loads)
    worst = {level: min(values, key=lambda value: value[2]) for level, values in margins.items()}
    assert worst[weak] == (4, "n", pytest.approx(0.05))
    other = "high" if weak == "low" else "low"
    assert worst[other][2] == pytest.approx(0.2)


def test_load_margin_fails_without_readings_or_with_a_missing_device():
    loads = {"l0p": (0, "p")}
    found = [("low", [(0.0, 0.0)] * 11), ("high", [(0.0, 0.0)] * 11)]
    strobes = [50e-9, 100e-9]
    with pytest.raises(fine_offset.MeasureError):
        fine_offset.load_margin(found, strobes, [], loads)
    with pytest.raises(fine_offset.MeasureError):
        fine_offset.load_margin(found, strobes, [(49.5e-9, {}), (99.5e-9, {})], loads)


def test_an_unknown_argument_fails_before_reading():
    with pytest.raises(ValueError):
        fine_offset.main(["--residual"])
