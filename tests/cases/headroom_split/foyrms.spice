* test case: a top level of two blocks
.subckt foyrms VDD VSS IIN
XGEN VDD VSS IDIV V2 NCAS foyrms_v2gen
XCORE VDD VSS IIN V2 PCAS foyrms_sqdiv
CW2 V2 VSS 40f
.ends foyrms
