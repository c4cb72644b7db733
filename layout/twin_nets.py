#!/usr/bin/env python3
"""Compare the extracted wiring capacitance of the twin nets of ota_core's two halves."""
import argparse
import re
import sys
from collections import defaultdict

TWINS = (("x1p", "x1n"), ("sa", "sb"), ("outp", "outn"))
UNITS = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([afpn]?)[fF]?", text)
    if not match:
        raise ValueError(f"capacitance {text!r} not read")
    return float(match[1]) * UNITS[match[2].lower()]


def wiring(netlist):
    """Capacitance on each net, in fF, from the capacitors of the extracted netlist."""
    total = defaultdict(float)
    text = re.sub(r"\n\+", " ", netlist)
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0][0] in "Cc" or len(fields) < 4:
            continue
        farads = value(fields[3])
        for net in fields[1:3]:
            total[re.split(r"[/.]", net)[-1]] += farads * 1e15
    return total


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("--limit-pct", type=float, default=2.0)
    args = parser.parse_args()
    total = wiring(open(args.netlist).read())
    failed = False
    for a, b in TWINS:
        if a not in total or b not in total:
            print(f"FAIL: {a} or {b} has no capacitance in {args.netlist}")
            failed = True
            continue
        difference = 200 * (total[a] - total[b]) / (total[a] + total[b])
        verdict = "pass" if abs(difference) <= args.limit_pct else "FAIL"
        failed |= verdict == "FAIL"
        print(f"{verdict}: {a} {total[a]:.1f} fF, {b} {total[b]:.1f} fF, {difference:+.2f} %")
    print("FAIL" if failed else "PASS")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
