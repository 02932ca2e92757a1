"""Trim search and ramp on the whole core."""

import os
import sys

from . import LSB_V, codes as statistics, encoder, netlist, record, session, transitions, trim

PERIOD = 25e-9
FIRST_EDGE = 1e-9
WARMUP = 1
TRIM_VDD, TRIM_TEMP = 1.8, 27.0

DECK = """* core bench
.option noinit
.include {header}
.include {cells}
.include {root}/cells/twostep_core.spice
vdd vdd 0 {vdd}
vrefp refp_source 0 1.25
rrefp refp_source refp 5
vrefn refn_source 0 0.25
rrefn refn_source refn 5
vclk clk_source 0 pulse(0 {vdd} {delay}n 0.1n 0.1n 12.4n 25n)
rclk clk_source clk 50
vinp inp_source 0 pwl(0 1 1n 1)
rinp inp_source inp 50
vinn inn_source 0 pwl(0 1 1n 1)
rinn inn_source inn 50
{trim_sources}
xcore inp inn refp refn clk gain0 gain1 gain2 gain3 offset0 offset1 offset2 offset3
+ c1 c2 c3 c4 c5 c6 c7 fa0 fa1 fa2 fa3 fa4 fa5 fa6 fa7 fa8 fa9 fa10
+ fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7 fb8 fb9 fb10 p vdd 0 twostep_core
{loads}
.end
"""

TRIM_PINS = [f"gain{bit}" for bit in range(4)] + [f"offset{bit}" for bit in range(4)]


class Core:
    """The core in a bench whose input, trim, supply and temperature can change."""

    def __init__(self, folder, header, cells, root):
        self.folder = folder
        self.deck = os.path.join(folder, "core.sp")
        sources = "\n".join(f"v{pin} {pin} 0 0" for pin in TRIM_PINS)
        loads = "\n".join(f"cload_{name} {name} 0 5f" for name in record.OUTPUTS)
        with open(self.deck, "w") as handle:
            handle.write(DECK.format(header=header, cells=cells, root=root, vdd="{vdd}",
                                     delay=FIRST_EDGE * 1e9 - 0.05, trim_sources=sources, loads=loads))
        texts = [open(cells).read(), open(os.path.join(root, "cells", "twostep_core.spice")).read()]
        self.mosfets = netlist.mosfet_count(texts, "twostep_core", multipliers=False)
        self.devices = netlist.mosfet_count(texts, "twostep_core")
        self.log = open(os.path.join(folder, "core.log"), "w")
        self.spice = session.Session(self.deck, self.log)
        self.vectors = " ".join(f"v({name})" for name in record.VECTORS)
        self.spice.command(f"save {self.vectors}")
        self.vdd = None
        self.trim_codes = (0, 0)
        self.cycles = 0
        self.parse_seconds = self.spice.cpu_seconds()
        self.cpu_seconds = self.parse_seconds

    def conditions(self, vdd, temperature):
        self.vdd = vdd
        self.spice.command(f"alter vdd dc={vdd}")
        self.spice.command(f"alter @vclk[pulse] = [ 0 {vdd} {FIRST_EDGE - 0.05e-9} 0.1n 0.1n 12.4n 25n ]")
        self.spice.command(f"option temp={temperature}")
        self.set_trim(*self.trim_codes)

    def set_trim(self, gain_code, offset_code):
        self.trim_codes = (gain_code, offset_code)
        bits = trim.twos_complement_bits(gain_code) + trim.twos_complement_bits(offset_code)
        for pin, bit in zip(TRIM_PINS, bits):
            self.spice.command(f"alter v{pin} dc={self.vdd * bit}")

    def convert(self, levels_lsb):
        """Codes and (m, f) parts of one conversion per level, after warm-up samples."""
        levels = [levels_lsb[0]] * WARMUP + list(levels_lsb)
        points = []
        for sample, level in enumerate(levels):
            volts = level * LSB_V
            start = sample * PERIOD - 4e-9
            if sample == 0:
                points.append((0.0, volts))
            else:
                points.append((start, points[-1][1]))
                points.append((start + 0.2e-9, volts))
        for name, sign in (("vinp", 1), ("vinn", -1)):
            values = " ".join(f"{when:.4e} {1 + sign * volts / 2:.6f}" for when, volts in points)
            self.spice.command(f"alter @{name}[pwl] = [ {values} ]")
        cycles = len(levels) + 2
        stop = FIRST_EDGE + cycles * PERIOD + 13.5e-9
        self.spice.command(f"tran 0.1n {stop:.4e} 0 0.5n")
        path = os.path.join(self.folder, "core.txt")
        self.spice.command(f"wrdata {path} {self.vectors}")
        # Drop the plot, because every transient keeps its own and a ramp holds several
        self.spice.command("destroy all")
        self.cycles += cycles
        self.cpu_seconds = self.spice.cpu_seconds()
        reads, _ = record.encoder_reads(path)
        parts = encoder.pair_parts(reads)
        converted = []
        for sample in range(WARMUP, len(levels)):
            if sample + 2 >= len(parts):
                raise ValueError(f"the record ends before sample {sample} is converted")
            converted.append(parts[sample + 2])
        return converted

    def codes(self, levels_lsb):
        return [encoder.combine(*parts) for parts in self.convert(levels_lsb)]

    def close(self):
        self.spice.close()
        self.log.close()


