"""Offset that the array's wiring adds, from the fine_block bench on the extracted and the schematic array."""

import os
import subprocess
import sys

from . import fine_offset, waveform

BENCH = "benches/fine_block.sp"
SCHEMATIC = "cells/fine_array.spice"
RECORD = "fine_offset.txt"
DONE = "record written"


def build_deck(bench, header, netlist):
    """The bench with the corner's header (models, temperature, supply) and one view of the array."""
    lines = bench.splitlines()
    if not lines or lines[0].startswith((".", "*")):
        raise fine_offset.MeasureError("the bench has no title line")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"


def simulate(folder, deck):
    """Run one deck with ngspice in its own folder and return the path of its record."""
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "run.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    with open(os.path.join(folder, "run.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    with open(os.path.join(folder, "run.log")) as log:
        text = log.read()
    if result.returncode != 0 or DONE not in text:
        raise fine_offset.MeasureError(f"the simulation in {folder} failed (exit {result.returncode})")
    return os.path.join(folder, RECORD)


def offsets(path):
    """{level: offsets in LSB, one per preamplifier} from a fine_block record."""
    time, columns = waveform.read_wrdata(path, fine_offset.VECTORS)
    results = fine_offset.measure(fine_offset.conversions(time, columns))
    return {level: list(values) for level, (_, values) in results.items()}


def largest_difference(extracted, schematic):
    """(|extracted - schematic| at its worst, level, preamplifier) over every level and preamplifier."""
    if set(extracted) != set(schematic) or not extracted:
        raise fine_offset.MeasureError("the two views do not have the same levels")
    worst = None
    for level in sorted(extracted):
        if len(extracted[level]) != len(schematic[level]):
            raise fine_offset.MeasureError(f"the two views differ in preamplifiers at the {level} level")
        for index, (drawn, plain) in enumerate(zip(extracted[level], schematic[level])):
            difference = abs(drawn - plain)
            if worst is None or difference > worst[0]:
                worst = (difference, level, index)
    return worst


def main():
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    with open(BENCH) as handle:
        bench = handle.read()
    views = {"extracted": os.environ["SIGNOFF_NETLIST"], "schematic": os.path.abspath(SCHEMATIC)}

    # simulate both views at this corner
    found = {}
    for name, netlist in views.items():
        print(f"simulating the {name} array from {netlist}")
        record = simulate(os.path.join(folder, name), build_deck(bench, header, netlist))
        found[name] = offsets(record)
        for level, values in found[name].items():
            print(f"{name} {level}: offset LSB " + " ".join(f"{value:+.3f}" for value in values))

    # compare them preamplifier by preamplifier
    worst, level, index = largest_difference(found["extracted"], found["schematic"])
    print(f"largest wiring offset at the {level} level, preamplifier {index}")
    print(f"residual_lsb = {max(fine_offset.residual(values) for values in found['extracted'].values()):.4f}")
    print(f"wiring_offset_lsb = {worst:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError) as error:
        print(f"wiring_offset: {error}", file=sys.stderr)
        sys.exit(1)
