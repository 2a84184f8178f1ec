# The drawn INTEG1

INTEG1 is drawn as a hierarchy of hand-placed cells on one symmetry axis (architecture.md,
Layout; design review R3-3 to R3-5), each a short klayout.db script:

| cell | script | what |
|---|---|---|
| gailad_integ1 | layout/gailad_integ1.py | places the three cells below and joins them with explicit straps; labels the ports; prints its own check |
| gailad_ota | layout/gailad_ota.py | the OTA, a leaf drawn on its own (its configuration signoff/gailad_ota.toml) |
| gailad_integ1_switches | layout/integ1_switches.py | the 17 HV switches, their phase lines, the row's substrate tie |
| gailad_integ1_array | layout/integ1_array.py | the 62 capacitor units and 59 dummies from a literal map |

layout/kit.py places the kit's PCells, via stacks and labels; nothing reads a netlist or decides a
route, and LVS is what shows that the drawing is cells/gailad_integ1.sp. `make layout` writes
build/gds/gailad_integ1.gds (kept only when the check below passes), `make layout-png` the two
pictures, `make margins` the rule margins, `make extract` the extraction that every bench of the
filter simulates (fingers merged, scripts/merge_fingers.py). Configuration:
signoff/gailad_integ1.toml (kind analog, the locked signoff/gailad_integ1.limits.toml included).

| INTEG1 | the OTA cell it places |
|---|---|
| ![INTEG1 layout](../docs/img/integ1_layout.png) | ![OTA cell](../docs/img/ota_layout.png) |

## Floorplan

112.8 x 246.9 um = 27,850 um2 (budget 35,000), bottom to top:
- the VDD and VSS buses under the OTA (2.4 um, Metal3 and Metal2), labelled at the middle, and a
  VDD and a VSS rail up each side: both ends of the OTA's rails are fed alike;
- the OTA, 100 x 84 um, its pins on its upper edge;
- the switch row's band of phase lines (Metal4: P1, P2 lowest, then P1D, P2D, CALH, CALBH, a VSS
  line at each edge), the row's substrate tie, the 17 switches (P side at the left, each N twin at
  its mirror image and drawn mirrored, the three P-N shorting switches on and beside the axis);
- a channel of Metal3 tracks in groups with VSS tracks between: summing nodes and top plates
  (SUMP, TPP, TPN, SUMN), outputs (OUTP, VCMI, OUTN), bottom plates, the input switches' nets;
  each P net's track has the same kind of neighbours as its N twin's;
- the array, 101.7 x 119.7 um: 11 x 11 units of 7.5 um at a pitch of 9.3 um in x and 11.1 um in y
  (one pitch in each direction throughout), a 9 x 9 inner grid inside a ring of dummies.

The summing nodes, outputs and VOCM go down across the row and the band to the OTA's pins
(Metal2, under a VSS Metal3 plate where they pass the phase lines); P1 and P2 go down from the band.

The array's map and why (layout/integ1_array.py; capitals P, small letters N, D a dummy):

```
DDDDDDDDDDD      C/c  C1 (16 units a side)
DvfiDDDIFVD      I/i  Vin branch (5)
DccccDCCCCD      F/f  V1 feedback branch (5)
DifvDDDVFID      V/v  V2 branch (5)
DCCCCDccccD
DDVFIDifvDD
DCCCCDccccD
DDIVFDfviDD
DccccDCCCCD
DDFIVDvifDD
DDDDDDDDDDD
```

