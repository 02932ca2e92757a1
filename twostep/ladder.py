"""Trim steps and ranges of the reference ladder, in input LSB through the measured G_fe."""

import os
import sys

from . import waveform

LSB_V = 1.0 / 64
CODES = 16
MID_INDEX = 8
FRONT_END = ["inp", "inn", "vhp", "vhn", "hld"]
COLUMNS = ["sweep", "index", "t1", "t63", "vcmr", "refp", "refn", "top_switch", "bottom_switch"]
EDGE_LEAD = 0.3e-9






def front_end_gain(time, columns):
    """G_fe from the last hold phases of a positive and a negative input.

    The input of a hold is read just before the hold starts, and the held
    difference just before it ends.
    """
    level = max(columns["hld"]) / 2
    starts = waveform.crossings(time, columns["hld"], level, rising=True)
    ends = waveform.crossings(time, columns["hld"], level, rising=False)
    holds = {}
    for start in starts:
        later = [end for end in ends if end > start]
        if not later:
            continue
        before = start - EDGE_LEAD
        after = later[0] - EDGE_LEAD
        if before < time[0]:
            continue
        applied = waveform.value_at(time, columns["inp"], before) - waveform.value_at(time, columns["inn"], before)
        held = waveform.value_at(time, columns["vhp"], after) - waveform.value_at(time, columns["vhn"], after)
        holds[applied > 0] = (applied, held)
    if len(holds) != 2:
        raise ValueError("the record needs a hold phase of each input sign")
    (low_in, low_out), (high_in, high_out) = holds[False], holds[True]
    return (high_out - low_out) / (high_in - low_in)


def read_points(path):
    rows = []
    with open(path) as handle:
        header = handle.readline().split()
        if header != COLUMNS:
            raise ValueError(f"{path}: unexpected header {header}")
        for number, line in enumerate(handle, 2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(COLUMNS):
                raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {len(COLUMNS)}")
            rows.append(dict(zip(COLUMNS, (float(field) for field in fields))))
    return rows


def trim_figures(rows, gain):
    """Steps, ranges and switch share from the two sweeps, thresholds in input LSB."""
    if gain <= 0:
        raise ValueError(f"front-end gain {gain} is not positive")
    lsb = gain * LSB_V
    sweeps = {0: {}, 1: {}}
    worst_switch = 0.0
    for row in rows:
        sweep, index = int(row["sweep"]), int(row["index"])
        if sweep not in sweeps or not 0 <= index < CODES:
            raise ValueError(f"point outside the sweeps: sweep {sweep}, index {index}")
        first = (row["t1"] - row["vcmr"]) / lsb
        last = (row["t63"] - row["vcmr"]) / lsb
        sweeps[sweep][index] = ((first + last) / 2, last - first)
        string = row["refp"] - row["refn"]
        drop = max(row["refp"] - row["top_switch"], row["bottom_switch"] - row["refn"])
        worst_switch = max(worst_switch, 100 * drop / string)
    for sweep, points in sweeps.items():
        if sorted(points) != list(range(CODES)):
            raise ValueError(f"sweep {sweep} has {len(points)} of {CODES} codes")
    shift = [sweeps[0][index][0] for index in range(CODES)]
    span = [sweeps[1][index][1] for index in range(CODES)]
    offset_steps = [later - earlier for earlier, later in zip(shift, shift[1:])]
    gain_steps = [later - earlier for earlier, later in zip(span, span[1:])]
    return {
        "trim_offset_step_min_lsb": min(offset_steps),
        "trim_offset_step_max_lsb": max(offset_steps),
        "trim_offset_range_lsb": shift[-1] - shift[0],
        "trim_gain_step_min_lsb": min(gain_steps),
        "trim_gain_step_max_lsb": max(gain_steps),
        "trim_gain_range_lsb": span[-1] - span[0],
        "trim_mid_offset_lsb": shift[MID_INDEX],
        "trim_mid_gain_error_lsb": span[MID_INDEX] - 62,
        "trim_switch_ratio_pct": worst_switch,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "trim_front_end.txt")
    print(f"reading {path}")
    gain = front_end_gain(*waveform.read_wrdata(path, FRONT_END))
    print(f"trim_front_end_gain = {gain:.5f}")
    path = os.path.join(folder, "trim_points.txt")
    print(f"reading {path}")
    for name, value in trim_figures(read_points(path), gain).items():
        print(f"{name} = {value:.5f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"ladder: {error}", file=sys.stderr)
        sys.exit(1)
