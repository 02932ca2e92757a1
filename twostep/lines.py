"""Line settling after subrange changes, in internal LSB through the measured G_fe."""

import os
import sys

from . import ladder, waveform

LINES = [f"r{index}" for index in range(11)]
SELECT_EDGES_NS = [10, 80, 150, 220, 290, 360, 430]
EARLY_NS = 20.05
LATE_NS = 68


def settle_error(time, columns, edges_ns=SELECT_EDGES_NS, early_ns=EARLY_NS, late_ns=LATE_NS):
    """Worst |V(line) 20 ns after a select edge - V(line) at its settled time|, in volts."""
    worst = 0.0
    for edge in edges_ns:
        early, late = (edge + early_ns) * 1e-9, (edge + late_ns) * 1e-9
        for name in LINES:
            values = columns[name]
            error = abs(waveform.value_at(time, values, early) - waveform.value_at(time, values, late))
            worst = max(worst, error)
    return worst


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "line_front_end.txt")
    print(f"reading {path}")
    gain = ladder.front_end_gain(*waveform.read_wrdata(path, ladder.FRONT_END))
    print(f"line_front_end_gain = {gain:.5f}")
    path = os.path.join(folder, "line_settle.txt")
    print(f"reading {path}")
    worst = settle_error(*waveform.read_wrdata(path, LINES))
    print(f"worst line error {1000 * worst:.4f} mV")
    print(f"line_settle_error_lsb = {worst / (gain * ladder.LSB_V):.5f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"lines: {error}", file=sys.stderr)
        sys.exit(1)
