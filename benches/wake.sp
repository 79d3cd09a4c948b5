FoyRMS wake-up from enable, 20 uA rms applied, I0 on throughout
.include spice/foyrms.spice
.include benches/ports.inc
.param crest=0
.param irms=20u

VDD VDD 0 {vdd}
VLOAD VLOAD 0 {vdd}
XDUT VDD 0 IIN I0 EN CREST CAVG IRMS foyrms
IIN 0 IINX sin(0 {irms*sqrt(2)} 10k 0 0 0)
VIINS IINX IINS 0
II0 0 I0S 5u
VEN ENS 0 pwl(0 0 200u 0 200.01u {vdd})
VCR CRS 0 {crest*vdd}

.control
tran 0.5u 7.2m 0 0.5u
meas tran i0_pin_v find v(I0) at=199u
let i0_pin_mv = i0_pin_v*1000
print i0_pin_mv
let iout = -i(VOUT)
wrdata wake.txt iout
.endc
.end
