#!/usr/bin/env python3
"""Type out the integrators' capacitor arrays from cap_cmim units.

Each integrator file (cells/gailad_integ{1,2,3}.sp) is hand-written except the block between
'* BEGIN GENERATED ARRAYS' and '* END GENERATED ARRAYS', which this script rewrites in place.
Unit: cap_cmim w=7.5u l=7.5u mm_ok=1 (about 86 fF: 1.5 fF/um2 x 56.25 um2 plus the 40 aF/um
edge). Per side: C_u = 5 units (about 0.43 pF) for every sampling capacitor, C1 = C3 = 16 units,
L2 = 32 units. PLUS (top plate) is always the OTA side. The unit was 5.2 um square (41 fF) in the
first circuit; revision 2 enlarges its area 2.08 times for kT/C (noise budget <= 110 uVrms) and
keeps the counts, so no ratio and no design value moves.

Usage: python3 cells/gen_arrays.py   (from the repository root or from cells/)
"""
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "design"))
import ladder  # noqa: E402  (the one source of the unit counts)

UNIT = "cap_cmim w=7.5u l=7.5u mm_ok=1"
CU = ladder.CU_UNITS
C1, L2, C3 = ladder.drawn_units()

# name -> list of (instance prefix, top node, bottom node, units, comment)
ARRAYS = {
    "gailad_integ1.sp": [
        ("XC1P", "SUMP", "OUTP", C1, "C1, P side: OUTP to the summing node SUMP"),
        ("XC1N", "SUMN", "OUTN", C1, "C1, N side"),
        ("XCIP", "TPP", "BIP", CU, "Vin branch, P side"),
        ("XCIN", "TPN", "BIN", CU, "Vin branch, N side"),
        ("XCFP", "TPP", "BFP", CU, "V1 feedback branch (crossed), P side"),
        ("XCFN", "TPN", "BFN", CU, "V1 feedback branch (crossed), N side"),
        ("XCVP", "TPP", "BVP", CU, "V2 branch (crossed), P side"),
        ("XCVN", "TPN", "BVN", CU, "V2 branch (crossed), N side"),
    ],
    "gailad_integ2.sp": [
        ("XC2P", "SUMP", "OUTP", L2, "L2, P side"),
        ("XC2N", "SUMN", "OUTN", L2, "L2, N side"),
        ("XCAP", "TPP", "BAP", CU, "V1 branch (direct), P side"),
        ("XCAN", "TPN", "BAN", CU, "V1 branch (direct), N side"),
        ("XCBP", "TPP", "BBP", CU, "V3 branch (crossed), P side"),
        ("XCBN", "TPN", "BBN", CU, "V3 branch (crossed), N side"),
    ],
    "gailad_integ3.sp": [
        ("XC3P", "SUMP", "OUTP", C3, "C3, P side"),
        ("XC3N", "SUMN", "OUTN", C3, "C3, N side"),
        ("XCAP", "TPP", "BAP", CU, "V2 branch (direct, delayed), P side"),
        ("XCAN", "TPN", "BAN", CU, "V2 branch (direct, delayed), N side"),
        ("XCDP", "TPP", "BDP", CU, "damping branch (delay-free), P side"),
        ("XCDN", "TPN", "BDN", CU, "damping branch (delay-free), N side"),
    ],
}


def block(arrays):
    out = ["* BEGIN GENERATED ARRAYS (cells/gen_arrays.py; edit the script, not these lines)"]
    for prefix, top, bot, n, comment in arrays:
        out.append(f"* {comment}: {n} units")
        for k in range(1, n + 1):
            out.append(f"{prefix}{k:02d} {top} {bot} {UNIT}")
    out.append("* END GENERATED ARRAYS")
    return "\n".join(out)


def main():
    here = os.path.dirname(os.path.abspath(__file__))
    for name, arrays in ARRAYS.items():
        path = os.path.join(here, name)
        text = open(path).read()
        pat = re.compile(r"\* BEGIN GENERATED ARRAYS.*?\* END GENERATED ARRAYS", re.S)
        if not pat.search(text):
            raise SystemExit(f"{path}: no generated-array markers")
        text = pat.sub(lambda m: block(arrays), text)
        open(path, "w").write(text)


if __name__ == "__main__":
    main()
