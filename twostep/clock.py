"""Edge order of the clock generator from the clock bench record."""

import os
import sys

from . import waveform

SIGNALS = ["clk", "p", "strobe_c", "load_c", "trk", "trke", "hld", "crst_a", "az_a", "trkh_a", "lin_a",
           "stb_a", "crst_b", "az_b", "trkh_b", "lin_b", "stb_b"]
CYCLES = (3, 4)
RISING_WINDOW = 6e-9
LOAD_WINDOW = 8e-9
FALLING_WINDOW = 4e-9

# Ordered pairs of the timing table: (later edge, earlier edge), each must keep its order
GAPS = [
    (("az_s", False), ("crst_s", False)),
    (("hld", False), ("az_s", False)),
    (("trkh_s", False), ("az_s", False)),
    (("lin_s", True), ("trkh_s", False)),
    (("lin_s", True), ("lin_o", False)),
    (("trkh_o", True), ("lin_o", False)),
    (("az_o", True), ("stb_o", True)),
    (("lin_o", False), ("stb_o", True)),
    (("trke", True), ("hld", False)),
    (("trke", True), ("trkh_s", False)),
    (("load_c", True), ("lin_o", False)),
    (("load_c", True), ("trkh_s", False)),
    (("lin_s", True), ("load_c", True)),
    (("hld", False), ("strobe_c", True)),
    (("crst_o", True), ("lin_o", False)),
    (("trk", True), ("hld", False)),
]
FALLING_GAPS = [
    (("trk", False), ("trke", False)),
    (("hld", True), ("trk", False)),
    (("stb_o", False), ("hld", True)),
]


def first_edge(time, values, level, rising, start, stop):
    """Time of the first crossing in [start, stop]; fails when there is none."""
    for when in waveform.crossings(time, values, level, rising):
        if start <= when <= stop:
            return when
    direction = "rise" if rising else "fall"
    raise ValueError(f"no {direction} between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")


def cycle_figures(time, columns, cycle):
    """Gaps in ns, load after strobe in ns, encoder hold in ns and the selected array of one cycle."""
    level = max(columns["clk"]) / 2
    rise = waveform.crossings(time, columns["clk"], level, rising=True)[cycle]
    fall = waveform.crossings(time, columns["clk"], level, rising=False)[cycle]
    selected = "a" if waveform.value_at(time, columns["p"], rise + RISING_WINDOW) > level else "b"
    other = "b" if selected == "a" else "a"

    def name(signal):
        return signal.replace("_s", "_" + selected).replace("_o", "_" + other)

    def edge(signal, rising, start, window):
        return first_edge(time, columns[name(signal)], level, rising, start, start + window)

    def at_rise(signal, rising):
        return edge(signal, rising, rise, LOAD_WINDOW if signal == "load_c" else RISING_WINDOW)

    gaps = [at_rise(*later) - at_rise(*earlier) for later, earlier in GAPS]
    gaps += [edge(*later, fall, FALLING_WINDOW) - edge(*earlier, fall, FALLING_WINDOW)
             for later, earlier in FALLING_GAPS]
    load = at_rise("load_c", True) - at_rise("strobe_c", True)
    hold = edge("stb_o", False, fall, FALLING_WINDOW) - fall
    return [gap * 1e9 for gap in gaps], load * 1e9, hold * 1e9, selected


def figures(time, columns, cycles=CYCLES):
    """Smallest gap, largest load delay and smallest encoder hold over cycles that select both arrays."""
    results = [cycle_figures(time, columns, cycle) for cycle in cycles]
    if {selected for *_, selected in results} != {"a", "b"}:
        raise ValueError("the cycles do not select both arrays")
    return (min(min(gaps) for gaps, *_ in results), max(load for _, load, _, _ in results),
            min(hold for _, _, hold, _ in results))


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "clock.txt")
    print(f"reading {path}")
    time, columns = waveform.read_wrdata(path, SIGNALS)
    for cycle in CYCLES:
        gaps, load, hold, selected = cycle_figures(time, columns, cycle)
        print(f"cycle {cycle}: selected {selected}, gaps " + " ".join(f"{gap:.3f}" for gap in gaps)
              + f" ns, load after strobe {load:.3f} ns, encoder hold {hold:.3f} ns")
    separation, load, hold = figures(time, columns)
    print(f"clock_min_separation_ns = {separation:.4f}")
    print(f"clock_load_after_strobe_ns = {load:.4f}")
    print(f"clock_encoder_hold_ns = {hold:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, IndexError) as error:
        print(f"clock: {error}", file=sys.stderr)
        sys.exit(1)
