* test case: the V2 generator extracted, devices renumbered and XPG turned round
.subckt foyrms_v2gen VDD VSS IDIV V2 NCAS
X13 VDD IDIV V2 VDD sg13_hv_pmos w=500u l=10u ng=50
X149 IBLPF NCAS blpfs VSS sg13_hv_nmos w=2u l=2u
C1 V2 VSS 1f
.ends foyrms_v2gen
