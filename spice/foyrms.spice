* FoyRMS top level
.subckt foyrms VDD VSS IIN I0 EN CREST CAVG IRMS

XGEN VDD VSS I0 IDIV V2 NCAS PCAS PBIAS IB IFLOOR IDIV2 QG CAVG PBC foyrms_v2gen
XCORE VDD VSS IIN V2 IDIV2 CAVG NCAS PCAS PSUM QG QGC PBIAS OFF foyrms_sqdiv
XLPF VDD VSS CAVG IF IB PG NG V2P foyrms_lpf
XMIR VDD VSS IF IFLOOR NCAS IRMS IDIV2 IDIV IFC foyrms_mirror
XPD VDD VSS EN I0 IIN V2 NCAS PCAS PBIAS IDIV IDIV2 PSUM CAVG PG NG IF IFLOOR V2P QG CREST QGC IFC PBC OFF foyrms_pdown

* estimated wire loads
* Routing between blocks is not drawn yet, so every inter-block net carries a
* lumped estimate of 20 fF per 100 um of Metal2 over the expected run.
CW1 IIN VSS 60f
CW2 V2 VSS 40f
CW3 IDIV VSS 60f
CW4 IDIV2 VSS 60f
CW5 CAVG VSS 80f
CW6 IF VSS 40f
CW7 IB VSS 40f
CW8 IFLOOR VSS 40f
CW9 NCAS VSS 80f
CW10 PCAS VSS 40f
CW11 PBIAS VSS 40f
CW12 PSUM VSS 40f
CW13 PG VSS 40f
CW14 NG VSS 40f
CW20 V2P VSS 40f
CW21 QG VSS 60f
CW17 I0 VSS 40f
CW18 IRMS VSS 40f
CW19 EN VSS 20f
CW22 CREST VSS 20f
CW23 CAVG VSS 100f
CW24 QGC VSS 40f
CW25 IFC VSS 60f
CW26 PBC VSS 40f
CW27 OFF VSS 60f
.ends foyrms
