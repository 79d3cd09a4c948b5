* test case: the core's schematic, one device
.subckt foyrms_sqdiv VDD VSS IIN V2 PCAS
XP1C PSUM PCAS SUMS VDD sg13_hv_pmos w=160u l=2u ng=16
.ends foyrms_sqdiv
