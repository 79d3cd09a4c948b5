* FoyRMS squarer/divider core
.subckt foyrms_sqdiv VDD VSS IIN V2 IDIV2 F NCAS PCAS PSUM

* constant-sum pair
XM1 IIN IIN VSS VSS sg13_hv_nmos w=15u l=10u ng=2 as=5.1e-12 ad=5.1e-12 ps=31.36u pd=31.36u  $ matches the V2 stack, largest Vov with V2 <= 2.35 V at slow_cold
XM2 PSUM V2 IIN IIN sg13_hv_nmos w=15u l=10u ng=2 as=5.1e-12 ad=5.1e-12 ps=31.36u pd=31.36u  $ same as M1, body on source
XISO2 IIN VDD VSS isolbox l=12e-6 w=26e-6  $ isolated p-well of M2
XM3 M3D IIN VSS VSS sg13_hv_nmos w=15u l=10u ng=2 as=5.1e-12 ad=5.1e-12 ps=31.36u pd=31.36u  $ copies I1 into the sum
XM3C PSUM V2 M3D M3D sg13_hv_nmos w=15u l=10u ng=2 as=5.1e-12 ad=5.1e-12 ps=31.36u pd=31.36u  $ as M2 at I1, holds M3's drain at V2 - VGS1, equal to M1's at Iin = 0
XISO3C M3D VDD VSS isolbox l=12e-6 w=26e-6  $ isolated p-well of M3C

* summing mirror, S = I1 + I2
XP1 SUMS PSUM VDD VDD sg13_hv_pmos w=320u l=2u ng=32 as=1.088e-10 ad=1.088e-10 ps=661.76u pd=661.76u  $ Vov near 0.15 V at the 60 uA peak keeps M2 saturated
XP1C PSUM PCAS SUMS VDD sg13_hv_pmos w=160u l=2u ng=16 as=5.44e-11 ad=5.44e-11 ps=330.88u pd=330.88u  $ cascoded diode, equal VSD on both sides, L=2u for output resistance
XP2 COPYS PSUM VDD VDD sg13_hv_pmos w=320u l=2u ng=32 as=1.088e-10 ad=1.088e-10 ps=661.76u pd=661.76u  $ 1:1 copy of S
XP2C IDIV2 PCAS COPYS VDD sg13_hv_pmos w=160u l=2u ng=16 as=5.44e-11 ad=5.44e-11 ps=330.88u pd=330.88u  $ same as the diode-side cascode

* remainder Isq = S - IDIV2
* The Isq diode is level-shifted: its gate QG follows IDIV2 one VGS lower through XQF, so IDIV2
* stays near 1.2 V when Isq falls to zero and the IDIV2 sink of the output mirror keeps its
* cascode saturated (a plain diode let IDIV2 fall to 0.4 V, see the design failures).
XQCC IDIV2 NCAS QD VSS sg13_hv_nmos w=176u l=2u ng=22 as=5.984e-11 ad=5.984e-11 ps=366.96u pd=366.96u  $ cascode of the diode: XQ and XQO see the same VDS
XQ QD QG VSS VSS sg13_hv_nmos w=44u l=5u ng=11 as=1.496e-11 ad=1.496e-11 ps=95.48u pd=95.48u  $ 11 units of 4/5, one more than 10 to take out the measured square-law excess
XQF VDD IDIV2 QG VSS sg13_hv_nmos w=10u l=2u ng=1 as=3.4e-12 ad=3.4e-12 ps=20.68u pd=20.68u  $ level-shift follower, wide for a low VGS at 1 uA
XQB QG NCAS VSS VSS sg13_hv_nmos w=0.7u l=10u ng=1 as=2.38e-13 ad=2.38e-13 ps=2.08u pd=2.08u  $ follower bias, a copy of the NCAS diode, about 1 uA
XQO FOUT QG VSS VSS sg13_hv_nmos w=4u l=5u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68u pd=8.68u  $ 1 unit, Isq/11
XQC F NCAS FOUT VSS sg13_hv_nmos w=16u l=2u ng=2 as=5.44e-12 ad=5.44e-12 ps=33.36u pd=33.36u  $ cascode, 1/11 of XQCC; wide and short for a low VGS, so XQO keeps its VDS at the Isq peak
.ends foyrms_sqdiv
