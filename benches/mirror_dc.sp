FoyRMS output mirror, floor on IDIV with no filter output
* IF carries no current, so every unit on it is off and IDIV carries only the floor. The mirror works
* into its real loads: IDIV into the V2 generator's turnaround, IDIV2 into the core at zero input, IRMS
* into the testbench load. EN rises from power-down at 100 us, so the run starts from a known state.
.include spice/foyrms_v2gen.spice
.include spice/foyrms_sqdiv.spice
.include spice/foyrms_pdown.spice

VDD VDD 0 {vdd}
XGEN VDD 0 I0 IDIV V2 NCAS PCAS PBIAS IB IFLOOR IDIV2 QG FC PBC foyrms_v2gen
XCORE VDD 0 IIN V2 IDIV2 FC NCAS PCAS PSUM QG QGC PBIAS OFF foyrms_sqdiv
XMIR VDD 0 IF IFLOOR NCAS IRMS IDIV2M IDIVM IFC foyrms_mirror
XPD VDD 0 EN I0 IIN V2 NCAS PCAS PBIAS IDIV IDIV2 PSUM FC PG NG IF IFLOOR V2P QG CREST QGC IFC PBC OFF foyrms_pdown
VEN EN 0 pwl(0 0 100u 0 110u {vdd})
VCR CREST 0 0

* filter node held where the loop puts it
VFC FC 0 {vdd-1.2}

* ammeters
VMDIV IDIV IDIVM 0
VMDIV2 IDIV2 IDIV2M 0

* ports
RIIN IIN 0 20meg
CIIN IIN 0 2p
RI0 I0S 0 10meg
CI0 I0S 0 1p
VI0A I0S I0 0
II0 0 I0S 5u
VLOAD VLOAD 0 {vdd}
XLOAD IRMS IRMS VLOAD VLOAD sg13_hv_pmos w=20u l=2u ng=2 as=6.8e-12 ad=6.8e-12 ps=41.36u pd=41.36u
CLOAD IRMS 0 1p

.control
save i(VMDIV) i(VMDIV2)
tran 5u 3m 0 5u
wrdata mirror_dc.txt i(VMDIV) i(VMDIV2)
.endc
.end
