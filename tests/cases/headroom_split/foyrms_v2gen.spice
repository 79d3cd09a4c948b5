* test case: the V2 generator's schematic, two devices
.subckt foyrms_v2gen VDD VSS IDIV V2 NCAS
XPG V2 IDIV VDD VDD sg13_hv_pmos w=500u l=10u ng=50
XNBC IBLPF NCAS BLPFS VSS sg13_hv_nmos w=2u l=2u ng=1
.ends foyrms_v2gen
