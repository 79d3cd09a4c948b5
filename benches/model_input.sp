FoyRMS input pin and squarer/divider, AC transfer and sine runs at three divisors
* The blocks of sqdiv_dc, with the divisor set through the output mirror and F held by the filter at
* the loop's draw. The input is driven through the sensed converter's own 20 Mohm || 2 pF.
*
* AC: a unit AC current at a DC input of -1, 0 and +1 divisor. Each run writes the pin's voltage
* and current and the quotient drawn from FC, as real and imaginary parts, and the pin's DC voltage.
* The quotient's transfer is written for the record only. It carries the remainder's local loop,
* which acts after the square, so a sine's mean does not see it.
*
* Sine: 2.83 divisors peak, the loop's sine at this divisor, at 1 and 2 MHz from zero input. The
* pin and the remainder settle within 2 us, and the last four periods are judged.
.param idiv=10u
.param point=0
.param swing=0
.param frequency=1meg
.param crest=0

.include spice/foyrms_v2gen.spice
.include spice/foyrms_sqdiv.spice
.include spice/foyrms_lpf.spice
.include spice/foyrms_mirror.spice
.include spice/foyrms_pdown.spice

VDD VDD 0 {vdd}
XGEN VDD 0 I0 IDIV V2 NCAS PCAS PBIAS IB IFLOOR IDIV2 QG FC PBC foyrms_v2gen
XCORE VDD 0 IIN V2 IDIV2 FC NCAS PCAS PSUM QG QGC PBIAS OFF foyrms_sqdiv
XPD VDD 0 EN I0 IIN V2 NCAS PCAS PBIAS IDIV IDIV2 PSUM F PG NG IF IFLOOR V2P QG CREST QGC IFC PBC OFF foyrms_pdown
VEN EN 0 {vdd}
VCR CREST 0 {crest*vdd}

* divisor through the output mirror
XMIR VDD 0 IF IFLOOR NCAS MRMS IDIV2 IDIVM IFC foyrms_mirror
IIF 0 IF {idiv/20}
VMDIV IDIV IDIVM 0
VMRMS MRMS 0 1.2

* filter input where the loop puts it
XLPF VDD 0 F IFL IB PG NG V2P foyrms_lpf
.nodeset v(F)={vdd-1.2}
IDRAW F 0 {idiv/20}
EIFL IFL 0 IF 0 1
EFC FC 0 F 0 1

* ports
RI0 I0S 0 10meg
CI0 I0S 0 1p
VI0A I0S I0 0
II0 0 I0S 5u
RIIN IINS 0 20meg
CIIN IINS 0 2p
VIINA IINS IIN 0
IIN 0 IINX dc {point*idiv} ac 1 sin(0 {swing*idiv} {frequency} 0 0 0)
VIINS IINX IINS 0

.control
save v(IIN) i(VIINA) i(VIINS) i(EFC)

* AC at three DC inputs
foreach divisor 2 10 20
  alterparam idiv = {$divisor}u
  foreach point -1 0 1
    alterparam point = $point
    reset
    op
    let pin_dc = v(IIN)
    set dcplot = $curplot
    ac dec 20 1k 10meg
    let quotient = -i(EFC)
    let pin_op = real(frequency) * 0 + {$dcplot}.pin_dc
    wrdata model_input_{$divisor}u_{$point}.txt real(v(IIN)) imag(v(IIN)) real(i(VIINA)) imag(i(VIINA)) real(quotient) imag(quotient) pin_op
    destroy all
  end
end

* sines of the loop's amplitude from zero input
alterparam point = 0
alterparam swing = 2.83
foreach divisor 2 10 20
  alterparam idiv = {$divisor}u
  foreach megahertz 1 2
    alterparam frequency = {$megahertz}meg
    reset
    let step = 5e-9 / $megahertz
    let stop = 2e-6 + 4e-6 / $megahertz
    tran $&step $&stop 0 $&step
    let quotient = -i(EFC)
    wrdata model_input_{$divisor}u_{$megahertz}mhz.txt i(VIINS) quotient
    destroy all
  end
end
.endc
.end
