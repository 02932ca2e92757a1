"""Bias recovery and gate stress from the whole-core record."""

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

# Bootstrapped gates and the nodes on either side of their switches
STRESS = {
    "xcore.xth.gate_p": ["inp", "xcore.xth.bottom_p"],
    "xcore.xth.gate_n": ["inn", "xcore.xth.bottom_n"],
    "xcore.xth.gate_s": ["xcore.xth.bottom_p", "xcore.xth.bottom_n"],
    "xcore.cgate_p": ["xcore.vhp", "xcore.xcoarse1.cp", "xcore.xcoarse7.cp"],
    "xcore.cgate_n": ["xcore.vhn", "xcore.xcoarse1.cn", "xcore.xcoarse7.cn"],
    "xcore.cgate_cm": ["xcore.vcmr", "xcore.t8", "xcore.t56", "xcore.xcoarse1.cp", "xcore.xcoarse7.cn"],
    "xcore.xfine_a.boost_p": ["xcore.vhp", "xcore.xfine_a.cp0", "xcore.xfine_a.cp10"],
    "xcore.xfine_a.boost_n": ["xcore.vhn", "xcore.xfine_a.cn0", "xcore.xfine_a.cn10"],
}

END_OF_CYCLE = 0.5e-9
SKIPPED_CYCLES = 3


def vectors():
    """Every vector that the record must hold, in the order written."""
    names = ["clk"] + list(BIAS.values())
    for gate, sides in STRESS.items():
        for name in [gate] + sides:
            if name not in names:
                names.append(name)
    return names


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


def gate_stress(gate, sides, first=0):
    """Largest voltage between a gate and either side of its switch, from sample `first` on."""
    if not sides:
        raise ValueError("a gate needs at least one channel node")
    if first >= len(gate):
        raise ValueError("nothing left of the record to judge")
    worst = 0.0
    for index in range(first, len(gate)):
        worst = max(worst, max(abs(gate[index] - side[index]) for side in sides))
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
    # Skip the first cycle, whose floating plates start from the operating point
    first = next(index for index, when in enumerate(time) if when >= edges[SKIPPED_CYCLES])
    worst_stress = 0.0
    for gate, sides in STRESS.items():
        figure = gate_stress(columns[gate], [columns[side] for side in sides], first)
        print(f"{gate}: {figure:.3f} V against its channel")
        worst_stress = max(worst_stress, figure)
    print(f"bias_recovery_pct = {worst_recovery:.4f}")
    print(f"gate_stress_v = {worst_stress:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"core_nodes: {error}", file=sys.stderr)
        sys.exit(1)
