#!/usr/bin/env python3
import argparse
import re
import sys

SUFFIXES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)$")


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def read_lines(path):
    try:
        with open(path) as netlist:
            text = netlist.read()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}")
    # continuation lines join the line above
    return text.replace("\n+", " ").splitlines()


def parse(path):
    """Capacitors by node pair (F) and MOS junctions by node (area m2, perimeter m)."""
    couplings = {}
    junctions = {}
    nodes = set()
    for line in read_lines(path):
        fields = line.split()
        if not fields or fields[0][0] in "*.":
            continue
        kind = fields[0][0].upper()
        if kind == "C":
            if len(fields) < 4:
                raise NetlistError(f"short capacitor line: {line}")
            first, second, farads = fields[1], fields[2], value(fields[3])
            nodes.update((first, second))
            if first != second:
                pair = frozenset((first, second))
                couplings[pair] = couplings.get(pair, 0.0) + farads
        elif kind == "X":
            parameters = dict(field.lower().split("=", 1) for field in fields if "=" in field)
            terminals = [field for field in fields[1:] if "=" not in field]
            nodes.update(terminals[:-1])
            if "ad" not in parameters:
                continue
            if len(terminals) < 5:
                raise NetlistError(f"short device line: {line}")
            drain, source = terminals[0], terminals[2]
            for node, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
                total = junctions.setdefault(node, [0.0, 0.0])
                total[0] += value(parameters[area])
                total[1] += value(parameters[perimeter])
    return couplings, junctions, nodes


def main():
    parser = argparse.ArgumentParser(description="Capacitance between nets and junctions on nets of an extracted netlist.")
    parser.add_argument("netlist")
    parser.add_argument("pairs", nargs="*", metavar="NET:OTHER", help="print the capacitance between two nets")
    parser.add_argument("--junction", action="append", default=[], metavar="NET",
                        help="print the MOS drain and source junction area and perimeter on a net")
    arguments = parser.parse_intermixed_args()
    if not arguments.pairs and not arguments.junction:
        parser.error("name at least one pair or junction")

    try:
        couplings, junctions, nodes = parse(arguments.netlist)
        rows = []
        for pair in arguments.pairs:
            if pair.count(":") != 1:
                raise NetlistError(f"not a pair of nets: {pair}")
            first, second = pair.split(":")
            for node in (first, second):
                if node not in nodes:
                    raise NetlistError(f"no net {node} in {arguments.netlist}")
            farads = couplings.get(frozenset((first, second)), 0.0)
            rows.append(f"{first}-{second} = {farads * 1e15:.3f} fF")
        for node in arguments.junction:
            if node not in junctions:
                raise NetlistError(f"no MOS junction on {node} in {arguments.netlist}")
            area, perimeter = junctions[node]
            rows.append(f"{node} junction = {area * 1e12:.3f} um2, {perimeter * 1e6:.3f} um")
    except NetlistError as error:
        print(f"node_caps: {error}", file=sys.stderr)
        return 2

    print("\n".join(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