Each N unit is its P twin mirrored about the axis. In every row the P units stand on one side, so
the row's top-plate line (Metal5, in the gap below the row) and its bottom-plate lines (Metal4,
under the row's own plates, reached by a Via4 straight down) hold a P net in one half and its N
twin in the other, as mirror images. The top plates reach their line by a TopMetal1 tab and a
TopVia1; the lines end on trunks (Metal3) under the centre column of dummies (summing nodes, top
plates, outputs) or under the ring's columns (the branches' bottom plates), shielded from above by
the dummies' VSS plates. The kit's fill-exclusion layers (datatype 23 of Activ, GatPoly,
Metal1-5, TopMetal1, TopMetal2, as the kit's filler macros read them) cover the whole array.

## Results

Runs of 2026-12-25 on the commit "INTEG1 channel: each P net's track has the neighbours ..."
(with r3-ota's OTA cell of 88dd701): `make layout` (its check), `signoff run
signoff/gailad_integ1.toml` (SIGNOFF PASS in 39 s: lock, DRC, LVS, extraction, the row at three
corners, the planted fault), `make extract`, `make margins`, `python3 scripts/cmfb_coupling.py
build/signoff/gailad_integ1/netlists/gailad_integ1.spice`, and the ac bench below. The figures of
the old drawing are those of design review R3-3 and notes of 2026-12-24 (old script, main at
737ef74), and of an extraction of that script's 63,561 um2 GDS (`signoff extract`, 2026-12-25),
recounted here as the sum of the extracted capacitors at each net.

| figure | old (placer-router script) | new (hand-placed hierarchy) |
|---|---|---|
| area | 63,561 um2 (152.7 x 416.3 um), 85 % wiring | 27,850 um2 (112.8 x 246.9 um) |
| extracted wiring, all nets | 1,698 fF (notes of 2026-12-24) | 660.2 fF |
| SUMP / SUMN, extracted | 149.4 / 149.2 fF | 30.96 / 30.39 fF (1.9 % apart) |
| TPP / TPN, extracted | 132.7 / 134.0 fF | 11.25 / 11.26 fF |
| OUTP / OUTN, extracted | 191.4 / 196.4 fF (2.5 %) | 55.95 / 56.21 fF (0.5 %) |
| BIP / BIN, extracted | 87.0 / 92.1 fF (BIN 5.6 % above) | 29.30 / 29.85 fF (1.8 %) |
| BFP / BFN, BVP / BVN, extracted | 91.1 / 94.7, 90.0 / 93.1 fF | 30.64 / 31.15, 30.16 / 30.30 fF |
| branch groups' centroids | up to 3 um off C1's in y (odd groups on an even grid, row pitches 28.24 and 30.24 um) | every group of each side on the centre (0.000 um in x and y) |
| N side | drawn unmirrored | the exact mirror of P |
| input pair | 91.5 um apart at the ends of a row | cross-quad in the OTA cell, both centroids at (0, 70) um |
| supply rails | one 0.3 um track a net | 2.4 um: VDD and VSS rails and buses, the OTA's rails |
| integ1_transfer, extracted (limit +-1 %) | tt -0.014, ss_cold +0.020, ff_hot -0.173 % | tt +0.030, ss_cold -0.021, ff_hot +0.039 % |
| a1_first (printed, not judged) | 0.3114 to 0.3117 | 0.31192 to 0.31223 |

The script's own check (`make layout`; layout/integ1_check.py, tests/test_integ1_check.py):

```
centroids (um from the array's centre, from the placed units):
  C1, Vin, V1 feedback, V2, P side and N side: dx = +0.000, dy = +0.000 each (16, 5, 5, 5 units)
wiring drawn in this script's cells (fF, to substrate, integ1_check.py's coefficients):
  SUMP   28.67   SUMN   28.67   apart 0.00 %
  TPP    27.63   TPN    27.63   apart 0.00 %
  OUTP   25.71   OUTN   25.71   apart 0.00 %
  BIP    26.18   BIN    26.18   apart 0.00 %
  BFP    26.71   BFN    26.71   apart 0.00 %
  BVP    27.25   BVN    27.25   apart 0.00 %
rails (um wide): VSS rails and bus (Metal2) 2.40, VDD rails and bus (Metal3) 2.40,
  OTA's VDD rail (drawn) 2.40, OTA's VSS rail (drawn) 2.40
area: 112.8 x 246.9 um = 27850 um2
budgets met: area <= 35000 um2, summing nodes <= 60 fF a side, P and N within 2 %, rails >= 2.0 um
```

Estimate against extraction. The check counts the wires drawn in INTEG1's own cells, each as if it
stood alone over the substrate (the kit's Magic coefficients); the OTA cell's wiring is not in it.
The OTA cell extracted alone (`signoff extract signoff/gailad_ota.toml gailad_ota`, same day)
gives INN 19.28, INP 18.60, OUTP 31.27, OUTN 31.45 fF. The extraction of INTEG1 less those leaves
about 11.7 fF (SUMP), 11.8 fF (SUMN), 24.7 fF (OUTP) and 24.8 fF (OUTN) to INTEG1's own wiring,
against the estimate's 28.67 and 25.71 fF: close for the outputs, whose lines run in the open,
2.4 times too high for the summing nodes, whose trunks run 0.5 um apart under the dummies' plates,
where Magic takes their fringe to the neighbours and plates rather than the substrate. The P/N
difference left in the extraction (SUMP 0.57 fF above SUMN) is mostly the OTA cell's own (INN
0.68 fF above INP).

Planted fault (tests/faults/array_map_dummy_as_vin.patch, the centre dummy of row 4 typed 'I'):
caught by LVS, "XN/XCIP01 is cap_cmim area=281.25 in the schematic and area=337.5 in the layout".
The check still passes on it (it prints the P side's Vin group as 6 units, 7.333 um off in y), so
the drawing is written and LVS is what refuses it.

Margins (`make margins`): LU.b 8.60 um (farthest N+ 11.40 um from a tie, in the OTA cell); Metal1
wide-line space 0.09 um (in the OTA cell); Metal2 0.26 um (VDD's exit from the OTA's rail beside
the VSS rail); Metal3 2.01 um; Metal5 0.10 um (the top-plate lines beside the plates); no Metal4
line wider than 0.39 um with a neighbour within 5.24 um; no 10 um class line; no TopMetal2.

CMFB couplings (scripts/cmfb_coupling.py on build/signoff/gailad_integ1/netlists/gailad_integ1.spice):
it fails, P1 -> VCTRL 0.328 fF, P2 -> VCTRL 0.243 fF, P1 -> AP and AN 0.308 fF each (limit 0.2 fF);
OUTP and OUTN into VCTRL 2.477 fF each, mirrored into AP/AN (1.927) and BP/BN (0.688). The OTA
cell extracted alone gives the same figures to the third decimal: they are the OTA cell's, and
INTEG1's straps add nothing measurable.

With the OTA cell redrawn for r3-bias's netlist (r3-ota at aaddbe3, merged; INTEG1's scripts
unchanged), the same day: `signoff run signoff/gailad_integ1.toml` SIGNOFF PASS (124 devices and
20 ports match, 761.5 fF of wiring), integ1_transfer tt +0.013 %, ss_cold -0.006 %, ff_hot
+0.046 % (a1_first 0.31175 to 0.31207), the fault caught as above; extracted SUMP / SUMN 32.92 /
32.91 fF (0.02 % apart; the OTA cell alone INN 21.23, INP 21.12 fF), OUTP / OUTN 66.10 / 66.37 fF,
TPP, TPN and the bottom plates as in the table; margins LU.b 8.95 um, Metal1 0.02 um (in the OTA
cell), Metal2 0.26, Metal3 2.01, Metal5 0.10 um; scripts/cmfb_coupling.py fails on P1 -> VCTRL
0.438 fF, P2 -> VCTRL 0.533 fF, P1 -> AP and AN 0.308 fF and OUTP/OUTN -> VCTRL 2.472/2.621 fF
(not equal), the OTA cell's own figures again. The pictures above are of this drawing. The ac
bench was not run again on it.

The bench's operating point converges only through ngspice's transient fallback (signoff's note):
the integrator has no DC solution with its switches open; the first microsecond, before the step,
settles the CMFB.

## The filter on this extraction

`signoff sim signoff/gailad.toml ac --corner tt --samples 0` on `make extract`'s netlist (138 MOS
fingers as 49 devices; the other blocks schematic), 2026-12-25, 6.5 min on a machine running three
other simulations: gain_100k_err -0.0033 dB, gain_500k_err -0.0008 dB, atten_2mhz 34.01 dB (rows
gain_100k, gain_500k, atten_2mhz met), gain_dc -6.021 dB, out_cm 0.586 V; 176,753 transient
iterations and 48,909 timepoints (ngspice's rusage). With the old drawing (notes of 2026-12-24,
3.9 min): -0.030 dB, -0.049 dB, 34.11 dB.

## History

The first drawn INTEG1 (commits up to 737ef74) was made by a script that read and flattened the
netlist, placed rows and channel-routed every net; its CMFB coupling fixes and loop-bench figures
are in notes/failures.md (Layout) and in this file's history.

# The drawn OTA (gailad_ota, a leaf cell)

`layout/gailad_ota.py` draws gailad_ota by hand on `layout/kit.py` (the kit's PCells, via stacks,
labels, tie rings): every coordinate is in the script, no netlist is read, and LVS against
cells/gailad_ota.sp is what proves the match. `make ota-layout` writes build/gds/gailad_ota.gds
(not committed), `make layout-png` the picture below; an integrator's script imports `draw`,
`WIDTH`, `HEIGHT` and `PINS` from it. Configuration: signoff/gailad_ota.toml (kind analog).

![OTA layout](../docs/img/ota_layout.png)

Outline 100 x 84 um (8,400 um2), the symmetry axis at x = 0, the bottom edge at y = 0; the P half
(INN, FP, GP, DP, OUTP, AP, BP) at the left, the N half mirrored at the right. Pins (PINS): INN and
INP at x -2.5 and +2.5, OUTP and OUTN at -14 and +14, P1 and P2 at -22.5 and +22.5, VOCM at -25.5
and VDDH (no connection inside) at +25.5, all on Metal3 at the top edge; IBIAS on Metal3 at the
bottom edge on the axis; VSS and VDD on Metal2 at both side edges. Rows, bottom to top: the VSS
rail, the folding sinks in two cross-coupled rows (ABBAABBA over BAABBAAB, 2.5 um fingers; the
replica's MR1 a finger at N1b's right end), the NMOS cascodes (twelve units ABABBBAAABAB; MR2
beside them), a substrate tie, then in the NWell the PMOS cascodes (two rows, ABBAAB over BAABBA),
the PMOS sources (ABBABAAB), the VDD rail, the tail and boosters, and the input pair as a
cross-quad (ABBA over BAAB, dummy fingers at each row end). The CMFB's capacitors and switches sit
at the upper left and right, mirrored; the phase and VOCM lines run along the top edge. The
script's docstring has the rest. (Orders and places as of the second pass, below; the figures of
this section are the first cut's.)

Figures of the drawing (`make ota-layout`, `$PYTHON_EXE scripts/layout_margins.py
build/gds/gailad_ota.gds gailad_ota`, and the extraction of the run below, 2026-12-25):

| item | value |
|---|---|
| area | 8,400 um2 (100.0 x 84.0 um) |
| rails | VSS 2.4 um (Metal1 and Metal2, over the substrate ring's bottom side), VDD 2.4 um (Metal2 across; Metal1 over an NWell tie inside the well), each labelled at both ends |
| input pair centroids (finger centres, equal fingers) | INP (0.0000, 70.0000) um, INN (0.0000, 70.0000) um: offset 0 in x and y (printed by the script) |
| LU.b margin | 8.95 um (farthest N+ 11.05 um from a substrate tie) |
| Metal1 wide-line space margin | 0.02 um; Metal2 1.01 um; Metal5 0.36 um |
| wiring capacitance (extraction, each net to all others) | INP 21.12 fF, INN 21.23 fF; OUTP 41.43, OUTN 41.61; FP 49.45, FN 51.80; VCTRL 43.95 fF; 455.9 fF in all |

Run: `signoff run signoff/gailad_ota.toml`, 2026-12-25 10:56 UTC, on the netlist of r3-bias
(6420779) with MP1/MP2 as 8 fingers: SIGNOFF PASS (lock, DRC, LVS, extraction, the row, the
fault), 14 s.

| item | result |
|---|---|
| DRC (kit's KLayout deck; density and antenna rules not run) | no violation |
| LVS (Magic, netgen) | 45 devices and 11 ports match |
| ota_dc_gain, extracted (limit >= 60 dB) | tt 63.40, ss_cold 64.52, ff_hot 61.04 dB (met) |
| IBIAS from gailad_bias at that corner | 9.994, 6.217, 15.51 uA |
| planted fault (tests/faults/ota_cascode_gate_crossed.patch, schematic and strap alike) | caught by ota_dc_gain (45.32, 47.23, 43.98 dB on the patched copy) |

The gain bench (benches/ota_gain.py) runs gailad_bias alone, then the OTA on its IB_OTA1 current,
VOCM and VCMI (notes/failures.md, Layout of the OTA, says why not in one deck). The schematic
gives the same gains (`signoff sim signoff/gailad_ota.toml ota_gain --corner C --schematic`: 63.40,
64.52, 61.04 dB): the wiring does not move a DC figure. With the first netlist (before r3-bias's
sinks, output branches and VBR replica) the same bench read 66.52, 67.76, 64.23 dB.

In the filter (signoff/gailad.toml gives gailad_ota its layout key; INTEG2's and INTEG3's OTAs
are then the drawn cell's merged extraction, INTEG1's the OTA inside its own drawing): the loop
bench at tt (`signoff sim signoff/gailad.toml loop --corner tt --samples 0`, 2026-12-25 10:45 UTC,
5.2 min) prints its margins; the clocked transient of the integrators puts the output CM of OTA1
at 597.12 mV, OTA2 (drawn) 598.38 mV and OTA3 (drawn) 601.04 mV against VOCM 600 mV (-2.9, -1.6,
+1.0 mV); dm_pm_deg 71.9 (the DAC servo's; the OTAs' 106.0, 101.2, 89.9), cm_pm_deg 98.9. Its
probed copies are gailad_ota_core, a schematic. The ac bench: notes/run_time.md.

Limits of the first cut, and what the second pass (below) did with them: the VBR replica's NMOS
devices stood 13 to 15 um from the sinks (now beside what each copies); FN and FP differed by 4.7 %
in wiring (now 1.1 %); the CMFB nodes' couplings failed scripts/cmfb_coupling.py (now within its
limits); the extraction drops mm_ok=1 from the cap_cmim units (as INTEG1's does), so a mismatch run
sees perfect CMFB capacitors (still so); no LEF.

## The drawn OTA's second pass (2026-12-25)

Commits 5aac932 (CMFB), 4c48f9b (P/N balance), e1d3c4d (sizes and the replica's places), bf8f89d
(XS9 0.4u), on layout/gailad_ota.py and cells/gailad_ota.sp; INTEG1's scripts unchanged. The
outline (100 x 84 um) and the pins stay.

**CMFB couplings.** The first cut's switches had their gate bars 0.36 um below a 0.3 um active and
their phase drops beside the drains' and sources' via stacks; P2's drop ran 0.4 um beside VCTRL's
trunk. Now each switch's gate runs down on poly to a contact 1 um below its active and straight
down to its phase line (P1's line at the contacts' level, P2's 0.7 um lower), and its drain and
source leave upwards from 0.45 um above the active. That took P2 -> VCTRL from 0.533 to 0.144 fF
but left P1 -> VCTRL at 0.375 fF and P1 -> AP/AN at 0.30 fF: Magic's extraction couples lines on
one layer over several um, and P1's Metal4 line ran 5 um from VCTRL's line along the caps' lower
edge and 2.3 um from the A plates' line under the top lines. A VSS line on Metal4 in each of those
gaps (y 56.4 and 80.3, from the switches to the substrate ring) took them to 0.043 and 0.050 fF.
S9 (the dummy switch, N side alone) moved from beside S7's OUTN strip to u 36 under the outer CC
unit, and its Metal3 and Metal4 wiring is drawn again, without a device, at the mirror place on
the P side: OUTP and OUTN then couple into VCTRL within 0.3 %.
`python3 scripts/cmfb_coupling.py build/signoff/gailad_integ1/netlists/gailad_integ1.spice` after
`signoff run signoff/gailad_integ1.toml` (commit bf8f89d, 2026-12-25; the OTA cell extracted alone
gives the same figures):

```
node               P1    P1D     P2    P2D      OUTP     OUTN
XOTA_VCTRL      0.080  0.000  0.138  0.000     2.503    2.511
XOTA_X0_AP      0.051  0.000  0.037  0.000     1.904    0.000
XOTA_X0_AN      0.051  0.000  0.037  0.000     0.000    1.904
XOTA_X0_BP      0.039  0.000  0.034  0.000     0.687    0.000
XOTA_X0_BN      0.039  0.000  0.034  0.000     0.000    0.687
cmfb_coupling: all within the limits
```

(First cut: P1 -> VCTRL 0.438, P2 -> VCTRL 0.533, P1 -> AP/AN 0.308, OUTP/OUTN -> VCTRL 2.472 /
2.621 fF.) What is left of P2 -> VCTRL (0.138 fF) is S6's own gate beside its VCTRL strip.

**P/N balance.** `python3 scripts/pn_wiring.py build/extracted/gailad_ota.spice` (each net's
extracted capacitance summed, difference over the smaller; `make layout extract`, commit bf8f89d):

```
P           fF  N           fF  apart
INP      21.12  INN      21.23   0.53 %
FN       51.81  FP       51.25   1.08 %
GN       22.63  GP       22.62   0.07 %
DN       23.83  DP       23.79   0.17 %
OUTP     42.07  OUTN     42.46   0.93 %
AP       10.55  AN       10.55   0.00 %
BP        9.71  BN        9.71   0.00 %
pn_wiring: every pair within 2 %
```

First cut: FN/FP 51.80/49.45 (4.75 %), DN/DP 21.26/20.10 (5.77 %), GN/GP 22.66/22.26 (1.80 %),
OUTP/OUTN 41.43/41.61, INP/INN 21.12/21.23. Causes and fixes, each checked on the extraction:
- the single-row pairs (N2, the cascodes; P2, the PMOS sources) were in mirror-symmetric orders
  (ABBAABBAABBA, ABBAABBA), so A stood at both ends beside the dummies' VSS or VDD strips (FN 2.5 fF
  more to VSS). Now ABABBBAAABAB and ABBABAAB: each device's centroid stays on the axis, and the
  row's mirror image swaps A and B (FN/FP 1.5 %, GN/GP 0.04 %);
- N1a's FN strap ran 1.5 um above the VSS rail's Metal2, N1b's FP strap 1.5 um below a tie with
  Metal1 alone: Metal2 over N1b's tie, and N1b's straps the exact mirror of N1a's (1.2 %);
- only P1b had a VDD strap, 0.8 um from its DN strap: a VDD strap in P1a too, and P1b's straps in
  the other order (DN/DP 0.1 %).

**The replica's NMOS devices.** MR1 (one sink finger) is now a finger of the sinks' own row N1b, at
its right end, with a sink dummy on one side and a dummy beyond (gate, drain and source on XR, a
shorted device) on the other; each sink row has two more fingers at each end so that both rows
stay alike (22 fingers, 19.7 um). MR1's centre stands 1.76 um from the nearest sink finger's (8.36
um from the row's centre), where it stood 13 to 15 um beyond the rows. MR2 (the replica's cascode)
stands 0.4 um beside the cascodes' row N2, bottom-aligned with it; MR4 (1/3 of a booster load)
0.4 um beside MB5, top-aligned with ML1, 5.4 um centre to centre from ML1.

**Drawing and runs** (2026-12-25, commit bf8f89d):

| item | value |
|---|---|
| `signoff run signoff/gailad_ota.toml` | SIGNOFF PASS (lock, DRC, LVS, extraction, the row, the fault), 16 s |
| ota_dc_gain, extracted (>= 60 dB) | tt 65.03, ss_cold 66.12, ff_hot 62.56 dB |
| the crossed-cascode fault | caught by ota_dc_gain (45.54, 47.42, 44.52 dB) |
| `signoff run signoff/gailad_integ1.toml` | SIGNOFF PASS: 124 devices and 20 ports match, 781.4 fF of wiring; integ1_transfer tt +0.053, ss_cold +0.051, ff_hot -0.071 %; the array-map fault caught by LVS |
| OTA cell wiring (extraction) | 475.9 fF (455.9 in the first cut) |
| `make margins` (OTA) | LU.b 11.07 um (farthest N+ 8.93 um from a tie); Metal1 wide-line space 0.02 um (unchanged, N1b's tie); Metal2 0.61; Metal5 0.36 um |

The loop bench's output CM and margins with this cell in all three integrators: notes/ota.md
("The drawn cell's second pass"). docs/img/ota_layout.png is this drawing (`make layout-png`);
docs/img/integ1_layout.png, which `make layout-png` also writes, was left as committed (it
shows the first cut's OTA inside INTEG1).
