#!/usr/bin/env python3
"""Merge a drawn cell's extracted MOS fingers into multi-finger devices for simulation.

    python3 scripts/merge_fingers.py IN.spice OUT.spice

IN is the extraction that `signoff extract` writes from the drawn layout (Magic: one device a gate
finger, each with its own ad, as, pd and ps). Fingers that are electrically one device (same
model, same l and other parameters, same gate and bulk, and the same two diffusion nets in either
order) become one device with w, ad, as, pd and ps summed and ng = the number of fingers, which
is how the kit's MOS subcircuits take a multi-finger device whose areas are given (as given, ng
only sets the finger count; the kit's comment: 'if as is given externally, no adjustment for ng
is done'). The signoff LVS check merges parallel devices the same way before it compares sizes.
Every other line (wiring capacitors, the subcircuit lines, comments) is copied as it is, but for
one thing: a cap_cmim line without mm_ok gets mm_ok=1. Magic's extraction drops the instance
parameter mm_ok, and the kit's cap_cmim draws its mismatch only with mm_ok=1, so without it a
mismatch run would see the drawn cells' capacitors as perfect. Every cap_cmim of the drawn cells'
schematics carries mm_ok=1 (tests/test_merge_fingers.py reads them to hold that).

A device whose every terminal is one net (a dummy MOS with drain, gate, source and bulk on one
rail; a dummy cap_cmim of the array's ring with both plates on VSS) is left out: no current flows
in it and no charge moves, so it changes no node's equation, and each would still cost an
evaluation (and a cap_cmim an inner node behind its 55 mohm) at every Newton iteration. A dummy
with any terminal on another net (a MOS with D = G = S on a signal net and its bulk on a rail)
loads that net and is kept. The signoff LVS check drops shorted dummies the same way.

Why: the drawn INTEG1 extracts as 124 finger devices against the schematic's 45, and each is a
PSP103 evaluation at every Newton iteration of every filter bench (notes/run_time.md).

OUT is generated (never committed) and says so in its first line. Exits 1 on a MOS line that
does not parse, a device with m other than 1, a cap_cmim line whose mm_ok is not 1, or an input
with no .subckt.
"""
import re
import sys
from collections import OrderedDict

SUMMED = ("w", "ad", "as", "pd", "ps")
SWAP = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd", "w": "w"}
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
MOS = re.compile(r"^(sg13_(?:lv|hv)_(?:n|p)mos)$")


class MergeError(Exception):
    pass


def number(text):
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]?)", text)
    if not m or m.group(2).lower() not in SCALE:
        raise MergeError("not a number: %r" % text)
    return float(m.group(1)) * SCALE[m.group(2).lower()]


def parse_mos(line, lineno):
    """(name, d, g, s, b, model, params) of an extracted MOS line, or None for any other line."""
    tok = line.split()
    if len(tok) < 6 or tok[0][:1] not in "Xx" or not MOS.match(tok[5]):
        return None
    params = OrderedDict()
    for kv in tok[6:]:
        if "=" not in kv:
            raise MergeError("line %d: parameter without '=': %r" % (lineno, kv))
        k, v = kv.split("=", 1)
        params[k.lower()] = v
    for k in SUMMED:
        if k not in params:
            raise MergeError("line %d: MOS device without %s" % (lineno, k))
        number(params[k])
    if "l" not in params:
        raise MergeError("line %d: MOS device without l" % lineno)
    if number(params.get("m", "1")) != 1.0:
        raise MergeError("line %d: m other than 1 is not merged" % lineno)
    if "ng" in params and number(params["ng"]) != 1.0:
        raise MergeError("line %d: a device with ng other than 1 is not a single finger" % lineno)
    return tok[0], tok[1], tok[2], tok[3], tok[4], tok[5], params


def one_net(line):
    """True for a MOS or cap_cmim instance line whose terminals are all one net."""
    tok = line.split()
    if len(tok) > 5 and tok[0][:1] in "Xx" and MOS.match(tok[5]):
        return len({t.upper() for t in tok[1:5]}) == 1
    if len(tok) > 3 and tok[0][:1] in "Xx" and tok[3].lower() == "cap_cmim":
        return tok[1].upper() == tok[2].upper()
    return False


