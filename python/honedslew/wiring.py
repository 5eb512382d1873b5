"""Wiring capacitance of matched nets and of the inputs, from an extracted netlist."""

import argparse
import collections
import pathlib
import re
import sys

from .waveform import MeasurementError

PAIRS = (("da", "db"), ("xa", "xb"), ("ka", "kb"), ("ma", "mb"), ("outp", "outn"))
INPUTS = ("inp", "inn")
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)f?$", re.IGNORECASE)


def read_capacitors(path):
    """Capacitance between each pair of nets in farads, keyed by the sorted pair of names."""
    text = pathlib.Path(path).read_text()
    between = collections.Counter()
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or not fields[0][0] in "cC":
            continue
        if len(fields) < 4:
            raise MeasurementError(f"{path}:{number}: a capacitor needs two nets and a value")
        match = VALUE.match(fields[3])
        if not match:
            raise MeasurementError(f"{path}:{number}: {fields[3]!r} is not a capacitance")
        value = float(match.group(1)) * SCALE[match.group(2).lower()]
        between[tuple(sorted(fields[1:3]))] += value
    if not between:
        raise MeasurementError(f"{path}: no capacitors")
    return between


def totals(between):
    """Total wiring capacitance of each net."""
    total = collections.Counter()
    for (first, second), value in between.items():
        total[first] += value
        total[second] += value
    return total


def mismatch(first, second):
    """Difference of two capacitances in percent of their mean."""
    return 200.0 * abs(first - second) / (first + second)


def pair_table(total, pairs):
    """Rows of (net, net, fF, fF, %) for each pair, every net required."""
    rows = []
    for first, second in pairs:
        for net in (first, second):
            if total.get(net, 0.0) <= 0.0:
                raise MeasurementError(f"net {net} has no wiring capacitance in the netlist")
        rows.append((first, second, total[first] * 1e15, total[second] * 1e15,
                     mismatch(total[first], total[second])))
    return rows


def input_capacitance(between, total, positive="inp", negative="inn"):
    """Wiring capacitance of each input in differential and in common mode, in fF.

    A differential drive doubles the charge through the capacitance between the inputs, a common one
    moves none through it.
    """
    for net in (positive, negative):
        if total.get(net, 0.0) <= 0.0:
            raise MeasurementError(f"net {net} has no wiring capacitance in the netlist")
    across = between.get(tuple(sorted((positive, negative))), 0.0)
    return {
        "across_ff": across * 1e15,
        "differential_ff": {net: (total[net] + across) * 1e15 for net in (positive, negative)},
        "common_ff": {net: (total[net] - across) * 1e15 for net in (positive, negative)},
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="wiring capacitance of matched nets from an extracted netlist")
    parser.add_argument("netlist")
    parser.add_argument("--limit", type=float, default=2.0, help="largest difference of a pair, in percent")
    parser.add_argument("--pairs", default=",".join(f"{a}:{b}" for a, b in PAIRS),
                        help="pairs that the limit holds, as a:b,c:d")
    parser.add_argument("--show", default="", help="pairs printed only, as a:b,c:d")
    parser.add_argument("--inputs", action="store_true", help="print the input capacitances too")
    args = parser.parse_args(argv)
    try:
        gated = [tuple(item.split(":")) for item in args.pairs.split(",") if item]
        shown = [tuple(item.split(":")) for item in args.show.split(",") if item]
        if any(len(pair) != 2 for pair in gated + shown):
            raise MeasurementError("a pair is written as a:b")
        between = read_capacitors(args.netlist)
        total = totals(between)
        failed = []
        for rows, gate in ((pair_table(total, gated), True), (pair_table(total, shown), False)):
            for first, second, c1, c2, percent in rows:
                over = gate and percent > args.limit
                if over:
                    failed.append(f"{first}/{second}")
                note = "  over the limit" if over else ("" if gate else "  (printed only)")
                print(f"{first}/{second}: {c1:.2f} and {c2:.2f} fF, {percent:.2f} % apart{note}")
        if args.inputs:
            inputs = input_capacitance(between, total)
            print(f"inp/inn: {inputs['across_ff']:.2f} fF between the inputs")
            for net in INPUTS:
                print(f"{net}: {inputs['differential_ff'][net]:.2f} fF in differential mode, "
                      f"{inputs['common_ff'][net]:.2f} fF in common mode")
        print(f"total wiring: {sum(between.values()) * 1e15:.1f} fF")
    except (MeasurementError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if failed:
        print(f"error: {', '.join(failed)} more than {args.limit:g} % apart", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
