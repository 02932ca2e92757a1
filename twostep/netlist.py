"""MOSFET count of a hierarchical SPICE netlist."""

import re

SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\.ends\b", re.IGNORECASE)


def logical_lines(text):
    """Lines of a SPICE text with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ValueError("a continuation line opens the netlist")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def mosfet_count(texts, top, multipliers=True):
    """Kit MOSFETs under subcircuit `top`.

    With multipliers, a device with m = 4 counts as four; without, it counts as
    the one instance that the simulator solves.
    """
    bodies, headers, stack = {}, {}, []
    for text in texts:
        for line in logical_lines(text):
            match = SUBCKT.match(line)
            if match:
                stack.append((match.group(1).lower(), line.lower(), []))
            elif ENDS.match(line):
                if not stack:
                    raise ValueError(".ends without .subckt")
                name, header, body = stack.pop()

                # keep one copy of a subcircuit that a netlist defines twice alike
                if name in bodies and (headers[name], bodies[name]) != (header, body):
                    raise ValueError(f"two different definitions of subcircuit {name}")
                bodies[name], headers[name] = body, header
            elif stack:
                stack[-1][2].append(line)
    if stack:
        raise ValueError(f"no .ends for subcircuit {stack[-1][0]}")
    if top.lower() not in bodies:
        raise ValueError(f"no subcircuit {top}")

    memo = {}

    def count(name):
        if name in memo:
            return memo[name]
        total = 0
        for line in bodies[name]:
            if not line.lower().startswith("x"):
                continue
            words = line.split()
            multiplier = 1
            model = None
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    if key.lower() == "m" and multipliers:
                        multiplier = int(float(value))
                else:
                    model = word.lower()
            if model is None:
                raise ValueError(f"no model or subcircuit in: {line}")
            if "fet" in model and model.startswith("sky130_fd_pr__"):
                total += multiplier
            elif model in bodies:
                total += multiplier * count(model)
        memo[name] = total
        return total

    return count(top.lower())
