* FoyRMS squarer/divider core
.subckt foyrms_sqdiv VDD VSS IIN V2 IDIV2 F NCAS PCAS PSUM QG QG2 PBIAS OFF

* Every constant-sum device is two 10.5u/3.5u segments in series (W/L 1.5, 74 um2). The drain
* segment takes almost all of VDS, so the composite sees half the drain sensitivity of one
* segment: M2 and the stack's S2 see different drains and have no room for a cascode. The
* length is a trade between the pole of the pair's node PAIR and the mismatch: against 4.5 um
* segments, 3.5 um took a 1 MHz sine at 4 uA rms from -4.8% to -4.3% at slow_cold and the
* mismatch sigma at 20 uA rms from 1.05% to 1.14% (schematic, 30 seeds).

* input stage
* A complementary common-gate stage holds the pin IIN at a low impedance and hands its current to
* the pair's node through two mirrors, so the source's capacitance no longer divides the current.
* XIN and XIP run at Iq = 5 uA from a replica chain; each mirror passes one polarity, inverted,
* which the square does not see. Only the mirror ratios set the offset and the gain at PAIR.
XIQ VGN PBIAS VDD VDD sg13_hv_pmos w=50u l=2u ng=5 as=1.7e-11 ad=1.7e-11 ps=101.36u pd=101.36u  $ Iq from the PBIAS line, 5 uA
XINB VGN VGN RS VSS sg13_hv_nmos w=20u l=1u ng=2 as=6.8e-12 ad=6.8e-12 ps=41.36u pd=41.36u  $ replica of XIN
XIPB VGP VGP RS RS sg13_hv_pmos w=40u l=1u ng=4 as=1.36e-11 ad=1.36e-11 ps=81.36u pd=81.36u  $ replica of XIP
XIGP VGP VGP VSS VSS sg13_hv_nmos w=40u l=1u ng=4 as=1.36e-11 ad=1.36e-11 ps=81.36u pd=81.36u  $ lifts VGP by one wide VGS, so XIP stays out of triode above PD
XIN ND VGN IIN VSS sg13_hv_nmos w=20u l=1u ng=2 as=6.8e-12 ad=6.8e-12 ps=41.36u pd=41.36u  $ wide and short: moderate inversion at Iq, small capacitance on IIN
XIP PD VGP IIN IIN sg13_hv_pmos w=40u l=1u ng=4 as=1.36e-11 ad=1.36e-11 ps=81.36u pd=81.36u  $ well on IIN, as XIPB's on RS
XSGN VGN OFF VSS VSS sg13_hv_nmos w=1u l=2u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68u pd=2.68u  $ holds XIN off in power-down, leaks far below a nanoampere

* stage mirrors
* No cascodes: the devices carry no current for half of each cycle, and PD and ND sit within
* 0.6 V of PAIR, which costs under 0.5% of gain at L = 5 and 2.5 um. The lengths are a trade
* between the mirror pole (above 20 MHz at 5 uA) and the mismatch (about 0.6% and 0.45%).
XAN PD PD VSS VSS sg13_hv_nmos w=20u l=5u ng=2 as=6.8e-12 ad=6.8e-12 ps=41.36u pd=41.36u  $ positive half into an NMOS sink on PAIR
XON PAIR PD VSS VSS sg13_hv_nmos w=20u l=5u ng=2 as=6.8e-12 ad=6.8e-12 ps=41.36u pd=41.36u
XBP ND ND VDD VDD sg13_hv_pmos w=20u l=2.5u ng=2 as=6.8e-12 ad=6.8e-12 ps=41.36u pd=41.36u  $ negative half into a PMOS source on PAIR
XOP PAIR ND VDD VDD sg13_hv_pmos w=20u l=2.5u ng=2 as=6.8e-12 ad=6.8e-12 ps=41.36u pd=41.36u

* V2 stack, fed with Id + Ic by the turnaround
XS2A V2 V2 S2M MID sg13_hv_nmos w=10.5u l=3.5u ng=2 as=3.57e-12 ad=3.57e-12 ps=22.36u pd=22.36u  $ matches M2, body on source
XS2B S2M V2 MID MID sg13_hv_nmos w=10.5u l=3.5u ng=2 as=3.57e-12 ad=3.57e-12 ps=22.36u pd=22.36u
XISOS2 MID VDD VSS isolbox l=9.779e-6 w=88.301e-6  $ isolated p-well of S2, area and perimeter as drawn
XS1A MID MID S1M VSS sg13_hv_nmos w=10.5u l=3.5u ng=2 as=3.57e-12 ad=3.57e-12 ps=22.36u pd=22.36u  $ matches M1
XS1B S1M MID VSS VSS sg13_hv_nmos w=10.5u l=3.5u ng=2 as=3.57e-12 ad=3.57e-12 ps=22.36u pd=22.36u

