FoyRMS crest mode, 10 kHz pulse train of crest factor 3
.include spice/foyrms.spice
.include benches/ports.inc
.param irms=10u
.param polarity=1
.param crest=1
.param cext=0

VDD VDD 0 {vdd}
VLOAD VLOAD 0 {vdd}
XDUT VDD 0 IIN I0 EN CREST CAVG IRMS foyrms
* averaging capacitor on CAVG, none unless a row sets one
CEXT CAVG 0 {cext}
* duty 1/9, so the peak is three times the RMS; 100 ns edges
IIN 0 IINX pulse(0 {3*polarity*irms} 0 100n 100n {100u/9-100n} 100u)
VIINS IINX IINS 0
II0 0 I0S 5u
VEN ENS 0 pwl(0 0 10u 0 10.01u {vdd})
VCR CRS 0 {crest*vdd}

.control
tran 0.5u 6m 0 0.5u
let iout = -i(VOUT)
wrdata crest_pulse.txt i(VIINS) iout
.endc
.end
