"""VCMR under load: shift between the ends of the range and against its level at rest."""

import os
import sys

from . import waveform

VECTORS = ["vcmr", "trk", "stb_a", "stb_b"]
QUIET_END = 60e-9
QUIET_WINDOW = 10e-9
CYCLES = 3
REST_RANGE = (0.6, 0.9)






def mean_between(time, values, start, stop):
    picked = [value for moment, value in zip(time, values) if start <= moment <= stop]
    if not picked:
        raise ValueError(f"no samples between {start:.4g} and {stop:.4g} s")
    return sum(picked) / len(picked)


def instants(time, columns, cycles=CYCLES):
    """VCMR at the last `cycles` ends of the coarse track phase and fine strobes.

    Returns (track_end, strobe): each the mean VCMR over those instants.
    """
    swing = max(columns["trk"])
    if swing <= 0:
        raise ValueError("the track clock never rises")
    half = swing / 2
    track_ends = [t for t in waveform.crossings(time, columns["trk"], half, rising=False) if t > QUIET_END]
    strobes = sorted(t for name in ("stb_a", "stb_b")
                     for t in waveform.crossings(time, columns[name], half, rising=True) if t > QUIET_END)
    if len(track_ends) < cycles or len(strobes) < cycles:
        raise ValueError(f"{len(track_ends)} track ends and {len(strobes)} strobes, need {cycles} of each")
    vcmr = columns["vcmr"]
    at_track_end = [waveform.value_at(time, vcmr, t) for t in track_ends[-cycles:]]
    at_strobe = [waveform.value_at(time, vcmr, t) for t in strobes[-cycles:]]
    return sum(at_track_end) / cycles, sum(at_strobe) / cycles


def at_rest(time, columns):
    """VCMR with the clock stopped; a level far from the reference midpoint is a fault."""
    level = mean_between(time, columns["vcmr"], QUIET_END - QUIET_WINDOW, QUIET_END - 1e-9)
    if not REST_RANGE[0] <= level <= REST_RANGE[1]:
        raise ValueError(f"VCMR rests at {level:.4f} V, outside {REST_RANGE[0]} .. {REST_RANGE[1]} V")
    return level


def shifts(low, high):
    """Input shift and load shift in mV from the (time, columns) of the two runs."""
    low_instants, high_instants = instants(*low), instants(*high)
    input_shift = max(abs(a - b) for a, b in zip(low_instants, high_instants))
    load_shift = 0.0
    for run, loaded in ((low, low_instants), (high, high_instants)):
        rest = at_rest(*run)
        load_shift = max(load_shift, *(abs(value - rest) for value in loaded))
    return 1000 * input_shift, 1000 * load_shift


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    runs = []
    for name in ("vcmr_low.txt", "vcmr_high.txt"):
        path = os.path.join(folder, name)
        print(f"reading {path}")
        runs.append(waveform.read_wrdata(path, VECTORS))
    for label, run in zip(("-33 LSB", "+33 LSB"), runs):
        track_end, strobe = instants(*run)
        print(f"{label}: at rest {at_rest(*run):.5f} V, track end {track_end:.5f} V, strobe {strobe:.5f} V")
    input_shift, load_shift = shifts(*runs)
    print(f"vcmr_input_shift_mv = {input_shift:.4f}")
    print(f"vcmr_load_shift_mv = {load_shift:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"vcmr: {error}", file=sys.stderr)
        sys.exit(1)
