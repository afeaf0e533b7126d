"""LO coupling balance of an extracted core, C(ga, x) - C(gb, x) on each side's nets."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

# Each pair is a node on the tp side and its mirror on the tn side. The LO kicks
# only cancel in the IF output when both nodes of a pair see the same difference.
PAIRS = (("tp", "tn"), ("bp", "bn"), ("gp", "gn"), ("ap", "an"))
PHASES = ("ga", "gb")

NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[afpnumkgt])?[a-z]*", re.IGNORECASE)
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class NetlistError(Exception):
    pass


def spice_value(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(text)
    suffix = (match.group(2) or "").lower()
    return float(match.group(1)) * SCALE.get(suffix, 1.0)


def logical_lines(text):
    """Lines with their numbers, continuation lines joined and comments dropped."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append((number, line.strip()))
    return lines


def capacitances(path):
    """Total capacitance between each pair of nets, in farads, and every node named."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror}") from None

    pairs, nodes = defaultdict(float), set()
    for number, line in logical_lines(text):
        fields = line.split()
        if fields[0].startswith("."):
            continue
        nodes.update(field for field in fields[1:] if "=" not in field)
        if fields[0][0] not in "Cc":
            continue
        try:
            if len(fields) < 4:
                raise ValueError(line)
            farads = spice_value(fields[3].split("=")[-1])
        except ValueError:
            raise NetlistError(f"{path}:{number}: cannot read capacitor {line!r}") from None
        pairs[frozenset(fields[1:3])] += farads

    if not pairs:
        raise NetlistError(f"{path}: no capacitors")
    missing = [net for net in PHASES + sum(PAIRS, ()) if net not in nodes]
    if missing:
        raise NetlistError(f"{path}: no node {', '.join(missing)}")
    return pairs


def balance(pairs):
    """Figures in fF: the difference for each node and, for each pair, the tp side less the tn side."""
    def difference(net):
        return (pairs[frozenset(("ga", net))] - pairs[frozenset(("gb", net))]) * 1e15

    figures = {}
    for p_side, n_side in PAIRS:
        figures[f"ga_gb_{p_side}_ff"] = difference(p_side)
        figures[f"ga_gb_{n_side}_ff"] = difference(n_side)
        figures[f"ga_gb_{p_side[0]}_imbalance_ff"] = difference(p_side) - difference(n_side)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="extracted netlist, such as build/extracted/mixer_core.spice")
    args = parser.parse_args(argv)
    try:
        figures = balance(capacitances(args.netlist))
    except NetlistError as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
