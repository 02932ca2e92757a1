import struct

import numpy
import pytest

from twostep import stress

NETLIST = """* deck
.subckt inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xr y vss vss sky130_fd_pr__res_high_po_0p35 l=3
.ends inv
.subckt pair in out vdd vss
x1 in mid vdd vss inv
x2 mid out vdd vss inv
.ends pair
vdd vdd 0 1.8
xtop a b vdd 0 pair
.control
xnot a control line
.endc
"""


def write_raw(path, names, rows):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}"
               for index, name in enumerate(names)]
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\nBinary:\n").encode())
        for row in rows:
            handle.write(struct.pack(f"<{len(row)}d", *row))


def test_every_device_maps_to_the_nodes_of_its_instance(tmp_path):
    print("flattening a two-level netlist")
    deck = tmp_path / "run.sp"
    deck.write_text(NETLIST)
    devices = stress.mosfets(stress.read_netlist(str(deck)))
    assert devices == [
        ("xtop.x1.xp", "xtop.mid", "a", "vdd", "vdd"),
        ("xtop.x1.xn", "xtop.mid", "a", "0", "0"),
        ("xtop.x2.xp", "b", "xtop.mid", "vdd", "vdd"),
        ("xtop.x2.xn", "b", "xtop.mid", "0", "0"),
    ]


def test_an_include_of_the_deck_is_read(tmp_path):
    print("following an include")
    (tmp_path / "cells.spice").write_text(NETLIST.split("vdd vdd 0")[0])
    deck = tmp_path / "run.sp"
    deck.write_text(".include /opt/pdk/sky130A/libs.tech/combined/models.spice\n"
                    ".include cells.spice\nxtop a b vdd 0 pair\n")
    assert len(stress.mosfets(stress.read_netlist(str(deck)))) == 4


def test_an_unknown_subcircuit_fails():
    print("an instance of an undefined cell")
    with pytest.raises(ValueError, match="cannot map"):
        stress.mosfets(["xtop a b vdd 0 missing_cell"])


def test_a_wrong_port_count_fails():
    print("an instance with a port too few")
    lines = stress.logical_lines(NETLIST.replace("xtop a b vdd 0 pair", "xtop a b vdd pair"))
    with pytest.raises(ValueError):
        stress.mosfets(lines)


def test_the_rawfile_gives_each_node_its_column(tmp_path):
    print("reading a binary rawfile")
    path = tmp_path / "t.raw"
    write_raw(path, ["time", "v(a)", "v(xtop.mid)"], [[0, 0.1, 0.2], [1e-9, 0.3, 0.4]])
    time, columns, matrix = stress.read_raw(str(path))
    assert list(time) == [0, 1e-9]
    assert matrix[1, columns["xtop.mid"]] == pytest.approx(0.4)


def test_a_truncated_rawfile_fails(tmp_path):
    print("reading a truncated rawfile")
    path = tmp_path / "t.raw"
    write_raw(path, ["time", "v(a)"], [[0, 0.1], [1e-9, 0.3]])
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(ValueError, match="truncated"):
        stress.read_raw(str(path))


def test_a_text_rawfile_fails(tmp_path):
    print("reading an ascii rawfile")
    path = tmp_path / "t.raw"
    path.write_text("Title: x\nFlags: real\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\nValues:\n0 0\n")
    with pytest.raises(ValueError):
        stress.read_raw(str(path))


def scan_case():
    devices = [("m1", "d1", "g1", "0", "0"), ("m2", "d2", "g2", "s2", "0")]
    columns = {"d1": 1, "g1": 2, "d2": 3, "g2": 4, "s2": 5}
    time = numpy.array([0.0, 1.0, 2.0, 3.0])
    matrix = numpy.array([
        [0.0, 0.0, 0.0, 0.0, 0.0, 0.0],
        [1.0, 0.5, 2.0, 1.0, 1.0, 0.0],
        [2.0, 0.2, 0.1, 2.2, 0.1, 0.0],
        [3.0, 9.0, 9.0, 9.0, 9.0, 9.0],
    ])
    matrix[:, 0] = time
    return devices, time, columns, matrix


def test_the_scan_finds_each_device_worst_pair_and_instant():
    print("scanning two devices with known peaks")
    devices, time, columns, matrix = scan_case()
    results, peaks = stress.scan(devices, time, columns, matrix[:3], 0)
    first, second = results
    assert first[1] == pytest.approx(2.0) and first[2] == ("gate", "source") and first[3] == 1.0
    assert second[1] == pytest.approx(2.2) and second[2] == ("drain", "source") and second[3] == 2.0
    assert peaks["g1"] == pytest.approx(2.0)


def test_the_scan_starts_at_the_first_judged_sample():
    print("scanning from the second sample on")
    devices, time, columns, matrix = scan_case()
    results, _ = stress.scan(devices, time[:3], columns, matrix[:3], 2)
    assert results[0][1] == pytest.approx(0.2)
    assert results[1][1] == pytest.approx(2.2)


def test_a_device_on_an_unrecorded_node_fails():
    print("a device whose gate is not in the record")
    devices, time, columns, matrix = scan_case()
    del columns["g2"]
    with pytest.raises(ValueError, match="cannot map m2"):
        stress.scan(devices, time, columns, matrix, 0)


def test_lifted_nodes_are_found_and_each_required_one_must_rise():
    print("finding lifted nodes")
    peaks = {"gate": 1.9, "logic": 1.95, "boost": 2.4}
    assert stress.lifted_nodes(peaks, 1.8, required=["gate"]) == {"gate", "boost"}
    with pytest.raises(ValueError, match="never"):
        stress.lifted_nodes(peaks, 2.0, required=["gate"])
    with pytest.raises(ValueError, match="not in the record"):
        stress.lifted_nodes(peaks, 1.8, required=["absent"])


def test_every_bootstrap_of_the_core_is_required():
    print("checking the list of lifted nodes")
    assert "xcore.xth.gate_p" in stress.REQUIRED_LIFTED
    assert "xcore.cgate_cm" in stress.REQUIRED_LIFTED
    assert "xcore.xfine_b.boost_n_top" in stress.REQUIRED_LIFTED
    assert len(set(stress.REQUIRED_LIFTED)) == 20


def test_figures_take_the_worst_in_either_order():
    print("worst device overall and on lifted nodes")
    low = (("m1", "a", "gate", "0", "0"), 1.5, ("gate", "source"), 0.0)
    high = (("m2", "b", "c", "0", "0"), 2.05, ("drain", "source"), 0.0)
    assert stress.figures([low, high], {"gate"}) == (2.05, 1.5)
    assert stress.figures([high, low], {"gate"}) == (2.05, 1.5)
    with pytest.raises(ValueError):
        stress.figures([high], {"gate"})
    with pytest.raises(ValueError):
        stress.figures([], {"gate"})


def test_a_cell_included_twice_alike_maps_once():
    print("a subcircuit repeated word for word")
    inverter = NETLIST.split(".subckt pair")[0]
    lines = stress.logical_lines(inverter + inverter + "xtop a b vdd 0 inv\n")
    assert len(stress.mosfets(lines)) == 2


def test_a_cell_defined_twice_differently_fails():
    print("a subcircuit repeated with another body")
    inverter = NETLIST.split(".subckt pair")[0]
    lines = stress.logical_lines(inverter + inverter.replace("w=0.84", "w=1.68") + "xtop a b vdd 0 inv\n")
    with pytest.raises(ValueError, match="differently"):
        stress.mosfets(lines)
