"""Threshold difference between fine arrays A and B."""

import math
import os
import sys

from . import waveform
from .fine_offset import INTERNAL_LSB, PREAMPS, MeasureError, conversions, measure

CONVERSIONS = 11
ARRAYS = {
    "a": (("vhp_a", "vhn_a"), ("ap", "an")),
    "b": (("vhp_b", "vhn_b"), ("bp", "bn")),
}

VECTORS = (["stb", "trkh", "vhp_a", "vhn_a", "vhp_b", "vhn_b", "vcmr"] + [f"r{j}" for j in PREAMPS]
           + [f"{prefix}{j}" for prefix in ("ap", "an", "bp", "bn") for j in PREAMPS])


def array_fit(time, columns, array):
    """Gains and offsets (internal LSB) of one array's preamplifiers at mid-scale."""
    held, outputs = ARRAYS[array]
    found = conversions(time, columns, held, outputs)
    if len(found) != CONVERSIONS:
        raise MeasureError(f"array {array}: {len(found)} conversions, expected {CONVERSIONS}")
    others = sorted({level for level, _ in found if level != "mid"})
    if others:
        raise MeasureError(f"array {array}: conversions at the {' and '.join(others)} level")
    gains, offsets = measure(found, lsb=INTERNAL_LSB, levels=("mid",))["mid"]
    return gains, offsets


def difference(offsets_a, offsets_b):
    """Worst |A - B| over the preamplifiers, and the preamplifier where it occurs."""
    if len(offsets_a) != len(PREAMPS) or len(offsets_b) != len(PREAMPS):
        raise MeasureError("an array lacks a preamplifier offset")
    gaps = [abs(a - b) for a, b in zip(offsets_a, offsets_b)]
    if not all(math.isfinite(gap) for gap in gaps):
        raise MeasureError("an offset is not a number")
    worst = max(PREAMPS, key=lambda j: gaps[j])
    return gaps[worst], worst


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "fine_ab.txt")
    print(f"reading {path}")
    time, columns = waveform.read_wrdata(path, VECTORS)

    # fit both arrays
    offsets = {}
    for array in ARRAYS:
        gains, offsets[array] = array_fit(time, columns, array)
        print(f"{array}: gain " + " ".join(f"{gain:.2f}" for gain in gains))
        print(f"{array}: offset LSB " + " ".join(f"{offset:+.3f}" for offset in offsets[array]))

    # compare them preamplifier by preamplifier
    gaps = [a - b for a, b in zip(offsets["a"], offsets["b"])]
    print("a - b: offset LSB " + " ".join(f"{gap:+.3f}" for gap in gaps))
    worst, where = difference(offsets["a"], offsets["b"])
    print(f"worst at preamplifier {where}")
    print(f"ab_difference_lsb = {worst:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"fine_ab: {error}", file=sys.stderr)
        sys.exit(1)
