#!/usr/bin/env python3
"""Wiring couplings into the CMFB nodes of the OTA in an extracted netlist of gailad_integ1.

    python3 scripts/cmfb_coupling.py NETLIST.spice [--ota XOTA]

Reads the coupling capacitors (C lines between two nets) of the extracted subcircuit and prints,
for each CMFB node of the OTA instance (its control node VCTRL, or VCS and VCG where they are
apart, and the sensing caps' plates AP, AN, BP, BN):
- the coupling from each clock phase (P1, P1D, P2, P2D); limit PHASE_MAX_FF each;
- the coupling from OUTP and from OUTN. A node that both outputs reach alike (VCTRL, VCS, VCG)
  must get the two equally; a P/N pair of nodes (AP/AN, BP/BN) must get them mirrored
  (OUTP->AP = OUTN->AN, OUTN->AP = OUTP->AN). Equal means within OUT_TOL of the larger, or
  at most OUT_FLOOR_FF apart (0.01 fF under a 1 V output step moves VCTRL, ~0.5 pF, by 0.02 mV).
Exits 1 on a coupling over its limit, 2 on a netlist it can't read (no file, an unparsed C
line, no CMFB node, a missing output or phase port).
"""
import re
import sys

PHASES = ("P1", "P1D", "P2", "P2D")
SHARED = ("VCTRL", "VCS", "VCG")
PAIRS = (("AP", "AN"), ("BP", "BN"))
PHASE_MAX_FF = 0.2
OUT_TOL = 0.05
OUT_FLOOR_FF = 0.01


def read(path):
    """{frozenset({a, b}): fF} of the C lines, and the subcircuit's ports (upper case)."""
    try:
        text = open(path).read()
    except OSError as e:
        raise SystemExit2("cannot read %s: %s" % (path, e))
    text = re.sub(r"\n\+", " ", text)
    caps, ports = {}, None
    for line in text.splitlines():
        w = line.split()
        if not w or w[0].startswith("*"):
            continue
        if w[0].lower() == ".subckt":
            ports = [p.upper() for p in w[2:]]
        elif w[0][0] in "Cc":
            if len(w) < 4:
                raise SystemExit2("unparsed line: %s" % line)
            try:
                v = float(w[3]) * 1e15
            except ValueError:
                raise SystemExit2("unparsed value: %s" % line)
            a, b = w[1].upper(), w[2].upper()
            if a != b:
                k = frozenset((a, b))
                caps[k] = caps.get(k, 0.0) + v
    if ports is None:
        raise SystemExit2("%s holds no .subckt" % path)
    return caps, ports


class SystemExit2(Exception):
    pass


def nodes(caps, ota):
    """The OTA's CMFB nodes that the netlist names: {base name: net}."""
    names = {n for k in caps for n in k}
    found = {}
    for n in names:
        if not n.startswith(ota + "_"):
            continue
        base = n.split("_")[-1]
        if base in SHARED or any(base in p for p in PAIRS):
            if base in found and found[base] != n:
                raise SystemExit2("two nets %s and %s for the CMFB node %s" % (found[base], n, base))
            found[base] = n
    return found


def equal(a, b):
    return abs(a - b) <= OUT_TOL * max(a, b) or abs(a - b) <= OUT_FLOOR_FF


def check(caps, ports, ota="XOTA"):
    """Lines of the report and the list of failures."""
    for p in PHASES + ("OUTP", "OUTN"):
        if p not in ports:
            raise SystemExit2("the subcircuit has no port %s" % p)
    found = nodes(caps, ota)
    if not any(b in found for b in SHARED) or not all(b in found for p in PAIRS for b in p):
        raise SystemExit2("CMFB nodes of %s not found (have %s)" % (ota, sorted(found)))
    c = lambda a, b: caps.get(frozenset((a, b)), 0.0)
    lines, fails = [], []
    lines.append("%-14s %s  %8s %8s" % ("node", " ".join("%6s" % p for p in PHASES), "OUTP", "OUTN"))
    for base in [b for b in SHARED if b in found] + [b for p in PAIRS for b in p]:
        n = found[base]
        ph = [c(p, n) for p in PHASES]
        lines.append("%-14s %s  %8.3f %8.3f" % (n, " ".join("%6.3f" % v for v in ph), c("OUTP", n), c("OUTN", n)))
        for p, v in zip(PHASES, ph):
            if v > PHASE_MAX_FF:
                fails.append("%s -> %s %.3f fF > %.2f fF" % (p, n, v, PHASE_MAX_FF))
        if base in SHARED and not equal(c("OUTP", n), c("OUTN", n)):
            fails.append("OUTP -> %s %.3f fF, OUTN -> %s %.3f fF: not equal" % (n, c("OUTP", n), n, c("OUTN", n)))
    for bp, bn in PAIRS:
        np_, nn = found[bp], found[bn]
        for same, cross in (("OUTP", "OUTN"), ("OUTN", "OUTP")):
            a, b = c(same, np_), c(cross, nn)
            if not equal(a, b):
                fails.append("%s -> %s %.3f fF, %s -> %s %.3f fF: not mirrored" % (same, np_, a, cross, nn, b))
    return lines, fails


def main(argv):
    args = argv[1:]
    ota = "XOTA"
    if "--ota" in args:
        i = args.index("--ota")
        ota = args[i + 1].upper()
        del args[i:i + 2]
    if len(args) != 1:
        print(__doc__.strip().splitlines()[2].strip())
        return 2
    try:
        caps, ports = read(args[0])
        lines, fails = check(caps, ports, ota)
    except SystemExit2 as e:
        print("cmfb_coupling: %s" % e)
        return 2
    print("\n".join(lines))
    for f in fails:
        print("FAIL " + f)
    print("cmfb_coupling: %s" % ("%d over the limits" % len(fails) if fails else "all within the limits"))
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
