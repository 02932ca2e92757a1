"""Trim, ramp and overrange on the whole core."""

import math
import os
import re
import sys

from . import LSB_V, codes as statistics, encoder, netlist, overrange, record, search, session, transitions, trim

PERIOD = 25e-9
FIRST_EDGE = 1e-9
FALLING_EDGE = FIRST_EDGE + 12.5e-9
INPUT_STEP = -4e-9
INPUT_EDGE = 0.2e-9
READ_MARGIN = 1e-9
TRIM_VDD, TRIM_TEMP = 1.8, 27.0
RAMP = [-33 + 66 * index / 127 for index in range(128)]

# A 2.5 ns maximum step found the same transitions and codes as 0.5 ns with 12% fewer timepoints
MAX_STEP = "2.5n"

# Centres of codes 36 and 20, ahead of the ramp
RAMP_WARMUP = [4.5, -11.5]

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
TEMPERATURE = re.compile(r"Doing analysis at TEMP = (\S+)")
MEASURE = re.compile(r"^(\w+)\s*=\s*(\S+)", re.MULTILINE)


def edge_time(edge):
    """Nominal falling CLK edge at which the encoder makes read `edge`."""
    return FALLING_EDGE + edge * PERIOD


def step_time(sample):
    """Input step for `sample`, in the hold phase of the sample before."""
    return sample * PERIOD + INPUT_STEP


def read_time(sample):
    """When the code of `sample` can be read: its fine count comes at edge sample + 2."""
    return edge_time(sample + 2) + READ_MARGIN


