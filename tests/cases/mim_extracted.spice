* test case: MIM devices as Magic writes them, two on the same nets, among two MOS fingers
.subckt block VDD VSS V2 IDIV2 QG
X0 IDIV2 VSS cap_cmim l=36.5u w=36.5u
X4 V2 QG VDD VDD sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=10u pre_layout=0
X7 IDIV2 QG cap_cmim l=56.6u w=56.6u
X9 VDD QG V2 VDD sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=10u pre_layout=0
X12 IDIV2 VSS cap_cmim l=36.5u w=36.5u
C0 V2 VSS 1.5f
.ends block
