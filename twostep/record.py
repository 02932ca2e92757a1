"""Encoder reads from the core's output levels."""

from . import waveform

COARSE = [f"c{index}" for index in range(1, 8)]
FINE_A = [f"fa{index}" for index in range(11)]
FINE_B = [f"fb{index}" for index in range(11)]
OUTPUTS = COARSE + FINE_A + FINE_B + ["p"]
VECTORS = ["clk", "p"] + COARSE + FINE_A + FINE_B + ["inp_source", "inn_source"]
GROUPS = {"coarse": COARSE, "p": ["p"], "fine_a": FINE_A, "fine_b": FINE_B}

# Levels between 30% and 70% of the supply are undecided
UNDECIDED_BAND = (0.3, 0.7)


def read(levels, supply):
    """The encoder's read of the output levels at one falling CLK edge.

    Bits are sliced at half the supply, as a gate would. Outputs inside the
    undecided band are listed by group, so that the pairing can count those
    that it slices into a code.
    """
    missing = [name for name in OUTPUTS if name not in levels]
    if missing:
        raise ValueError(f"no level for {' '.join(missing)}")
    low, high = (fraction * supply for fraction in UNDECIDED_BAND)

    def bits(names):
        return [1 if levels[name] >= 0.5 * supply else 0 for name in names]

    return {
        "coarse": bits(COARSE),
        "p": bits(["p"])[0],
        "fine_a": bits(FINE_A),
        "fine_b": bits(FINE_B),
        "undecided": {group: [name for name in names if low < levels[name] < high]
                      for group, names in GROUPS.items()},
    }


def encoder_reads(path):
    """Read a wrdata record and return (reads, inputs), one entry per falling CLK edge.

    An input is the source's differential voltage at the edge, which the
    track-and-hold samples there.
    """
    time, columns = waveform.read_wrdata(path, VECTORS)
    supply = max(columns["clk"])
    if supply < 1.0:
        raise waveform.WaveformError(f"{path}: the clock never reaches a logic high")
    edges = waveform.crossings(time, columns["clk"], supply / 2, rising=False)
    reads, inputs = [], []
    for edge in edges:
        levels = {name: waveform.value_at(time, columns[name], edge) for name in OUTPUTS}
        reads.append(read(levels, supply))
        inputs.append(waveform.value_at(time, columns["inp_source"], edge)
                      - waveform.value_at(time, columns["inn_source"], edge))
    return reads, inputs