class Core:
    """The core in one ngspice session whose input, trim, supply and temperature can change.

    run() converts a schedule inside one transient: it stops after every
    encoder edge, reads the outputs there, and appends the next level to the
    input PWL before it resumes.
    """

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
        self.temperature = None
        self.trim_codes = (0, 0)
        self.transients = 0
        self.cycles = 0.0
        self.timepoints = 0
        self.accepted = 0
        self.iterations = 0
        self.operating_seconds = 0.0
        self.undecided = 0
        self.parse_seconds = self.spice.cpu_seconds()
        self.cpu_seconds = self.parse_seconds

    def conditions(self, vdd, temperature):
        self.vdd = vdd
        self.temperature = temperature
        self.spice.command(f"alter vdd dc={vdd}")
        self.spice.command(f"alter @vclk[pulse] = [ 0 {vdd} {FIRST_EDGE - 0.05e-9} 0.1n 0.1n 12.4n 25n ]")
        self.spice.command(f"option temp={temperature}")
        self.set_trim(*self.trim_codes)

    def set_trim(self, gain_code, offset_code):
        self.trim_codes = (gain_code, offset_code)
        bits = trim.twos_complement_bits(gain_code) + trim.twos_complement_bits(offset_code)
        for pin, bit in zip(TRIM_PINS, bits):
            self.spice.command(f"alter v{pin} dc={self.vdd * bit}")

    def _input(self, points):
        for name, sign in (("vinp", 1), ("vinn", -1)):
            values = " ".join(f"{when:.5e} {1 + sign * level * LSB_V / 2:.7f}" for when, level in points)
            self.spice.command(f"alter @{name}[pwl] = [ {values} ]")

    def _counter(self, name):
        output = self.spice.command(f"rusage {name}")
        match = re.search(r"=\s*(\S+)", output)
        if not match:
            raise session.SimulationError(f"rusage {name} printed no value:\n{output}")
        return float(match.group(1))

    def _read(self, edge):
        """The encoder's read at `edge`, measured on the running transient."""
        nominal = edge_time(edge)
        lines = [f"meas tran read_edge when v(clk)={self.vdd / 2} fall=1 from={nominal - 2e-9:.5e} "
                 f"to={nominal + READ_MARGIN * 0.9:.5e}"]
        lines += [f"meas tran read_{name} find v({name}) at=read_edge" for name in record.OUTPUTS]
        output = self.spice.command("\n".join(lines))
        values = {}
        for name, value in MEASURE.findall(output):
            try:
                values[name] = float(value)
            except ValueError:
                raise session.SimulationError(f"measure {name} printed {value!r}") from None
        # Every measure must have printed its own value in this command
        wanted = ["read_edge"] + [f"read_{name}" for name in record.OUTPUTS]
        missing = [name for name in wanted if name not in values]
        if missing:
            raise session.SimulationError(f"edge {edge}: no value from {' '.join(missing)}:\n{output}")
        if abs(values["read_edge"] - nominal) > 1e-9:
            raise session.SimulationError(f"edge {edge} fell at {values['read_edge']:.4e} s, not near {nominal:.4e} s")
        return record.read({name: values[f"read_{name}"] for name in record.OUTPUTS}, self.vdd)

    def run(self, count, choose):
        """Convert `count` samples in one transient and return the (m, f) of each.

        choose(sample, parts) gives the level of a sample in LSB from the parts
        of samples 0 .. sample - 3, which are known by the time its input step
        is due.
        """
        if count < 1:
            raise ValueError("a transient needs at least one sample")
        # Clear the last transient's stops, which lie in this one's time span; this also drops the saves
        self.spice.command("destroy all")
        self.spice.command("delete all")
        self.spice.command(f"save {self.vectors}")
        levels = [choose(sample, []) for sample in range(min(search.LATENCY, count))]
        points = [(0.0, levels[0])]
        for sample in range(1, len(levels)):
            points += [(step_time(sample), levels[sample - 1]), (step_time(sample) + INPUT_EDGE, levels[sample])]
        self._input(points)

        timepoints, accepted = self._counter("tranpoints"), self._counter("accept")
        iterations, transient_seconds = self._counter("traniter"), self._counter("trantime")
        seconds = self.spice.cpu_seconds()
        stop = read_time(count - 1)
        if count > 1:
            self.spice.command(f"stop when time = {read_time(0):.6e}")
        output = self.spice.command(f"tran 0.1n {stop:.6e} 0 {MAX_STEP}")
        temperatures = {float(value) for value in TEMPERATURE.findall(output)}
        if temperatures != {self.temperature}:
            raise session.SimulationError(f"the transient ran at {temperatures}, not at {self.temperature} C")

        reads, parts, unsure = {}, [], []
        for sample in range(count):
            for edge in (sample + 1, sample + 2):
                if edge not in reads:
                    reads[edge] = self._read(edge)
            previous, current = reads[sample + 1], reads[sample + 2]
            parts.append(encoder.part(previous, current))
            unsure.append(encoder.undecided_outputs(previous, current))
            if sample == count - 1:
                break

            # Queue the sample whose input step is the next one due
            upcoming = sample + search.LATENCY
            if upcoming < count:
                levels.append(choose(upcoming, list(parts)))
                when = step_time(upcoming)
                self._input([(0.0, levels[-2]), (when, levels[-2]), (when + INPUT_EDGE, levels[-1])])
            if sample + 1 < count - 1:
                self.spice.command(f"stop when time = {read_time(sample + 1):.6e}")
            self.spice.command("resume")

        # Check the pairing and the input levels against the whole record
        path = os.path.join(self.folder, f"core{self.transients}.txt")
        self.spice.command(f"wrdata {path} {self.vectors}")
        self.spice.command("destroy all")
        self._check(path, levels, parts)

        cycles = stop / PERIOD
        timepoints = self._counter("tranpoints") - timepoints
        accepted = self._counter("accept") - accepted
        iterations = self._counter("traniter") - iterations
        seconds = self.spice.cpu_seconds() - seconds
        # ngspice times the transient without its operating point
        operating_seconds = max(seconds - (self._counter("trantime") - transient_seconds), 0.0)
        self.transients += 1
        self.cycles += cycles
        self.timepoints += timepoints
        self.accepted += accepted
        self.iterations += iterations
        self.operating_seconds += operating_seconds
        self.cpu_seconds = self.spice.cpu_seconds()
        # Count what was sliced into a valid conversion
        for sample, names in enumerate(unsure):
            if names:
                print(f"undecided at the read of sample {sample}: {' '.join(names)}")
        self.undecided += sum(len(names) for names in unsure[search.WARMUP:])
        print(f"transient {self.transients} at {self.vdd} V, {self.temperature} C, trim {self.trim_codes}: "
              f"{count} samples, {cycles:.1f} cycles, {seconds:.0f} s of CPU, "
              f"{timepoints / cycles:.0f} timepoints a cycle ({accepted / cycles:.0f} accepted), "
              f"{iterations / cycles:.0f} iterations a cycle, {operating_seconds:.0f} s of it in the operating point")
        return parts

    def _check(self, path, levels, parts):
        reads, inputs = record.encoder_reads(path)
        recorded = encoder.pair_parts(reads)[2:]
        if len(recorded) < len(parts) or recorded[:len(parts)] != parts:
            raise session.SimulationError(f"{path}: the record pairs to other codes than the run read")
        for sample, level in enumerate(levels):
            if not math.isclose(inputs[sample], level * LSB_V, abs_tol=1e-5):
                raise session.SimulationError(f"{path}: sample {sample} was held at {inputs[sample] / LSB_V:.3f} LSB, "
                                              f"not at {level:.3f} LSB")

    def close(self):
        self.spice.close()
        self.log.close()


