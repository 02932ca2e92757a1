import pytest

from twostep import extraction

# Three fingers of one pair device, the middle one drawn with drain and source swapped,
# one finger on another gate, a MIM capacitor, a resistor and the couplings
MAGIC = """* cell, extracted by Magic
.subckt cell a b out vdd vss
X0 out a tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.435 pd=3.29 as=0.87 ps=6.58 w=3 l=0.4
X1 tail a out vss sky130_fd_pr__nfet_01v8_lvt ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.4
X2 out a tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.435 pd=3.29 as=0.87 ps=6.58 w=3 l=0.4
X3 out b tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.435 pd=3.29 as=0.87 ps=6.58 w=3 l=0.4
X4 out vdd sky130_fd_pr__cap_mim_m3_1 l=7.07 w=7.07
X5 a tail vss sky130_fd_pr__res_high_po_0p35 l=3.7
C0 a b 4.5e-17
C1 out vss 1.2e-15
C2 a tail
+ 3.0e-16
Rfloat0 well 0 1e15
.ends cell
"""


def merged_text():
    netlist = extraction.parse(MAGIC)
    return extraction.write(netlist, extraction.merge(netlist))


def differences(text):
    return extraction.compare(extraction.parse(MAGIC), extraction.parse(text))


def test_parallel_fingers_merge_into_one_instance():
    netlist = extraction.parse(MAGIC)
    merged = extraction.merge(netlist)
    counts = sorted(count for _, count, _ in merged)
    assert counts == [1, 3]

    # Junctions are oriented on the first finger's drain, then averaged over the group
    first, count, junctions = next(item for item in merged if item[1] == 3)
    assert (first.drain, first.source) == ("out", "tail")
    assert junctions["ad"] == pytest.approx((0.435 + 0.435 + 0.435) / 3)
    assert junctions["as"] == pytest.approx((0.87 + 0.435 + 0.87) / 3)
    assert junctions["ps"] == pytest.approx((6.58 + 3.29 + 6.58) / 3)

    text = merged_text()
    assert "m=3 mult=3" in text
    assert "Rfloat0 well 0" in text
    assert differences(text) == []


def test_dropped_small_coupling_fails():
    text = merged_text()
    assert "C0 a b" in text
    changed = "\n".join(line for line in text.splitlines() if not line.startswith("C0 "))
    found = differences(changed)
    assert len(found) == 1
    assert "capacitance a to b" in found[0]


def test_capacitance_tolerance_is_a_tenth_of_a_percent():
    text = merged_text()
    assert differences(text.replace("C1 out vss 1.2e-15", "C1 out vss 1.2005e-15")) == []
    assert differences(text.replace("C1 out vss 1.2e-15", "C1 out vss 1.2018e-15")) != []
    assert differences(text.replace("C1 out vss 1.2e-15", "C1 out vss 2.4e-15")) != []


def test_changed_device_size_fails():
    text = merged_text()
    assert differences(text.replace("w=3 l=0.4 m=3", "w=3.5 l=0.4 m=3")) != []
    assert differences(text.replace("w=3 l=0.4 m=3", "w=3 l=0.5 m=3")) != []
    assert differences(text.replace("l=7.07 w=7.07", "l=7.07 w=7")) != []


def test_changed_nets_fail():
    text = merged_text()
    moved = [line.replace(" a tail vss ", " b tail vss ") if "m=3" in line else line for line in text.splitlines()]
    found = differences("\n".join(moved))
    assert any("gate a" in line for line in found)
    assert any("gate b" in line for line in found)
    assert differences(text.replace("sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__nfet_01v8")) != []


def test_changed_multiplicity_fails():
    text = merged_text()
    assert differences(text.replace("m=3 mult=3", "m=2 mult=2")) != []
    assert differences(text.replace("m=3 mult=3", "m=3")) != []


def test_changed_junction_fails():
    lines = merged_text().splitlines()
    changed = [line.replace("ad=0.435", "ad=0.87") if "m=3" in line else line for line in lines]
    assert differences("\n".join(changed)) != []


def test_garbled_input_fails():
    with pytest.raises(extraction.ExtractionError):
        extraction.parse(MAGIC.replace("X3 out b tail vss", "X3 out b tail"))
    with pytest.raises(extraction.ExtractionError):
        extraction.parse(MAGIC.replace("C1 out vss 1.2e-15", "C1 out vss one"))
    with pytest.raises(extraction.ExtractionError):
        extraction.parse(MAGIC.replace(".ends cell\n", ""))
    with pytest.raises(extraction.ExtractionError):
        extraction.parse(MAGIC.replace("w=3 l=0.4", "l=0.4"))
    with pytest.raises(extraction.ExtractionError):
        extraction.parse(MAGIC.replace("sky130_fd_pr__cap_mim_m3_1", "cap_unit"))
    with pytest.raises(extraction.ExtractionError):
        extraction.parse("")


def test_main_writes_a_matching_netlist(tmp_path, capsys):
    source = tmp_path / "cell.spice"
    source.write_text(MAGIC)
    target = tmp_path / "merged" / "cell.spice"
    extraction.main(["extraction", str(source), str(target)])
    assert "m=3 mult=3" in target.read_text()
    assert "agree" in capsys.readouterr().out


def test_main_fails_on_missing_or_garbled_input(tmp_path):
    stale = tmp_path / "out.spice"
    stale.write_text("* last build\n")
    with pytest.raises(OSError):
        extraction.main(["extraction", str(tmp_path / "none.spice"), str(stale)])
    assert not stale.exists()
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(MAGIC.replace("C0 a b 4.5e-17", "C0 a b"))
    with pytest.raises(extraction.ExtractionError):
        extraction.main(["extraction", str(garbled), str(tmp_path / "out.spice")])
    assert not (tmp_path / "out.spice").exists()


def test_main_removes_an_output_that_differs(tmp_path, monkeypatch):
    source = tmp_path / "cell.spice"
    source.write_text(MAGIC)
    target = tmp_path / "out.spice"
    original = extraction.write
    monkeypatch.setattr(extraction, "write",
                        lambda netlist, merged: original(netlist, merged).replace("C0 a b 4.5e-17\n", ""))
    with pytest.raises(extraction.ExtractionError):
        extraction.main(["extraction", str(source), str(target)])
    assert not target.exists()
