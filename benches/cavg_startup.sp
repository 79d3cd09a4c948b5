FoyRMS start-up with 10 nF on CAVG and zero input
.include spice/foyrms.spice
.include benches/ports.inc
.param cext=10n
.param crest=0

VDD VDD 0 {vdd}
VLOAD VLOAD 0 {vdd}
XDUT VDD 0 IIN I0 EN CREST CAVG IRMS foyrms
CEXT CAVG 0 {cext}
IIN 0 IINX 0
VIINS IINX IINS 0
II0 0 I0S 5u
VEN ENS 0 pwl(0 0 100u 0 100.01u {vdd})
VCR CRS 0 {crest*vdd}

.control
tran 20u 300m 0 20u
let iout = -i(VOUT)
wrdata startup.txt iout
.endc
.end