def convert(converter, levels):
    """(m, f) of one conversion per level, in one transient."""
    return converter.run(len(levels), lambda sample, parts: levels[sample])


def trimmed(core):
    """Trim at 27 C and 1.8 V and keep the codes set."""
    core.conditions(TRIM_VDD, TRIM_TEMP)
    first, last = transitions.find(core)
    gain_code, offset_code = trim.codes(first, last, *core.trim_codes)
    print(f"untrimmed T1 = {first:.3f} LSB, T63 = {last:.3f} LSB; trim GAIN = {gain_code}, OFFSET = {offset_code}")
    core.set_trim(gain_code, offset_code)
    return gain_code, offset_code


def ramp(core, vdd, temperature):
    trimmed(core)
    core.conditions(vdd, temperature)
    parts = convert(core, RAMP_WARMUP + RAMP)[len(RAMP_WARMUP):]
    output = [encoder.combine(*part) for part in parts]
    print("ramp codes: " + " ".join(str(code) for code in output))
    print(f"missing_codes = {len(statistics.missing_codes(output))}")
    print(f"nonmonotonic_steps = {statistics.nonmonotonic_steps(output)}")
    print(f"overrange_used_lsb = {statistics.overrange_used(parts)}")


def measure_trim(core, vdd, temperature):
    trimmed(core)
    core.conditions(vdd, temperature)
    first, last = transitions.find(core)
    gain_error, offset_error = trim.errors(first, last)
    print(f"trimmed T1 = {first:.3f} LSB, T63 = {last:.3f} LSB at {vdd} V, {temperature} C")
    print(f"gain_error_lsb = {gain_error:.4f}")
    print(f"offset_error_lsb = {offset_error:.4f}")


def measure_overrange(core, vdd, temperature):
    trimmed(core)
    core.conditions(vdd, temperature)
    used, coarse_error = overrange.measure(core)
    print(f"overrange_used_lsb = {used}")
    print(f"coarse_transition_error_lsb = {coarse_error:.4f}")


BENCHES = {"ramp": ramp, "trim": measure_trim, "overrange": measure_overrange}


def main(argv):
    # Trim at 27 C and 1.8 V, then measure at the corner's own supply and temperature
    if len(argv) != 2 or argv[1] not in BENCHES:
        raise SystemExit(f"usage: python3 -m twostep.core_bench {'|'.join(BENCHES)}")
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    core = Core(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.getcwd())
    print(f"core: {core.mosfets} MOSFET instances ({core.devices} counting multipliers); "
          f"corner {os.environ.get('SIGNOFF_CORNER')}, {vdd} V, {temperature} C")
    try:
        BENCHES[argv[1]](core, vdd, temperature)
    finally:
        core.close()
    print(f"undecided_outputs = {core.undecided}")
    transient = core.cpu_seconds - core.parse_seconds
    print(f"ngspice CPU: {core.parse_seconds:.1f} s to parse, {transient:.1f} s for {core.cycles:.1f} clock cycles "
          f"in {core.transients} transients, {transient / max(core.cycles, 1):.2f} s a cycle, "
          f"{core.timepoints / max(core.cycles, 1):.0f} timepoints a cycle "
          f"({core.accepted / max(core.cycles, 1):.0f} accepted), "
          f"{core.iterations / max(core.cycles, 1):.0f} iterations a cycle, "
          f"{core.operating_seconds:.1f} s in operating points")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (OSError, ValueError, KeyError, session.SimulationError) as error:
        print(f"core_bench: {error}", file=sys.stderr)
        sys.exit(1)
