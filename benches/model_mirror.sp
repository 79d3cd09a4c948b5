FoyRMS filter and output mirror in place, DC steps of the filter's input, default and crest mode
* The core sits at zero input with its quotient and the keep-alive return on FC, held near where
* the loop puts F, so only the bench's draw enters the filter. IDIV and IDIV2 reach v2gen and the
* core through ammeters, so the mirror works into its real loads. Power-down is wired as at the
* top level, so CREST switches the crest units through their own pass devices. It joins the gate
* line on the mirror's side (IFM), so VIF also carries what the crest units' gates take.
.param crest=0
.include spice/foyrms_v2gen.spice
.include spice/foyrms_sqdiv.spice
.include spice/foyrms_lpf.spice
.include spice/foyrms_mirror.spice
.include spice/foyrms_pdown.spice

VDD VDD 0 {vdd}
VLOAD VLOAD 0 {vdd}
XGEN VDD 0 I0 IDIV V2 NCAS PCAS PBIAS IB IFLOOR IDIV2 QG FC PBC foyrms_v2gen
XCORE VDD 0 IIN V2 IDIV2 FC NCAS PCAS PSUM QG QGC foyrms_sqdiv
XLPF VDD 0 F IF IB PG NG V2P foyrms_lpf
.nodeset v(F)={vdd-1.2}
XMIR VDD 0 IFM IFLOOR NCAS IRMS IDIV2M IDIVM IFC foyrms_mirror
XPD VDD 0 EN I0 IIN V2 NCAS PCAS PBIAS IDIV IDIV2 PSUM F PG NG IFM IFLOOR V2P QG CREST QGC IFC PBC foyrms_pdown
VEN EN 0 {vdd}
VCR CREST 0 {crest*vdd}
VFC FC 0 {vdd-1.2}

* ammeters
VIF IF IFM 0
VMDIV2 IDIV2 IDIV2M 0
VMDIV IDIV IDIVM 0

* the filter's input: 0.05 to 1 uA, Irms of 2 to 40 uA in the default mode, 1 ms a step
IDRAW F 0 pwl(0 50n 1m 50n 1.001m 100n 2m 100n 2.001m 250n 3m 250n 3.001m 500n 4m 500n
+ 4.001m 750n 5m 750n 5.001m 1u 6m 1u)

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

.control
save i(VIF) i(VOUT) i(VMDIV2) i(VMDIV) i(VDD) v(VDD) v(F) v(IFM) @n.xgen.xni1.nsg13_hv_nmos[ids]
alterparam crest = 0
reset
tran 2u 6m 0 2u
let drop = v(VDD) - v(F)
wrdata model_mirror.txt i(VIF) i(VOUT) i(VMDIV2) i(VMDIV) i(VDD) drop v(IFM) @n.xgen.xni1.nsg13_hv_nmos[ids]
destroy all
alterparam crest = 1
reset
tran 2u 6m 0 2u
let drop = v(VDD) - v(F)
wrdata model_mirror_crest.txt i(VIF) i(VOUT) i(VMDIV2) i(VMDIV) i(VDD) drop v(IFM) @n.xgen.xni1.nsg13_hv_nmos[ids]
destroy all
.endc
.end
