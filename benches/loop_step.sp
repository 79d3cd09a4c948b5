FoyRMS loop step, 20 to 40 uA rms and back
.include spice/foyrms.spice
.include benches/ports.inc
.param crest=0
.param irms=20u

VDD VDD 0 {vdd}
VLOAD VLOAD 0 {vdd}
XDUT VDD 0 IIN I0 EN CREST CAVG IRMS foyrms
BIIN 0 IINX i = sqrt(2)*irms*((time >= 2.1m && time < 4.1m) ? 2 : 1)*sin(2*pi*10k*time)
VIINS IINX IINS 0
II0 0 I0S 5u
VEN ENS 0 pwl(0 0 100u 0 100.01u {vdd})
VCR CRS 0 {crest*vdd}

.control
tran 0.5u 6.1m 0 0.5u
let iout = -i(VOUT)
wrdata loop_step.txt i(VIINS) iout
.endc
.end
