"""Encoder reads from a bench record of the core's outputs."""

from . import waveform

COARSE = [f"c{index}" for index in range(1, 8)]
FINE_A = [f"fa{index}" for index in range(11)]
FINE_B = [f"fb{index}" for index in range(11)]
OUTPUTS = COARSE + FINE_A + FINE_B + ["p"]
VECTORS = ["clk", "p"] + COARSE + FINE_A + FINE_B + ["inp_source", "inn_source"]


def encoder_reads(path):
    """Read the record and return (reads, inputs), one entry per falling CLK edge.

    A read holds the logic levels that the encoder registers at that edge;
    an input is the source's differential voltage there, which the
    track-and-hold samples at this edge.
    """
    time, columns = waveform.read_wrdata(path, VECTORS)
    supply = max(columns["clk"])
    if supply < 1.0:
        raise waveform.WaveformError(f"{path}: the clock never reaches a logic high")
    edges = waveform.crossings(time, columns["clk"], supply / 2, rising=False)
    reads, inputs = [], []
    for edge in edges:
        def bits(names):
            return [waveform.logic_at(time, columns[name], edge, supply) for name in names]

        unsure = [name for name in OUTPUTS if waveform.undecided(time, columns[name], edge, supply)]
        if unsure:
            print(f"note: undecided level at {edge * 1e9:.2f} ns on {' '.join(unsure)}")
        reads.append({
            "coarse": bits(COARSE),
            "p": waveform.logic_at(time, columns["p"], edge, supply),
            "fine_a": bits(FINE_A),
            "fine_b": bits(FINE_B),
        })
        inputs.append(waveform.value_at(time, columns["inp_source"], edge)
                      - waveform.value_at(time, columns["inn_source"], edge))
    return reads, inputs
