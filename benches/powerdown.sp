FoyRMS power-down supply current, I0 off, Iin 0 then +20 uA then -20 uA
.include spice/foyrms.spice
* The other blocks' schematics, for the power-down block's own configuration. A configuration
* that lists a block simulates its own netlist of it in place of these.
.include spice/foyrms_v2gen.spice
.include spice/foyrms_sqdiv.spice
.include spice/foyrms_lpf.spice
.include spice/foyrms_mirror.spice
.include benches/ports.inc
.param crest=0

VDD VDD 0 {vdd}
VLOAD VLOAD 0 {vdd}
XDUT VDD 0 IIN I0 EN CREST CAVG IRMS foyrms
IIN 0 IINX pwl(0 0 300u 0 310u 20u 600u 20u 620u -20u)
VIINS IINX IINS 0
II0 0 I0S 0
VEN ENS 0 0
VCR CRS 0 {crest*vdd}

.control
tran 1u 900u 0 1u
let idd = -i(VDD)
wrdata powerdown.txt idd v(IIN)
.endc
.end
