FoyRMS wake-up with 10 nF on CAVG, 1 kHz sine at 20 uA rms
.include spice/foyrms.spice
.include benches/ports.inc
.param irms=20u
.param cext=10n
.param crest=0

VDD VDD 0 {vdd}
VLOAD VLOAD 0 {vdd}
XDUT VDD 0 IIN I0 EN CREST CAVG IRMS foyrms
CEXT CAVG 0 {cext}
IIN 0 IINX sin(0 {irms*sqrt(2)} 1k 0 0 0)
VIINS IINX IINS 0
II0 0 I0S 5u
VEN ENS 0 pwl(0 0 200u 0 200.01u {vdd})
VCR CRS 0 {crest*vdd}

.control
tran 5u 120m 0 5u
let iout = -i(VOUT)
wrdata cavg_wake.txt iout
.endc
.end
