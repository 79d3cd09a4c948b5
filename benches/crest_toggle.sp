FoyRMS crest mode selected and released while enabled, 20 uA rms
.include spice/foyrms.spice
.include benches/ports.inc
.param irms=20u
.param crest=1

VDD VDD 0 {vdd}
VLOAD VLOAD 0 {vdd}
XDUT VDD 0 IIN I0 EN CREST CAVG IRMS foyrms
IIN 0 IINX sin(0 {irms*sqrt(2)} 10k 0 0 0)
VIINS IINX IINS 0
II0 0 I0S 5u
VEN ENS 0 pwl(0 0 100u 0 100.01u {vdd})
* CREST rises at 1.1 ms and falls at 6.1 ms, 10 ns edges
VCR CRS 0 pwl(0 0 1.1m 0 1.10001m {crest*vdd} 6.1m {crest*vdd} 6.10001m 0)

.control
tran 0.5u 11.1m 0 0.5u
let iout = -i(VOUT)
wrdata crest_toggle.txt i(VIINS) iout
.endc
.end
