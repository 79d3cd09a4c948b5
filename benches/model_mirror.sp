FoyRMS filter and output mirror in place, DC steps of the filter's input, default and crest mode
* The core sits at zero input with its quotient and the keep-alive return on FC, held near where
* the loop puts F, so only the bench's draw enters the filter. IDIV and IDIV2 reach v2gen and the
* core through ammeters, so the mirror works into its real loads. Power-down is wired as at the
* top level, so CREST switches the crest units through their own pass devices. It joins the gate
* line on the mirror's side (IFM), so VIF also carries what the crest units' gates take.
.param crest=0
.include spice/foyrms_v2gen.spice
.include spice/foyrms_sqdiv.spice
.include spice/foyrms_lpf.spice
.include spice/foyrms_mirror.spice
.include spice/foyrms_pdown.spice

.include benches/model_blocks.inc

* the filter's input: 0.05 to 1 uA, Irms of 2 to 40 uA in the default mode, 1 ms a step
IDRAW F 0 pwl(0 50n 1m 50n 1.001m 100n 2m 100n 2.001m 250n 3m 250n 3.001m 500n 4m 500n
+ 4.001m 750n 5m 750n 5.001m 1u 6m 1u)

.control
save i(VIF) i(VOUT) i(VMDIV2) i(VMDIV) i(VDD) v(VDD) v(F) v(IFM) @n.xgen.xni1.nsg13_hv_nmos[ids]
alterparam crest = 0
reset
tran 2u 6m 0 2u
let drop = v(VDD) - v(F)
wrdata model_mirror.txt i(VIF) i(VOUT) i(VMDIV2) i(VMDIV) i(VDD) drop v(IFM) @n.xgen.xni1.nsg13_hv_nmos[ids]
destroy all
alterparam crest = 1
reset
tran 2u 6m 0 2u
let drop = v(VDD) - v(F)
wrdata model_mirror_crest.txt i(VIF) i(VOUT) i(VMDIV2) i(VMDIV) i(VDD) drop v(IFM) @n.xgen.xni1.nsg13_hv_nmos[ids]
destroy all
.endc
.end
