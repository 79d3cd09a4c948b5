FoyRMS squarer/divider DC transfer
* Slow ramps of Iin stand in for a DC sweep: a plain .dc sweep of this core jumps to a
* non-physical solution with the isolated well's junctions, a transient cannot. Iin rests at zero
* for 2 ms between the ramps, so the filter has settled before the negative ramp is judged.
.param idiv=10u
.param tramp=20m
.param crest=0

.include spice/foyrms_v2gen.spice
.include spice/foyrms_lpf.spice
.include spice/foyrms_mirror.spice
.include spice/foyrms_pdown.spice

VDD VDD 0 {vdd}
XGEN VDD 0 I0 IDIV V2 NCAS PCAS PBIAS IB IFLOOR IDIV2 QG FC PBC foyrms_v2gen
XCORE VDD 0 IIN V2 IDIV2 FC NCAS PCAS PSUM QG QGC PBIAS OFF foyrms_sqdiv
XPD VDD 0 EN I0 IIN V2 NCAS PCAS PBIAS IDIV IDIV2 PSUM F PG NG IF IFLOOR V2P QG CREST QGC IFC PBC OFF foyrms_pdown
VEN EN 0 {vdd}
VCR CREST 0 {crest*vdd}

* divisor through the output mirror
* A bench current into IF sets the divisor, so IDIV and IDIV2 with their floors come from the
* mirror. VMDIV reads the divisor that reaches the V2 generator.
XMIR VDD 0 IF IFLOOR NCAS MRMS IDIV2 IDIVM IFC foyrms_mirror
IIF 0 IF {idiv/20}
VMDIV IDIV IDIVM 0
VMRMS MRMS 0 1.2

* filter input where the loop puts it
* The filter carries the loop's mean draw If at this divisor, with its output held at the mirror's
* input. The core's node FC follows F, so a clipped quotient far above anything the loop feeds
* the filter cannot pull F down.
XLPF VDD 0 F IFL IB PG NG V2P foyrms_lpf
.nodeset v(F)={vdd-1.2}
IDRAW F 0 {idiv/20}
EIFL IFL 0 IF 0 1
EFC FC 0 F 0 1

* ports
RI0 I0S 0 10meg
CI0 I0S 0 1p
VI0A I0S I0 0
II0 0 I0S 5u
RIIN IINS 0 20meg
CIIN IINS 0 2p
VIINA IINS IIN 0
IIN 0 IINS pwl(0 0 1m 0 {1m+tramp} {8*idiv} {2m+tramp} 0 {4m+tramp} 0 {4m+2*tramp} {-8*idiv})

.control
alterparam idiv = 2u
reset
tran 10u 44m 0 10u
let isq = -i(EFC)
wrdata sqdiv_dc_2u.txt i(VIINA) isq i(VMDIV) v(IIN)
destroy all
alterparam idiv = 10u
reset
tran 10u 44m 0 10u
let isq = -i(EFC)
wrdata sqdiv_dc_10u.txt i(VIINA) isq i(VMDIV) v(IIN)
destroy all
alterparam idiv = 20u
reset
tran 10u 44m 0 10u
let isq = -i(EFC)
wrdata sqdiv_dc_20u.txt i(VIINA) isq i(VMDIV) v(IIN)
destroy all
.endc
.end
