FoyRMS active supply current, 20 uA rms
* The IIN and I0 sources are Norton sources to ground and the IRMS load hangs from VLOAD,
* so VDD carries the macro's own current only.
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
VEN ENS 0 pwl(0 0 10u 0 10.01u {vdd})
VCR CRS 0 {crest*vdd}

.control
tran 0.5u 3m 0 0.5u
let idd = -i(VDD)
wrdata active.txt idd
.endc
.end
