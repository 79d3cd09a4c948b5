FoyRMS squarer/divider DC transfer
* Slow ramps of Iin stand in for a DC sweep: a plain .dc sweep of this core jumps to a
* non-physical solution with the isolated well's junctions, a transient cannot.
.param idiv=10u
.param tramp=20m

VDD VDD 0 {vdd}
XGEN VDD 0 I0 IDIV V2 NCAS PCAS PBIAS IB IFLOOR IDIV2 foyrms_v2gen
XCORE VDD 0 IIN V2 IDIV2 F NCAS PCAS PSUM foyrms_sqdiv

* bias block terminations: the filter's bias and the floor reference as loads
VIB IB 0 {vdd-1.2}
XFL IFLOOR IFLOOR 0 0 sg13_hv_nmos w=2u l=10u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68u pd=4.68u

* divisor and twice the divisor from bench sources
IDIVS IDIV 0 {idiv}
IDIV2S IDIV2 0 {2*idiv}

* filter node held, VF reads the 1:11 output
VF F 0 1.2

* ports
RI0 I0S 0 10meg
CI0 I0S 0 1p
VI0A I0S I0 0
II0 0 I0S 5u
RIIN IINS 0 20meg
CIIN IINS 0 2p
VIINA IINS IIN 0
IIN 0 IINS pwl(0 0 1m 0 {1m+tramp} {8*idiv} {2m+tramp} 0 {2m+2*tramp} {-8*idiv})

.control
alterparam idiv = 2u
reset
tran 10u 42m 0 10u
let isq = -i(VF)
wrdata sqdiv_dc_2u.txt i(VIINA) isq
destroy all
alterparam idiv = 10u
reset
tran 10u 42m 0 10u
let isq = -i(VF)
wrdata sqdiv_dc_10u.txt i(VIINA) isq
destroy all
alterparam idiv = 20u
reset
tran 10u 42m 0 10u
let isq = -i(VF)
wrdata sqdiv_dc_20u.txt i(VIINA) isq
destroy all
.endc
.end
