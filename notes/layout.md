# The drawn INTEG1

`layout/gailad_integ1.py` (klayout.db, the kit's PCells) draws gailad_integ1: its OTA, its HV
switches and its capacitor arrays; `make layout` writes build/gds/gailad_integ1.gds (not
committed), `make layout-png` the picture below, `make margins` the two rule margins.
Every size comes from the netlists (cells/gailad_integ1.sp, cells/gailad_ota.sp, and the unit of
cells/gen_arrays.py). Configuration: signoff/gailad_integ1.toml (kind analog), which includes the
locked signoff/gailad_integ1.limits.toml.

![INTEG1 layout](../docs/img/integ1_layout.png)

Floorplan, top to bottom: the capacitor array (10 x 10 units: 62 units of C1 and the three branch
capacitors common-centroid per side, P and N interleaved, the two spare inner cells and a ring of
dummy units on VSS), the OTA's eight CMFB units, the 25 HV switches, the OTA's NMOS, its PMOS in
one NWell. Each row has a channel of Metal3 tracks below it and the tracks join on Metal2 trunks,
the P side's at the left and the N side's at the right (see notes/failures.md, Layout, for why the
wiring is mirrored and shielded).

## Results

Run: `signoff run signoff/gailad_integ1.toml`, 2026-12-24, layout of commit "INTEG1 layout:
VCTRL's track last in each channel ..." (unit 7.5 um), SIGNOFF PASS in about 35 s.

| item | result |
|---|---|
| DRC (kit's KLayout deck; density and antenna rules not run) | no violation |
| LVS (Magic, netgen) | 115 devices and 20 ports match |
| area | 63,561 um2 (152.7 x 416.3 um) |
| extracted wiring | 1,698 fF in all |
| integ1_transfer, extracted (limit +-1 %) | tt -0.014 %, ss_cold +0.020 %, ff_hot -0.173 % (met) |
| integ1_transfer, schematic, same bench (earlier run, see below) | tt -0.013 %, ss_cold -0.087 %, ff_hot +0.160 % |
| planted fault (a C1 unit's top plate on a net of its own) | caught by LVS |

After the OTA's DC gain fix (NMOS cascodes 80u/0.5u, booster loads at L=1u; notes/failures.md):
`make layout` and `signoff run signoff/gailad_integ1.toml`, 2026-12-24 16:40 UTC, 27 s: SIGNOFF
PASS (lock, pex, LVS, DRC, the row, the fault); 115 devices; area 60,616 um2 (147.4 x 411.3 um,
the same as the GDS of the cell before the fix, 7.5 um unit); integ1_transfer extracted tt
-0.002 %, ss_cold +0.036 %, ff_hot -0.149 % (met). layout/gailad_integ1.py was not changed.

The earlier figures (commit "Planted layout fault ...", unit 5.2 um: 51,838 um2, 1,436 fF, row
-0.001 / +0.070 / -0.194 %) predate the OTA's CMFB wiring below.

### The OTA's CMFB nodes

`python3 scripts/cmfb_coupling.py build/signoff/gailad_integ1/netlists/gailad_integ1.spice` after
the run above (fF, wiring couplings of the extraction; limits: a phase at most 0.2 fF into a CMFB
node; OUTP and OUTN equal into VCTRL, and mirrored into AP/AN and BP/BN, within 5 % or 0.01 fF):

| node | P1 | P1D | P2 | P2D | OUTP | OUTN |
|---|---|---|---|---|---|---|
| VCTRL | 0.000 | 0.000 | 0.073 | 0.002 | 2.417 | 2.460 |
| AP | 0.009 | 0.000 | 0.009 | 0.001 | 2.457 | 0.065 |
| AN | 0.009 | 0.000 | 0.009 | 0.001 | 0.061 | 2.404 |
| BP | 0.009 | 0.000 | 0.009 | 0.001 | 0.602 | 0.062 |
| BN | 0.009 | 0.000 | 0.009 | 0.001 | 0.062 | 0.633 |

Before (the extraction of the loop bench's run that refused its margins): P2 -> VCTRL 5.70 fF,
P1 -> AP/AN/BN 0.68 fF, P2 -> AP 1.06 fF, OUTP/OUTN -> VCTRL 5.06/2.27 fF. What changed and each
step's figures: notes/failures.md, Layout. The picture docs/img/integ1_layout.png is still the
earlier layout's (`make layout-png` redraws it).

The loop bench with this extraction in place of INTEG1's schematic (`signoff sim
signoff/gailad.toml loop --corner tt,ff_hot --samples 0`, 2026-12-24, same layout, 5.9 min for
both corners at once): it prints its margins at both corners.

| corner | OTA1 output CM - VOCM (drawn INTEG1) | OTA3 (schematic, same phase) | dm_pm_deg | cm_pm_deg |
|---|---|---|---|---|
| tt | -7.19 mV | -7.29 mV | 71.91 | 80.85 |
| ff_hot | -7.28 mV | -4.75 mV | 68.32 | 88.84 |

Before the fix the same bench refused to print them: OTA1 +41.8 mV (tt) and +54.1 mV (ff_hot)
above VOCM, against the deck's +-10 mV.

The schematic figures are from `signoff sim signoff/gailad_integ1.toml integ1 --corner C
--schematic`, 2026-12-24 (before the unit of revision 2; not run again), on cells/gailad_integ1.sp
without its wire loads. a1 from the first step alone (a1_first, printed, not judged) is 0.3114 to
0.3117 extracted in the run above, against 0.3112 to 0.3117 schematic in that earlier run: it also holds the OTA's finite gain.

The filter with this extraction in place of INTEG1's schematic: signoff/gailad.toml with
gailad_integ1 added to [library] cells and a [[cell]] entry giving its layout (a scratch copy of
the configuration, not committed), `signoff sim ... ac --corner tt --samples 0`, 2026-12-24, 3.9
min: gain_100k_err -0.030 dB, gain_500k_err -0.049 dB, atten_2mhz 34.11 dB (the schematic's in
the README: -0.013, -0.040, 34.14).

The bench's operating point converges only through ngspice's transient fallback (signoff's note):
the integrator has no DC solution with its switches open; the first microsecond, before the step,
settles the CMFB.

Margins (`make margins`, the GDS of the run above, 2026-12-24): LU.b 8.18 um (the farthest N+ is 11.82 um from a substrate
tie); Metal1 wide-line space 0.895 um above its 0.22 um; Metal5 0.36 um above 0.24 um (the MIM
bottom plates, 0.6 um apart); no Metal2-4 line wider than 0.39 um has a neighbour within 5.24 um;
no 10 um class line; no TopMetal2.

With the unit of revision 2 (cap_cmim 7.5 x 7.5 um, written into a scratch copy of gen_arrays.py
and the OTA's CMFB units; not committed), the same script gave DRC clean, LVS match and the row
met at the three corners (55,236 um2).

Not done yet: interdigitation or common centroid of the OTA's input pair and mirrors (each device
is one PCell in a row), guard rings, the supply rails' width (every net, supplies too, is a 0.3 um
track), a LEF.

# The drawn OTA (gailad_ota, a leaf cell)

`layout/gailad_ota.py` draws gailad_ota by hand on `layout/kit.py` (the kit's PCells, via stacks,
labels, tie rings): every coordinate is in the script, no netlist is read, and LVS against
cells/gailad_ota.sp is what proves the match. `make ota-layout` writes build/gds/gailad_ota.gds
(not committed), `make ota-layout-png` the picture below; an integrator's script imports `draw`,
`WIDTH`, `HEIGHT` and `PINS` from it. Configuration: signoff/gailad_ota.toml (kind analog).

![OTA layout](../docs/img/ota_layout.png)

Outline 100 x 84 um (8,400 um2), the symmetry axis at x = 0, the bottom edge at y = 0; the P half
(INN, FP, GP, DP, OUTP, AP, BP) at the left, the N half mirrored at the right. Pins (PINS): INN and
INP at x -2.5 and +2.5, OUTP and OUTN at -14 and +14, P1 and P2 at -22.5 and +22.5, VOCM at -25.5
and VDDH (no connection inside) at +25.5, all on Metal3 at the top edge; IBIAS on Metal3 at the
bottom edge on the axis; VSS and VDD on Metal2 at both side edges. Rows, bottom to top: the VSS
rail, the folding sinks in two cross-coupled rows (ABBAABBA over BAABBAAB, 2.5 um fingers), the
NMOS cascodes (twelve units ABBAABBAABBA), a substrate tie, then in the NWell the PMOS cascodes
(two rows, ABBAAB over BAABBA), the PMOS sources (ABBAABBA), the VDD rail, the tail and boosters,
and the input pair as a cross-quad (ABBA over BAAB, dummy fingers at each row end). The CMFB's
capacitors and switches sit at the upper left and right, mirrored; the phase and VOCM lines run
along the top edge. The script's docstring has the rest.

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

Known limits of this first cut: the VBR replica's NMOS devices (MR1, one sink finger; MR4, MR2)
stand right of the NMOS rows, 13 to 15 um from the sinks, not among them; the extraction drops
mm_ok=1 from the cap_cmim units (as INTEG1's does), so a mismatch run sees perfect CMFB
capacitors; FN and FP differ by 4.7 % in wiring; the CMFB nodes' couplings were not measured
(scripts/cmfb_coupling.py reads INTEG1's extraction); no LEF.
