FoyRMS start-up from enable with zero input
.include spice/foyrms.spice
.include benches/ports.inc
.param crest=0

VDD VDD 0 {vdd}
VLOAD VLOAD 0 {vdd}
XDUT VDD 0 IIN I0 EN CREST CAVG IRMS foyrms
IIN 0 IINX 0
VIINS IINX IINS 0
II0 0 I0S 5u
VEN ENS 0 pwl(0 0 100u 0 100.01u {vdd})
VCR CRS 0 {crest*vdd}

.control
tran 1u 5m 0 1u
meas tran i0_pin_v find v(I0) at=99u
let i0_pin_mv = i0_pin_v*1000
print i0_pin_mv
let iout = -i(VOUT)
wrdata startup.txt iout
.endc
.end
