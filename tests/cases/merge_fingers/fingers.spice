* two-finger pair, a lone switch and two look-alikes that must stay apart, two MIM units (one
* as Magic extracts it, without mm_ok), dummies on one net (left out) and a dummy whose bulk is
* on another net (kept) (a test input of scripts/merge_fingers.py)
.subckt blk A B G H VDD VSS
X0 A G B VSS sg13_lv_nmos ad=1.5p pd=8u as=1p ps=6u w=8u l=0.5u pre_layout=0
X1 B G A VSS sg13_lv_nmos ad=2p pd=10u as=1p ps=6u w=8u l=0.5u pre_layout=0
X2 A H B VSS sg13_lv_nmos ad=1p pd=6u as=1p ps=6u w=8u l=0.5u pre_layout=0
X3 A G B VSS sg13_lv_nmos ad=1p pd=6u as=1p ps=6u w=8u l=1u pre_layout=0
X4 A G VDD VDD sg13_lv_pmos ad=0.5p pd=4u as=0.5p ps=4u w=2u l=0.5u pre_layout=0
Cw0 A B 1.5e-15
X5 A B cap_cmim l=7.5u w=7.5u
X6 A VSS cap_cmim l=7.5u w=7.5u mm_ok=1
X7 VSS VSS VSS VSS sg13_lv_nmos ad=1p pd=6u as=9p ps=60u w=8u l=0.5u pre_layout=0
X8 VSS VSS cap_cmim l=7.5u w=7.5u
X9 A A A VDD sg13_lv_pmos ad=0.5p pd=4u as=3p ps=20u w=2u l=0.5u pre_layout=0
.ends blk