* constant-sum pair
XM1A PAIR PAIR M1M VSS sg13_hv_nmos w=10.5u l=3.5u ng=2 as=3.57e-12 ad=3.57e-12 ps=22.36u pd=22.36u  $ largest Vov with V2 <= 2.35 V at slow_cold
XM1B M1M PAIR VSS VSS sg13_hv_nmos w=10.5u l=3.5u ng=2 as=3.57e-12 ad=3.57e-12 ps=22.36u pd=22.36u
XM2A PSUM V2 M2M PAIR sg13_hv_nmos w=10.5u l=3.5u ng=2 as=3.57e-12 ad=3.57e-12 ps=22.36u pd=22.36u  $ same as M1, body on source
XM2B M2M V2 PAIR PAIR sg13_hv_nmos w=10.5u l=3.5u ng=2 as=3.57e-12 ad=3.57e-12 ps=22.36u pd=22.36u
XISO2 PAIR VDD VSS isolbox l=22.020e-6 w=23.320e-6  $ isolated p-well of M2, area and perimeter as drawn

* copy of I1 into the sum
XM3A M3D PAIR M3M VSS sg13_hv_nmos w=10.5u l=3.5u ng=2 as=3.57e-12 ad=3.57e-12 ps=22.36u pd=22.36u  $ same as M1
XM3B M3M PAIR VSS VSS sg13_hv_nmos w=10.5u l=3.5u ng=2 as=3.57e-12 ad=3.57e-12 ps=22.36u pd=22.36u
XM3CA PSUM V2 M3CM M3D sg13_hv_nmos w=10.5u l=3.5u ng=2 as=3.57e-12 ad=3.57e-12 ps=22.36u pd=22.36u  $ as M2 at I1, holds M3's drain where M1's is at Iin = 0
XM3CB M3CM V2 M3D M3D sg13_hv_nmos w=10.5u l=3.5u ng=2 as=3.57e-12 ad=3.57e-12 ps=22.36u pd=22.36u
XISO3C M3D VDD VSS isolbox l=7.495e-6 w=117.905e-6  $ isolated p-well of M3C, area and perimeter as drawn

* summing mirror, S = I1 + I2
XP1 SUMS PSUM VDD VDD sg13_hv_pmos w=1280u l=4u ng=128 as=4.352e-10 ad=4.352e-10 ps=2561.36u pd=2561.36u  $ W/L 320 keeps PSUM high at the 60 uA peak, 5120 um2 for matching
XP1C PSUM PCAS SUMS VDD sg13_hv_pmos w=160u l=2u ng=16 as=5.44e-11 ad=5.44e-11 ps=321.36u pd=321.36u  $ cascoded diode, equal VSD on both sides
XP2 COPYS PSUM VDD VDD sg13_hv_pmos w=1280u l=4u ng=128 as=4.352e-10 ad=4.352e-10 ps=2561.36u pd=2561.36u  $ 1:1 copy of S
XP2C IDIV2 PCAS COPYS VDD sg13_hv_pmos w=160u l=2u ng=16 as=5.44e-11 ad=5.44e-11 ps=321.36u pd=321.36u  $ same as XP1C

* remainder Isq = S - IDIV2
* XQ's gate QG is driven from IDIV2 by the follower in foyrms_v2gen, one VGS lower, so IDIV2 stays
* near 1.2 V when Isq is small and the IDIV2 sink keeps its cascode saturated.
XQCC IDIV2 NCAS QD VSS sg13_hv_nmos w=176u l=2u ng=22 as=5.984e-11 ad=5.984e-11 ps=353.36u pd=353.36u  $ XQ and XQO see the same VDS
XQ QD QG VSS VSS sg13_hv_nmos w=176u l=10u ng=11 as=5.984e-11 ad=5.984e-11 ps=353.36u pd=353.36u  $ 11 units of 16/10, one more than 10 for the measured square-law excess
XQO FOUT QG VSS VSS sg13_hv_nmos w=16u l=10u ng=1 as=5.44e-12 ad=5.44e-12 ps=33.36u pd=33.36u  $ 1 unit, Isq/11; 160 um2 for matching
XQC F NCAS FOUT VSS sg13_hv_nmos w=16u l=2u ng=2 as=5.44e-12 ad=5.44e-12 ps=33.36u pd=33.36u  $ 1/11 of XQCC: low VGS, so XQO keeps its VDS at the Isq peak

* crest units
* With the divisor at Irms a second copy doubles the draw from F, and a twelfth diode unit takes
* out the larger square-law excess of peaks below 1.5 divisors. Their gate line QG2 is switched
* between QG and VSS in foyrms_pdown. XQO2 has its own cascode so XQO's VDS does not move.
XQX QD QG2 VSS VSS sg13_hv_nmos w=16u l=10u ng=1 as=5.44e-12 ad=5.44e-12 ps=33.36u pd=33.36u  $ twelfth unit of XQ: output scaled by sqrt(11/12)
XQO2 FOUT2 QG2 VSS VSS sg13_hv_nmos w=16u l=10u ng=1 as=5.44e-12 ad=5.44e-12 ps=33.36u pd=33.36u  $ same unit as XQO
XQC2 F NCAS FOUT2 VSS sg13_hv_nmos w=16u l=2u ng=2 as=5.44e-12 ad=5.44e-12 ps=33.36u pd=33.36u  $ same as XQC
.ends foyrms_sqdiv
