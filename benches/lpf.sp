FoyRMS low-pass filter loaded by the mirror, AC current transfer

* the neighbours' schematics, for the filter's own configuration (a configuration that lists
* them simulates its own copies instead)
.include spice/foyrms_v2gen.spice
.include spice/foyrms_mirror.spice

VDD VDD 0 {vdd}
XGEN VDD 0 I0 IDIV V2 NCAS PCAS PBIAS IB IFLOOR IDIV2 QG F VDD foyrms_v2gen
XLPF VDD 0 F IF IB PG NG V2P foyrms_lpf
.nodeset v(F)={vdd-1.2}
* crest lines as power-down leaves them in the default mode
XMIR VDD 0 IF IFLOOR NCAS IRMS IDIV2 IDIV 0 foyrms_mirror

* squarer stand-in: the turnaround as it is, IDIV2 into a diode with the 2Ic sink as in the macro
XSQ IDIV2 IDIV2 0 0 sg13_hv_nmos w=44u l=5u ng=11 as=1.496e-11 ad=1.496e-11 ps=95.48u pd=95.48u
VOUT IRMS IRMSL 0
XLOAD IRMSL IRMSL VDD VDD sg13_hv_pmos w=20u l=2u ng=2 as=6.8e-12 ad=6.8e-12 ps=41.36u pd=41.36u

* 0.5 uA drawn out of F with a unit AC part
IDRAW F 0 dc 0.5u ac 1

RI0 I0S 0 10meg
CI0 I0S 0 1p
VI0A I0S I0 0
II0 0 I0S 5u

.control
ac dec 40 10 1meg
let gain = mag(i(VOUT))/40
wrdata lpf.txt gain
.endc
.end
