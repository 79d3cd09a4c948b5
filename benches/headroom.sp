FoyRMS headroom, whole loop at 40 uA rms, or in crest mode at its largest claimed peak
* Saturation margin |VDS| - |VDSAT| of every cascode and of the V2 generator's PMOS source,
* from the kit's own operating-point outputs, over the last ten whole input periods.
* Series-segment devices are judged at their drain-end segment, which saturates first.
.include spice/foyrms.spice
.include benches/ports.inc
.param crest=0
.param irms=40u

VDD VDD 0 {vdd}
VLOAD VLOAD 0 {vdd}
XDUT VDD 0 IIN I0 EN CREST CAVG IRMS foyrms
IIN 0 IINX sin(0 {(1-crest)*irms*sqrt(2)} 10k 0 0 0)
* crest mode: pulses of either sign peaking at three times the RMS, 1/18 of a period each
IINP 0 IINX pulse(0 {crest*3*irms} 0 100n 100n {50u/9-100n} 100u)
IINN 0 IINX pulse(0 {-crest*3*irms} 50u 100n 100n {50u/9-100n} 100u)
VIINS IINX IINS 0
II0 0 I0S 5u
VEN ENS 0 pwl(0 0 10u 0 10.01u {vdd})
VCR CRS 0 {crest*vdd}

