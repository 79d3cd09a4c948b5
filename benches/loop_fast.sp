FoyRMS loop, 1 MHz sine
.include spice/foyrms.spice
.include benches/ports.inc
.param crest=0
.param irms=20u
.param freq=1meg
* about 50 steps a period, and never coarser than loop_sine's 0.5 us at low frequencies
.csparam tstep={min(1/(50*freq), 0.5u)}

VDD VDD 0 {vdd}
VLOAD VLOAD 0 {vdd}
XDUT VDD 0 IIN I0 EN CREST CAVG IRMS foyrms
IIN 0 IINX sin(0 {irms*sqrt(2)} {freq} 0 0 0)
VIINS IINX IINS 0
II0 0 I0S 5u
VEN ENS 0 pwl(0 0 10u 0 10.01u {vdd})
VCR CRS 0 {crest*vdd}

.control
save i(VIINS) i(VIINA) i(VOUT)
tran $&tstep 1.5m 0 $&tstep
let iout = -i(VOUT)
wrdata loop_fast.txt i(VIINS) i(VIINA) iout
.endc
.end