def trimmed(core):
    """Trim at 27 C and 1.8 V and keep the codes set."""
    core.conditions(TRIM_VDD, TRIM_TEMP)
    first, last = transitions.find(core.codes)
    gain_code, offset_code = trim.codes(first, last, *core.trim_codes)
    print(f"untrimmed T1 = {first:.3f} LSB, T63 = {last:.3f} LSB; trim GAIN = {gain_code}, OFFSET = {offset_code}")
    core.set_trim(gain_code, offset_code)
    return gain_code, offset_code


def ramp(core, vdd, temperature):
    trimmed(core)
    core.conditions(vdd, temperature)
    levels = [-33 + 66 * index / 127 for index in range(128)]
    parts = core.convert(levels)
    output = [encoder.combine(*part) for part in parts]
    print("ramp codes: " + " ".join(str(code) for code in output))
    print(f"missing_codes = {len(statistics.missing_codes(output))}")
    print(f"nonmonotonic_steps = {statistics.nonmonotonic_steps(output)}")
    print(f"overrange_used_lsb = {statistics.overrange_used(parts)}")


def measure_trim(core, vdd, temperature):
    trimmed(core)
    core.conditions(vdd, temperature)
    first, last = transitions.find(core.codes)
    gain_error, offset_error = trim.errors(first, last)
    print(f"trimmed T1 = {first:.3f} LSB, T63 = {last:.3f} LSB at {vdd} V, {temperature} C")
    print(f"gain_error_lsb = {gain_error:.4f}")
    print(f"offset_error_lsb = {offset_error:.4f}")


def main(argv):
    # Trim at 27 C and 1.8 V, then measure at the corner's own supply and temperature
    if len(argv) != 2 or argv[1] not in ("ramp", "trim"):
        raise SystemExit("usage: python3 -m twostep.core_bench ramp|trim")
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    core = Core(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.getcwd())
    print(f"core: {core.mosfets} MOSFET instances ({core.devices} counting multipliers); corner {os.environ.get('SIGNOFF_CORNER')}, {vdd} V, {temperature} C")
    try:
        if argv[1] == "ramp":
            ramp(core, vdd, temperature)
        else:
            measure_trim(core, vdd, temperature)
    finally:
        core.close()
    transient = core.cpu_seconds - core.parse_seconds
    print(f"ngspice CPU: {core.parse_seconds:.1f} s to parse, {transient:.1f} s for {core.cycles} clock cycles, "
          f"{transient / max(core.cycles, 1):.2f} s a cycle")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (OSError, ValueError, KeyError, session.SimulationError) as error:
        print(f"core_bench: {error}", file=sys.stderr)
        sys.exit(1)
