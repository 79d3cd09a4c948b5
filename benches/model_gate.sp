FoyRMS output mirror's gate line, AC current transfer at one draw, default and crest mode
* The blocks of model_mirror with the filter's draw held at 250 nA, an Irms of 10 uA. Every gate
* on the line IF, the crest units' included, sits behind VIF, so i(VOUT)/i(VIF) rolls off at the
* pole of the line's capacitance against the reference unit.
.param crest=0
.include spice/foyrms_v2gen.spice
.include spice/foyrms_sqdiv.spice
.include spice/foyrms_lpf.spice
.include spice/foyrms_mirror.spice
.include spice/foyrms_pdown.spice

.include benches/model_blocks.inc

* the filter's input
IDRAW F 0 dc 250n ac 1

.control
save i(VIF) i(VOUT)
alterparam crest = 0
reset
ac dec 40 100 10meg
let gain = mag(i(VOUT) / i(VIF)) / 40
wrdata model_gate.txt gain
destroy all
alterparam crest = 1
reset
ac dec 40 100 10meg
let gain = mag(i(VOUT) / i(VIF)) / 40
wrdata model_gate_crest.txt gain
destroy all
.endc
.end