.control
save i(VIINS) i(VOUT) v(CAVG)
* cascodes of the summing mirror, the Isq sink, the output mirror, the filter bias and the filter
save @n.xdut.xcore.xp1c.nsg13_hv_pmos[vds] @n.xdut.xcore.xp1c.nsg13_hv_pmos[vdss]
save @n.xdut.xcore.xp2c.nsg13_hv_pmos[vds] @n.xdut.xcore.xp2c.nsg13_hv_pmos[vdss]
save @n.xdut.xcore.xqc.nsg13_hv_nmos[vds] @n.xdut.xcore.xqc.nsg13_hv_nmos[vdss]
save @n.xdut.xcore.xqc2.nsg13_hv_nmos[vds] @n.xdut.xcore.xqc2.nsg13_hv_nmos[vdss]
save @n.xdut.xmir.xref_cas.nsg13_hv_nmos[vds] @n.xdut.xmir.xref_cas.nsg13_hv_nmos[vdss]
save @n.xdut.xmir.xrms_cas.nsg13_hv_nmos[vds] @n.xdut.xmir.xrms_cas.nsg13_hv_nmos[vdss]
save @n.xdut.xmir.xdiv2_cas.nsg13_hv_nmos[vds] @n.xdut.xmir.xdiv2_cas.nsg13_hv_nmos[vdss]
save @n.xdut.xmir.xdiv_cas.nsg13_hv_nmos[vds] @n.xdut.xmir.xdiv_cas.nsg13_hv_nmos[vdss]
save @n.xdut.xcore.xqcc.nsg13_hv_nmos[vds] @n.xdut.xcore.xqcc.nsg13_hv_nmos[vdss]
save @n.xdut.xgen.xnbc.nsg13_hv_nmos[vds] @n.xdut.xgen.xnbc.nsg13_hv_nmos[vdss]
save @n.xdut.xlpf.xm4c.nsg13_hv_pmos[vds] @n.xdut.xlpf.xm4c.nsg13_hv_pmos[vdss]
* the cascode of M3 in the core
save @n.xdut.xcore.xm3ca.nsg13_hv_nmos[vds] @n.xdut.xcore.xm3ca.nsg13_hv_nmos[vdss]
* the V2 generator's source
save @n.xdut.xgen.xpg.nsg13_hv_pmos[vds] @n.xdut.xgen.xpg.nsg13_hv_pmos[vdss]
* M2 of the core (R7), and the sink at F below its cascode (R3)
save @n.xdut.xcore.xm2a.nsg13_hv_nmos[vds] @n.xdut.xcore.xm2a.nsg13_hv_nmos[vdss]
save @n.xdut.xcore.xqo.nsg13_hv_nmos[vds] @n.xdut.xcore.xqo.nsg13_hv_nmos[vdss]
* the input stage's common gates and mirror outputs, each judged while it conducts
save @n.xdut.xcore.xin.nsg13_hv_nmos[vds] @n.xdut.xcore.xin.nsg13_hv_nmos[vdss] @n.xdut.xcore.xin.nsg13_hv_nmos[ids]
save @n.xdut.xcore.xip.nsg13_hv_pmos[vds] @n.xdut.xcore.xip.nsg13_hv_pmos[vdss] @n.xdut.xcore.xip.nsg13_hv_pmos[ids]
save @n.xdut.xcore.xon.nsg13_hv_nmos[vds] @n.xdut.xcore.xon.nsg13_hv_nmos[vdss] @n.xdut.xcore.xon.nsg13_hv_nmos[ids]
save @n.xdut.xcore.xop.nsg13_hv_pmos[vds] @n.xdut.xcore.xop.nsg13_hv_pmos[vdss] @n.xdut.xcore.xop.nsg13_hv_pmos[ids]
tran 0.5u 4m 0 0.5u
let m_p1c = abs(@n.xdut.xcore.xp1c.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcore.xp1c.nsg13_hv_pmos[vdss])
let m_p2c = abs(@n.xdut.xcore.xp2c.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcore.xp2c.nsg13_hv_pmos[vdss])
let m_qc = abs(@n.xdut.xcore.xqc.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcore.xqc.nsg13_hv_nmos[vdss])
let m_qc2 = abs(@n.xdut.xcore.xqc2.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcore.xqc2.nsg13_hv_nmos[vdss])
let m_refc = abs(@n.xdut.xmir.xref_cas.nsg13_hv_nmos[vds]) - abs(@n.xdut.xmir.xref_cas.nsg13_hv_nmos[vdss])
let m_rmsc = abs(@n.xdut.xmir.xrms_cas.nsg13_hv_nmos[vds]) - abs(@n.xdut.xmir.xrms_cas.nsg13_hv_nmos[vdss])
let m_div2c = abs(@n.xdut.xmir.xdiv2_cas.nsg13_hv_nmos[vds]) - abs(@n.xdut.xmir.xdiv2_cas.nsg13_hv_nmos[vdss])
let m_divc = abs(@n.xdut.xmir.xdiv_cas.nsg13_hv_nmos[vds]) - abs(@n.xdut.xmir.xdiv_cas.nsg13_hv_nmos[vdss])
let m_qcc = abs(@n.xdut.xcore.xqcc.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcore.xqcc.nsg13_hv_nmos[vdss])
let m_nbc = abs(@n.xdut.xgen.xnbc.nsg13_hv_nmos[vds]) - abs(@n.xdut.xgen.xnbc.nsg13_hv_nmos[vdss])
let m_m4 = abs(@n.xdut.xlpf.xm4c.nsg13_hv_pmos[vds]) - abs(@n.xdut.xlpf.xm4c.nsg13_hv_pmos[vdss])
let m_pg = abs(@n.xdut.xgen.xpg.nsg13_hv_pmos[vds]) - abs(@n.xdut.xgen.xpg.nsg13_hv_pmos[vdss])
let m_m3c = abs(@n.xdut.xcore.xm3ca.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcore.xm3ca.nsg13_hv_nmos[vdss])
let m_m2 = abs(@n.xdut.xcore.xm2a.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcore.xm2a.nsg13_hv_nmos[vdss])
let m_qo = abs(@n.xdut.xcore.xqo.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcore.xqo.nsg13_hv_nmos[vdss])
let s_in = abs(@n.xdut.xcore.xin.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcore.xin.nsg13_hv_nmos[vdss])
let s_ip = abs(@n.xdut.xcore.xip.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcore.xip.nsg13_hv_pmos[vdss])
let s_on = abs(@n.xdut.xcore.xon.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcore.xon.nsg13_hv_nmos[vdss])
let s_op = abs(@n.xdut.xcore.xop.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcore.xop.nsg13_hv_pmos[vdss])
let c_in = abs(@n.xdut.xcore.xin.nsg13_hv_nmos[ids])
let c_ip = abs(@n.xdut.xcore.xip.nsg13_hv_pmos[ids])
let c_on = abs(@n.xdut.xcore.xon.nsg13_hv_nmos[ids])
let c_op = abs(@n.xdut.xcore.xop.nsg13_hv_pmos[ids])
let iout = -i(VOUT)
let vf = v(CAVG)
wrdata headroom.txt m_p1c m_p2c m_qc m_qc2 m_refc m_rmsc m_div2c m_divc m_qcc m_nbc m_m4 m_pg m_m3c m_m2 m_qo vf iout s_in c_in s_ip c_ip s_on c_on s_op c_op
.endc
.end
