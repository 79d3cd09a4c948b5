FoyRMS local loops, remainder diode loop gain by double injection at QG
.include spice/foyrms_v2gen.spice
.include spice/foyrms_sqdiv.spice
.include spice/foyrms_lpf.spice
.include spice/foyrms_mirror.spice
.include spice/foyrms_pdown.spice
.include benches/ports.inc
.param crest=0
.param irms=4u
.param peak=0

VDD VDD 0 {vdd}
VLOAD VLOAD 0 {vdd}

* blocks as in the top level, with F and QG split
XGEN VDD 0 I0 IDIV V2 NCAS PCAS PBIAS IB IFLOOR IDIV2 QGA FC PBC foyrms_v2gen
XCORE VDD 0 IIN V2 IDIV2 FC NCAS PCAS PSUM QGB QGC PBIAS OFF foyrms_sqdiv
XLPF VDD 0 F IF IB PG NG V2P foyrms_lpf
XMIR VDD 0 IF IFLOOR NCAS IRMS IDIV2 IDIV IFC foyrms_mirror
XPD VDD 0 EN I0 IIN V2 NCAS PCAS PBIAS IDIV IDIV2 PSUM F PG NG IF IFLOOR V2P QGB CREST QGC IFC PBC OFF foyrms_pdown

* wire loads of the top level
CW1 IIN 0 60f
CW2 V2 0 40f
CW3 IDIV 0 60f
CW4 IDIV2 0 60f
CW5 F 0 80f
CW6 IF 0 40f
CW7 IB 0 40f
CW8 IFLOOR 0 40f
CW9 NCAS 0 80f
CW10 PCAS 0 40f
CW11 PBIAS 0 40f
CW12 PSUM 0 40f
CW13 PG 0 40f
CW14 NG 0 40f
CW20 V2P 0 40f
CW21 QGB 0 60f
CW17 I0 0 40f
CW18 IRMS 0 40f
CW19 EN 0 20f
CW22 CREST 0 20f
CW23 F 0 100f
CW24 QGC 0 40f
CW25 IFC 0 60f
CW26 PBC 0 40f

* RMS loop opened at the filter
* The filter gives the settled divisor for irms when F is drawn by irms/40. The core's
* output sinks into its own node, held at v(F), so the loop stays open at AC.
IFDRAW F 0 {irms/40}
EFC FC 0 F 0 1
* An ideal current source on F can run the operating point away in rhigh, so we give F a nodeset.
.nodeset v(F)={vdd-1.2}

* probe at QG
* VINJ's plus terminal and IINJ's current both go to the follower's side, as the post's Tian
* combination expects.
VINJ QGA QGB dc 0 ac 1
IINJ 0 QGA dc 0 ac 0

* ports, input held at a DC level
IIN 0 IINX {peak*sqrt(2)*irms}
VIINS IINX IINS 0
II0 0 I0S 5u
VEN ENS 0 {vdd}
VCR CRS 0 {crest*vdd}

.control
* XQO copies 1/11 of the remainder into FC, and the draw goes along for the post's check of the
* operating point. The points are unrolled, one file each, because foreach does not expand a
* variable inside a file name. A small |T| is the difference of large probe readings, hence numdgt.
set numdgt=12
save v(qga) i(vinj) i(efc) i(vout)
op
ac dec 40 10 10g
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 10 10g
let remainder = 0*frequency - 11*op1.i(efc)
let output = 0*frequency - op1.i(vout)
let draw = 0*frequency + @ifdraw[dc]
wrdata local_loops_zero.txt ac1.v(qga) ac1.i(vinj) ac2.v(qga) ac2.i(vinj) remainder output draw
destroy all
alterparam peak = 1
reset
op
ac dec 40 10 10g
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 10 10g
let remainder = 0*frequency - 11*op1.i(efc)
let output = 0*frequency - op1.i(vout)
let draw = 0*frequency + @ifdraw[dc]
wrdata local_loops_plus.txt ac1.v(qga) ac1.i(vinj) ac2.v(qga) ac2.i(vinj) remainder output draw
destroy all
alterparam peak = -1
reset
op
ac dec 40 10 10g
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 10 10g
let remainder = 0*frequency - 11*op1.i(efc)
let output = 0*frequency - op1.i(vout)
let draw = 0*frequency + @ifdraw[dc]
wrdata local_loops_minus.txt ac1.v(qga) ac1.i(vinj) ac2.v(qga) ac2.i(vinj) remainder output draw
destroy all
.endc
.end
