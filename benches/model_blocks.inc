* FoyRMS filter and output mirror in place for the model's block runs, without the filter's draw
VDD VDD 0 {vdd}
VLOAD VLOAD 0 {vdd}
XGEN VDD 0 I0 IDIV V2 NCAS PCAS PBIAS IB IFLOOR IDIV2 QG FC PBC foyrms_v2gen
XCORE VDD 0 IIN V2 IDIV2 FC NCAS PCAS PSUM QG QGC PBIAS OFF foyrms_sqdiv
XLPF VDD 0 F IF IB PG NG V2P foyrms_lpf
.nodeset v(F)={vdd-1.2}
XMIR VDD 0 IFM IFLOOR NCAS IRMS IDIV2M IDIVM IFC foyrms_mirror
XPD VDD 0 EN I0 IIN V2 NCAS PCAS PBIAS IDIV IDIV2 PSUM F PG NG IFM IFLOOR V2P QG CREST QGC IFC PBC OFF foyrms_pdown
VEN EN 0 {vdd}
VCR CREST 0 {crest*vdd}
VFC FC 0 {vdd-1.2}

* ammeters
VIF IF IFM 0
VMDIV2 IDIV2 IDIV2M 0
VMDIV IDIV IDIVM 0

* ports
RIIN IIN 0 20meg
CIIN IIN 0 2p
RI0 I0S 0 10meg
CI0 I0S 0 1p
VI0A I0S I0 0
II0 0 I0S 5u
VOUT IRMS IRMSL 0
XLOAD IRMSL IRMSL VLOAD VLOAD sg13_hv_pmos w=20u l=2u ng=2 as=6.8e-12 ad=6.8e-12 ps=41.36u pd=41.36u
CLOAD IRMSL 0 1p
