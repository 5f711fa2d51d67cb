#!/usr/bin/env python3
"""Wiring capacitance at the tank pins of the extracted core"""

import os
import re
import sys
from pathlib import Path

PAIRS = (("DP", "DN"), ("GP", "GN"))
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18, "k": 1e3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


class NetlistError(Exception):
    pass


def spice_value(text, quantity):
    """A SPICE value such as 2.3e-16, 0.23f, 12fF or 0.13u, in base units."""
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"{quantity} {text!r} is no number")
    value, suffix = float(match.group(1)), match.group(2).lower()
    if not suffix:
        return value
    if suffix.startswith("meg") or suffix[0] not in SCALE:
        raise NetlistError(f"{quantity} {text!r} has an unexpected unit")
    return value * SCALE[suffix[0]]


def farads(text):
    return spice_value(text, "capacitance")


def net_of(node):
    """The schematic net of an extracted node, which wire resistance splits into pieces NET__label."""
    return node.split("__", 1)[0]


def joined_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation with no line before it")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def node_capacitance(text, nets):
    """Sum of every capacitor touching each net or its pieces, in fF.

    A capacitor between two listed nets counts for both, and one between two pieces of a net counts once.
    """
    totals = {net: 0.0 for net in nets}
    wanted = {net.upper(): net for net in nets}
    for line in joined_lines(text):
        if line[0] not in "cC":
            continue
        fields = line.split()
        if len(fields) < 4:
            raise NetlistError(f"capacitor line unreadable: {line}")
        value = next((field for field in fields[3:] if "=" not in field), None)
        if value is None:
            raise NetlistError(f"capacitor line has no value: {line}")
        femto = farads(value) * 1e15
        for net in {net_of(fields[1]).upper(), net_of(fields[2]).upper()}:
            if net in wanted:
                totals[wanted[net]] += femto
    return totals


def mismatch_pct(first, second):
    """Difference of two capacitances as a share of the smaller one."""
    smaller = min(first, second)
    if smaller <= 0:
        raise NetlistError(f"no capacitance at a pin ({first:.3g} fF against {second:.3g} fF)")
    return 100 * abs(first - second) / smaller


def report(text):
    nets = [net for pair in PAIRS for net in pair]
    totals = node_capacitance(text, nets)
    lines = [f"cap_{net.lower()}_ff = {totals[net]:.4f}" for net in nets]
    for first, second in PAIRS:
        share = mismatch_pct(totals[first], totals[second])
        lines.append(f"{first.lower()}_{second.lower()}_mismatch_pct = {share:.4f}")
    return lines


def main():
    netlist = os.environ.get("SIGNOFF_NETLIST") or (sys.argv[1] if len(sys.argv) > 1 else "")
    if not netlist:
        sys.exit("error: no netlist given (SIGNOFF_NETLIST or an argument)")
    path = Path(netlist)
    if not path.is_file():
        sys.exit(f"error: netlist {path} is missing")
    print(f"reading {path}", flush=True)
    try:
        for line in report(path.read_text()):
            print(line, flush=True)
    except NetlistError as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()
