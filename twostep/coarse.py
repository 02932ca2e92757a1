"""Coarse flash decisions and gate-to-channel voltages from the coarse_decide bench."""

import os
import sys

from . import waveform

DECISIONS = ["top", "sign", "clk"] + [f"cd{m}" for m in range(1, 8)] + ["cp1", "cn1", "cp7", "cn7"]
GATES = ["vhp", "vhn", "vcmr", "t8", "t56", "cgate_cm", "cgate_p", "cgate_n",
         "xcoarse1.cp", "xcoarse1.cn", "xcoarse7.cp", "xcoarse7.cn",
         "xcoarse_driver.boost_cm", "xcoarse_driver.boost_p", "xcoarse_driver.boost_n",
         "xcoarse_driver.turn_cm", "xcoarse_driver.turn_p", "xcoarse_driver.turn_n"]
WARMUP = 2
READ_DELAY = 5e-9
LEVEL_LEAD = 1e-9

# each device as (name, gate, terminals)
DEVICES = [
    ("tap switch of comparator 1", "cgate_cm", ("t8", "xcoarse1.cp")),
    ("tap switch of comparator 7", "cgate_cm", ("t56", "xcoarse7.cp")),
    ("vcmr switch of comparator 1", "cgate_cm", ("vcmr", "xcoarse1.cn")),
    ("plus hold switch of comparator 1", "cgate_p", ("vhp", "xcoarse1.cp")),
    ("plus hold switch of comparator 7", "cgate_p", ("vhp", "xcoarse7.cp")),
    ("minus hold switch of comparator 1", "cgate_n", ("vhn", "xcoarse1.cn")),
    ("minus hold switch of comparator 7", "cgate_n", ("vhn", "xcoarse7.cn")),
]
LIFTS = [(f"lift PMOS of the {name} generator", f"xcoarse_driver.turn_{name}", f"xcoarse_driver.boost_{name}")
         for name in ("cm", "p", "n")]


def rising_edges(time, values):
    level = max(values) / 2
    if level <= 0:
        raise ValueError("the clock never rises")
    return waveform.crossings(time, values, level, rising=True)




def expected(top, above, comparator):
    """Decision of comparator m (1 .. 7) for a level beside the top (7) or bottom (1) threshold."""
    if top:
        return 1 if comparator < 7 else int(above)
    return int(above) if comparator == 1 else 0


def decision_errors(time, columns, warmup=WARMUP):
    """Wrong decisions over the samples after warm-up, and how many samples were judged."""
    edges = rising_edges(time, columns["clk"])
    logic = max(columns["clk"]) / 2
    errors, judged = 0, 0
    for sample in range(warmup, len(edges) - 1):
        decided_at = edges[sample + 1]
        if decided_at + READ_DELAY > time[-1]:
            break
        top = waveform.value_at(time, columns["top"], decided_at - LEVEL_LEAD) > 0.5
        above = waveform.value_at(time, columns["sign"], decided_at - LEVEL_LEAD) > 0
        watched = 7 if top else 1
        preamp = (waveform.value_at(time, columns[f"cp{watched}"], decided_at)
                  - waveform.value_at(time, columns[f"cn{watched}"], decided_at))
        print(f"sample {sample}: {'top' if top else 'bottom'} {'above' if above else 'below'}, "
              f"comparator {watched} preamplifier {1000 * preamp:+.2f} mV at the strobe")
        for comparator in range(1, 8):
            out = waveform.value_at(time, columns[f"cd{comparator}"], decided_at + READ_DELAY) > logic
            if out != bool(expected(top, above, comparator)):
                errors += 1
                print(f"sample {sample}: comparator {comparator} gave {int(out)}, "
                      f"{'top' if top else 'bottom'} {'above' if above else 'below'}")
        judged += 1
    if judged == 0:
        raise ValueError("no decision after the warm-up samples")
    return errors, judged


def worst_gate_voltage(columns):
    """Largest gate-to-channel voltage over the switches and lift PMOS, with its device."""
    worst, where = None, None
    for name, gate, terminals in DEVICES:
        for index, value in enumerate(columns[gate]):
            stress = value - min(columns[node][index] for node in terminals)
            if worst is None or stress > worst:
                worst, where = stress, name
    for name, gate, channel in LIFTS:
        for index, value in enumerate(columns[gate]):
            stress = abs(columns[channel][index] - value)
            if stress > worst:
                worst, where = stress, name
    return worst, where


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "coarse_decide.txt")
    print(f"reading {path}")
    time, columns = waveform.read_wrdata(path, DECISIONS)
    errors, judged = decision_errors(time, columns)
    print(f"{judged} samples judged on all seven comparators")
    print(f"decision_errors = {errors}")
    path = os.path.join(folder, "coarse_gates.txt")
    print(f"reading {path}")
    _, columns = waveform.read_wrdata(path, GATES)
    worst, where = worst_gate_voltage(columns)
    print(f"worst gate-to-channel voltage on the {where}")
    print(f"coarse_gate_stress_v = {worst:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"coarse: {error}", file=sys.stderr)
        sys.exit(1)
