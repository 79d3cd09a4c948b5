FoyRMS overload recovery, 2 ms at 80 uA rms then 20 uA rms
.include spice/foyrms.spice
.include benches/ports.inc
.param crest=0
.param irms=20u
.param tstep=2.1m

VDD VDD 0 {vdd}
VLOAD VLOAD 0 {vdd}
XDUT VDD 0 IIN I0 EN CREST CAVG IRMS foyrms
BIIN 0 IINX i = sqrt(2)*(time < tstep ? 4*irms : irms)*sin(2*pi*10k*time)
VIINS IINX IINS 0
II0 0 I0S 5u
VEN ENS 0 pwl(0 0 100u 0 100.01u {vdd})
VCR CRS 0 {crest*vdd}

.control
tran 0.5u 8.1m 0 0.5u
let iout = -i(VOUT)
wrdata overload.txt i(VIINS) iout
.endc
.end