def with_mismatch(line, lineno):
    """A cap_cmim instance line with mm_ok=1 (added when missing); any other line as it is."""
    tok = line.split()
    if len(tok) < 4 or tok[0][:1] not in "Xx" or tok[3].lower() != "cap_cmim":
        return line
    params = dict(kv.lower().split("=", 1) for kv in tok[4:] if "=" in kv)
    if "mm_ok" not in params:
        return line.rstrip() + " mm_ok=1"
    if params["mm_ok"] != "1":
        raise MergeError("line %d: a cap_cmim with mm_ok=%s" % (lineno, params["mm_ok"]))
    return line


def merge(lines):
    """Merged netlist lines; fingers are grouped within each subcircuit; devices whose terminals
    are all one net are left out."""
    out, groups, insub, seen_sub = [], None, False, False
    for n, line in enumerate(lines, 1):
        if one_net(line):
            continue
        low = line.strip().lower()
        if low.startswith(".subckt"):
            if insub:
                raise MergeError("line %d: .subckt inside a .subckt" % n)
            insub, seen_sub, groups = True, True, OrderedDict()
            out.append(line)
            continue
        if low.startswith(".ends"):
            if not insub:
                raise MergeError("line %d: .ends without .subckt" % n)
            out.extend(emit(groups))
            insub = False
            out.append(line)
            continue
        dev = parse_mos(line, n)
        if dev is None:
            out.append(with_mismatch(line, n))
            continue
        if not insub:
            raise MergeError("line %d: MOS device outside a subcircuit" % n)
        name, d, g, s, b, model, params = dev
        fixed = tuple((k, v) for k, v in params.items() if k not in SUMMED and k != "ng")
        key = (model, g, b, frozenset((d, s)), fixed)
        groups.setdefault(key, []).append(dev)
    if insub:
        raise MergeError("missing .ends")
    if not seen_sub:
        raise MergeError("no .subckt in the input")
    return out


def emit(groups):
    lines = []
    for fingers in groups.values():
        name, d, g, s, b, model, params = fingers[0]
        tot = dict.fromkeys(SUMMED, 0.0)
        for _, fd, _, _, _, _, fp in fingers:
            flip = fd != d  # the finger's drain is the first one's source: its areas swap sides
            for k in SUMMED:
                tot[k] += number(fp[SWAP[k] if flip else k])
        rest = " ".join("%s=%s" % (k, v) for k, v in params.items() if k not in SUMMED and k != "ng")
        lines.append("%s %s %s %s %s %s w=%.6gu ng=%d ad=%.6gp as=%.6gp pd=%.6gu ps=%.6gu %s" % (
            name, d, g, s, b, model, tot["w"] * 1e6, len(fingers), tot["ad"] * 1e12,
            tot["as"] * 1e12, tot["pd"] * 1e6, tot["ps"] * 1e6, rest))
    return lines


def count_one_net(lines):
    return sum(1 for l in lines if one_net(l))


def count_mim(lines):
    return sum(1 for l in lines if len(l.split()) > 3 and l.split()[3].lower() == "cap_cmim")


def count_mos(lines):
    return sum(1 for l in lines if len(l.split()) > 5 and MOS.match(l.split()[5]))


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py IN.spice OUT.spice", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as f:
            lines = f.read().splitlines()
        out = merge(lines)
    except (MergeError, OSError) as e:
        print("merge_fingers.py: %s" % e, file=sys.stderr)
        return 1
    before, after = count_mos(lines), count_mos(out)
    with open(argv[2], "w") as f:
        f.write("* generated by scripts/merge_fingers.py from %s: %d MOS fingers as %d devices, "
                "%d cap_cmim with mm_ok=1, %d devices on one net left out\n"
                % (argv[1], before, after, count_mim(out), count_one_net(lines)))
        f.write("\n".join(out) + "\n")
    print("merge_fingers.py: %d MOS fingers as %d devices, %d devices on one net left out -> %s"
          % (before, after, count_one_net(lines), argv[2]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
