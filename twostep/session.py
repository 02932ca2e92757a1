"""An ngspice process driven command by command through a pipe."""

import os
import re
import subprocess

MARKER = "@@ready@@"
ERROR = re.compile(r"^\s*Error\b|\bfailed!", re.MULTILINE)


class SimulationError(RuntimeError):
    pass


class Session:
    def __init__(self, deck, log):
        self.log = log
        self.process = subprocess.Popen(
            ["ngspice", "-p", str(deck)], stdin=subprocess.PIPE, stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.command("set num_threads=1")

    def command(self, text, errors_allowed=False):
        """Run one command and return what ngspice printed for it."""
        self.process.stdin.write(f"{text}\necho {MARKER}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise SimulationError(f"ngspice ended during: {text}")
            if line.strip() == MARKER:
                break
            lines.append(line)
        output = "".join(lines)
        self.log.write(f"> {text}\n{output}")
        self.log.flush()
        if not errors_allowed and ERROR.search(output):
            raise SimulationError(f"ngspice reported an error during: {text}\n{output}")
        return output

    def cpu_seconds(self):
        """CPU time that the ngspice process has used so far."""
        with open(f"/proc/{self.process.pid}/stat") as handle:
            fields = handle.read().rsplit(")", 1)[1].split()
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait()
        if self.process.returncode not in (0, None):
            raise SimulationError(f"ngspice exited with {self.process.returncode}")
