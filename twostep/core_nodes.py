"""Bias recovery and plate margin from the whole-core record."""

import os
import sys

from . import waveform

# Bias nodes of the core, sampled at the end of every cycle
BIAS = {
    "nbias": "xcore.nbias",
    "vb": "xcore.vb",
    "vcmr": "xcore.vcmr",
    "vbias_a": "xcore.xfine_a.vbias",
    "vlatch_a": "xcore.xfine_a.vlatch",
    "vbias_b": "xcore.xfine_b.vbias",
    "vlatch_b": "xcore.xfine_b.vlatch",
}

# Input-capacitor plates of both fine arrays, on the gate side of the reset switches
PLATES = [f"xcore.xfine_{array}.{side}{index}" for array in "ab" for side in ("ap", "an")
          for index in range(11)]

END_OF_CYCLE = 0.5e-9
SKIPPED_CYCLES = 3


def vectors():
    """Every vector that the record must hold, in the order written."""
    return ["clk", "vdd"] + list(BIAS.values()) + PLATES


def recovery_pct(time, values, edges, skipped=SKIPPED_CYCLES, before=END_OF_CYCLE):
    """Largest departure, in percent, of the end-of-cycle samples from their median.

    A sample is taken `before` each rising clock edge, so it shows what is left of
    the disturbances of the cycle that ends there. The first `skipped` cycles after
    the operating point are left out.
    """
    samples = [waveform.value_at(time, values, edge - before) for edge in edges[skipped + 1:]]
    if len(samples) < 3:
        raise ValueError("fewer than three cycles to judge recovery on")
    ordered = sorted(samples)
    level = ordered[len(ordered) // 2]
    if level == 0:
        raise ValueError("a bias node sits at 0 V")
    return max(abs(sample - level) for sample in samples) / abs(level) * 100


def plate_margin(supply, plates, first=0):
    """Smallest distance of any plate below the supply, the off level of its reset gates.

    Returns (margin, plate index, sample index) from sample `first` on.
    """
    if not plates:
        raise ValueError("no plate to judge")
    if first >= len(supply):
        raise ValueError("nothing left of the record to judge")
    worst = None
    for number, plate in enumerate(plates):
        if len(plate) != len(supply):
            raise ValueError("a plate record and the supply differ in length")
        for index in range(first, len(supply)):
            margin = supply[index] - plate[index]
            if worst is None or margin < worst[0]:
                worst = (margin, number, index)
    return worst


def main(folder=None):
    folder = folder or os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "nodes.txt")
    print(f"reading {path}")
    time, columns = waveform.read_wrdata(path, vectors())
    clock = columns["clk"]
    edges = waveform.crossings(time, clock, max(clock) / 2, rising=True)
    worst_recovery = 0.0
    for label, name in BIAS.items():
        figure = recovery_pct(time, columns[name], edges)
        print(f"{label}: end-of-cycle spread {figure:.3f}%")
        worst_recovery = max(worst_recovery, figure)
    # Skip the first cycles, whose floating plates start from the operating point
    first = next(index for index, when in enumerate(time) if when >= edges[SKIPPED_CYCLES])
    margin, plate, index = plate_margin(columns["vdd"], [columns[name] for name in PLATES], first)
    print(f"{PLATES[plate]}: {margin:.3f} V below the supply at {time[index] * 1e9:.2f} ns")
    print(f"bias_recovery_pct = {worst_recovery:.4f}")
    print(f"plate_margin_v = {margin:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"core_nodes: {error}", file=sys.stderr)
        sys.exit(1)
