#!/usr/bin/env python3
"""P/N balance of the drawn OTA's wiring, from its extraction.

    python3 scripts/pn_wiring.py build/extracted/gailad_ota.spice

Sums, for each net, the extracted capacitors (C lines) that touch it, and prints each P/N pair of
the OTA's nets with the two sums and how far apart they are (the difference over the smaller):
the inputs INP/INN, the fold nodes FN/FP, the cascodes' gates GN/GP, the PMOS sources' drains
DN/DP, the outputs OUTP/OUTN and the CMFB plates AP/AN, BP/BN. A net is found by its last name
(x0_fn is FN). Exits 1 when a pair is more than MAX_APART_PCT apart (the plan's P/N budget for
drawn wiring), 2 on a netlist it can't read or a pair it doesn't hold.
"""
import re
import sys

PAIRS = (("INP", "INN"), ("FN", "FP"), ("GN", "GP"), ("DN", "DP"), ("OUTP", "OUTN"), ("AP", "AN"), ("BP", "BN"))
MAX_APART_PCT = 2.0


class NetlistError(Exception):
    pass


def totals(text):
    """{last name, upper case: fF} summed over the C lines of an extracted netlist."""
    text = re.sub(r"\n\+", " ", text)
    out = {}
    for line in text.splitlines():
        w = line.split()
        if not w or w[0][0] not in "Cc" or w[0].startswith("*"):
            continue
        if len(w) < 4:
            raise NetlistError("unparsed line: %s" % line)
        try:
            value = float(w[3]) * 1e15
        except ValueError:
            raise NetlistError("unparsed value: %s" % line)
        for net in {w[1].upper(), w[2].upper()}:
            base = net.split("_")[-1]
            out[base] = out.get(base, 0.0) + value
    return out


def check(text):
    """Lines of the report and the pairs over the limit."""
    tot = totals(text)
    lines, fails = ["%-5s %8s  %-5s %8s  %s" % ("P", "fF", "N", "fF", "apart")], []
    for p, n in PAIRS:
        if p not in tot or n not in tot:
            raise NetlistError("no net %s" % (p if p not in tot else n))
        a, b = tot[p], tot[n]
        apart = 100.0 * abs(a - b) / min(a, b)
        lines.append("%-5s %8.2f  %-5s %8.2f  %5.2f %%" % (p, a, n, b, apart))
        if apart > MAX_APART_PCT:
            fails.append("%s/%s %.2f %% apart" % (p, n, apart))
    return lines, fails


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[2].strip())
        return 2
    try:
        lines, fails = check(open(argv[1]).read())
    except (OSError, NetlistError) as e:
        print("pn_wiring: %s" % e)
        return 2
    print("\n".join(lines))
    for f in fails:
        print("FAIL " + f)
    print("pn_wiring: %s" % ("%d pairs over %.0f %%" % (len(fails), MAX_APART_PCT) if fails
                             else "every pair within %.0f %%" % MAX_APART_PCT))
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
