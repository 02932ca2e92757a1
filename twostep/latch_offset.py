"""Latch offset from the latch_offset record: a rising input difference, one strobe a step."""

import math
import os
import sys

from . import waveform

LATCHES = range(20)
READ_DELAY = 3.5e-9
INPUT_LEAD = 0.3e-9
VECTORS = (["clk", "inp_source", "inn_source"] + [f"outp{j}" for j in LATCHES] + [f"outn{j}" for j in LATCHES]
           + ["outp_single", "outn_single"])


class MeasureError(ValueError):
    pass


def decisions(time, columns, outp, outn):
    """(input difference at the strobe, +1 or -1) for every strobe after the first whose read lies in the record.

    The first strobe meets the latch straight from its operating point and is left out.
    The input is the source difference just before the strobe, since the latches kick
    their shared inputs.
    """
    supply = max(columns["clk"])
    if supply < 1.0:
        raise MeasureError("the strobe never reaches a logic high")
    found = []
    for strobe in waveform.crossings(time, columns["clk"], supply / 2, rising=True)[1:]:
        read = strobe + READ_DELAY
        if read > time[-1]:
            break
        settled = strobe - INPUT_LEAD
        difference = (waveform.value_at(time, columns["inp_source"], settled)
                      - waveform.value_at(time, columns["inn_source"], settled))
        apart = waveform.value_at(time, columns[outp], read) - waveform.value_at(time, columns[outn], read)
        found.append((difference, 1 if apart > 0 else -1))
    return found


def trip(found):
    """Input difference where the decisions turn from -1 to +1: the midpoint of the two nearest."""
    low = [difference for difference, sign in found if sign < 0]
    high = [difference for difference, sign in found if sign > 0]
    if not low or not high:
        raise MeasureError("a latch never changes its decision over the ramp")
    below, above = max(low), min(high)
    if above < below:
        raise MeasureError("a latch decides both ways on the same side of its trip point")
    return (below + above) / 2


def spread(offsets):
    """(|mean|, 3 sigma) of the offsets, sigma from the sample."""
    if len(offsets) < 2:
        raise MeasureError("too few latches for a spread")
    centre = sum(offsets) / len(offsets)
    sigma = math.sqrt(sum((value - centre) ** 2 for value in offsets) / (len(offsets) - 1))
    return abs(centre), 3 * sigma


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "latch_offset.txt")
    print(f"reading {path}")
    time, columns = waveform.read_wrdata(path, VECTORS)
    offsets = []
    for j in LATCHES:
        offsets.append(trip(decisions(time, columns, f"outp{j}", f"outn{j}")))
        print(f"latch {j:2d}: offset {offsets[-1] * 1e3:+.3f} mV")
    centre, three_sigma = spread(offsets)
    single = trip(decisions(time, columns, "outp_single", "outn_single"))
    mean = sum(offsets) / len(offsets)
    print(f"latch_offset_mean_mv = {centre * 1e3:.4f}")
    print(f"latch_offset_3sigma_mv = {three_sigma * 1e3:.4f}")
    print(f"latch_offset_mv = {(centre + three_sigma) * 1e3:.4f}")
    print(f"single_load_shift_mv = {(single - mean) * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"latch_offset: {error}", file=sys.stderr)
        sys.exit(1)
