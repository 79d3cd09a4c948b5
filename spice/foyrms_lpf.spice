* FoyRMS current-domain low-pass filter (PMOS current invertor with RC input)
.subckt foyrms_lpf VDD VSS F IF IB PG NG V2P

* bias reference
* The gate line PG is tied to the IB drain through a short rhigh rather than directly, so the
* reference and its copies all switch off when PG is pulled to VDD. The link carries no DC current.
XMref IB PG VDD VDD sg13_hv_pmos w=2u l=10u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6 $ narrow: IB stays below VDD-0.8 V at ff
XRlink IB PG VSS rhigh w=1u l=4u $ gate link only
XMcopy NB PG VDD VDD sg13_hv_pmos w=2u l=10u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6 $ same as Mref: I0 = IB
XMnb NB NB VSS VSS sg13_hv_nmos w=10u l=10u ng=1 as=3.4e-12 ad=3.4e-12 ps=20.68e-6 pd=20.68e-6 $ low Vdsat for Msink
XMsink V2P NB VSS VSS sg13_hv_nmos w=10u l=10u ng=1 as=3.4e-12 ad=3.4e-12 ps=20.68e-6 pd=20.68e-6 $ same as Mnb, V2P is only 0.67 V at ss

* V2P generator
* Mb1 and Mb2 are copies of M1 and M2 at I0, so VSG1 + VSG2 = V2 at the pair.
XMb1a a1 A VDD VDD sg13_hv_pmos w=15u l=10u ng=2 as=5.1e-12 ad=5.1e-12 ps=31.36e-6 pd=31.36e-6 $ same as M1a
XMb1b a2 A a1 VDD sg13_hv_pmos w=15u l=10u ng=2 as=5.1e-12 ad=5.1e-12 ps=31.36e-6 pd=31.36e-6 $ same as M1b
XMb1c A A a2 VDD sg13_hv_pmos w=15u l=10u ng=2 as=5.1e-12 ad=5.1e-12 ps=31.36e-6 pd=31.36e-6 $ same as M1c
XMb2a b1 V2P A A sg13_hv_pmos w=15u l=10u ng=2 as=5.1e-12 ad=5.1e-12 ps=31.36e-6 pd=31.36e-6 $ same as M2a
XMb2b b2 V2P b1 A sg13_hv_pmos w=15u l=10u ng=2 as=5.1e-12 ad=5.1e-12 ps=31.36e-6 pd=31.36e-6 $ same as M2b
XMb2c V2P V2P b2 A sg13_hv_pmos w=15u l=10u ng=2 as=5.1e-12 ad=5.1e-12 ps=31.36e-6 pd=31.36e-6 $ same as M2c

* invertor pair
* M1 and M2 are each three 15u/10u segments in series (W/L 0.5, 450 um2), because a single
* device within L=10u cannot give both Rinv near 150k and the matching area.
* The wells of M2, Mb2 and M4 sit on their own sources to avoid body effect.
XM1a x1 X VDD VDD sg13_hv_pmos w=15u l=10u ng=2 as=5.1e-12 ad=5.1e-12 ps=31.36e-6 pd=31.36e-6 $ Rinv 1/(2 gm), matched to M3
XM1b x2 X x1 VDD sg13_hv_pmos w=15u l=10u ng=2 as=5.1e-12 ad=5.1e-12 ps=31.36e-6 pd=31.36e-6 $ M1 segment 2
XM1c X X x2 VDD sg13_hv_pmos w=15u l=10u ng=2 as=5.1e-12 ad=5.1e-12 ps=31.36e-6 pd=31.36e-6 $ M1 segment 3
XM2a y1 V2P X X sg13_hv_pmos w=15u l=10u ng=2 as=5.1e-12 ad=5.1e-12 ps=31.36e-6 pd=31.36e-6 $ same as M1: constant sum
XM2b y2 V2P y1 X sg13_hv_pmos w=15u l=10u ng=2 as=5.1e-12 ad=5.1e-12 ps=31.36e-6 pd=31.36e-6 $ M2 segment 2
XM2c NG V2P y2 X sg13_hv_pmos w=15u l=10u ng=2 as=5.1e-12 ad=5.1e-12 ps=31.36e-6 pd=31.36e-6 $ M2 segment 3

* subtract mirror
XMn1a NG NG n1 VSS sg13_hv_nmos w=90u l=10u ng=9 as=30.6e-12 ad=30.6e-12 ps=186.12e-6 pd=186.12e-6 $ 2x L=10u wide: low gds, offset below 1 nA
XMn1b n1 NG VSS VSS sg13_hv_nmos w=90u l=10u ng=9 as=30.6e-12 ad=30.6e-12 ps=186.12e-6 pd=186.12e-6 $ Mn1 segment 2
XMn2a IF NG n2 VSS sg13_hv_nmos w=90u l=10u ng=9 as=30.6e-12 ad=30.6e-12 ps=186.12e-6 pd=186.12e-6 $ same as Mn1a
XMn2b n2 NG VSS VSS sg13_hv_nmos w=90u l=10u ng=9 as=30.6e-12 ad=30.6e-12 ps=186.12e-6 pd=186.12e-6 $ same as Mn1b

* copy of I1
* M4 holds the M3 drain at X for zero input. It is twice as wide as M2 to keep M3 saturated at 2 uA (ff).
XM3a z1 X VDD VDD sg13_hv_pmos w=15u l=10u ng=2 as=5.1e-12 ad=5.1e-12 ps=31.36e-6 pd=31.36e-6 $ same as M1a
XM3b z2 X z1 VDD sg13_hv_pmos w=15u l=10u ng=2 as=5.1e-12 ad=5.1e-12 ps=31.36e-6 pd=31.36e-6 $ same as M1b
XM3c C3 X z2 VDD sg13_hv_pmos w=15u l=10u ng=2 as=5.1e-12 ad=5.1e-12 ps=31.36e-6 pd=31.36e-6 $ same as M1c
XM4a c1 V2P C3 C3 sg13_hv_pmos w=30u l=10u ng=3 as=10.2e-12 ad=10.2e-12 ps=62.04e-6 pd=62.04e-6 $ cascode, 2x M2 width
XM4b c2 V2P c1 C3 sg13_hv_pmos w=30u l=10u ng=3 as=10.2e-12 ad=10.2e-12 ps=62.04e-6 pd=62.04e-6 $ M4 segment 2
XM4c IF V2P c2 C3 sg13_hv_pmos w=30u l=10u ng=3 as=10.2e-12 ad=10.2e-12 ps=62.04e-6 pd=62.04e-6 $ M4 segment 3

* filter
* With an ideal current source on F the operating point can run away in rhigh, so we give such
* testbenches a .nodeset on F or .option rshunt=1e12.
XRf X F VSS rhigh w=1u l=337u $ about 500k, pole 1.7 kHz with Rinv
* 18 devices of 73.3 um square (5373 um2, 8.06 pF): MIM.g allows at most 5625 um2 a device
XC1 F VSS cap_cmim w=73.3e-6 l=73.3e-6
XC2 F VSS cap_cmim w=73.3e-6 l=73.3e-6
XC3 F VSS cap_cmim w=73.3e-6 l=73.3e-6
XC4 F VSS cap_cmim w=73.3e-6 l=73.3e-6
XC5 F VSS cap_cmim w=73.3e-6 l=73.3e-6
XC6 F VSS cap_cmim w=73.3e-6 l=73.3e-6
XC7 F VSS cap_cmim w=73.3e-6 l=73.3e-6
XC8 F VSS cap_cmim w=73.3e-6 l=73.3e-6
XC9 F VSS cap_cmim w=73.3e-6 l=73.3e-6
XC10 F VSS cap_cmim w=73.3e-6 l=73.3e-6
XC11 F VSS cap_cmim w=73.3e-6 l=73.3e-6
XC12 F VSS cap_cmim w=73.3e-6 l=73.3e-6
XC13 F VSS cap_cmim w=73.3e-6 l=73.3e-6
XC14 F VSS cap_cmim w=73.3e-6 l=73.3e-6
XC15 F VSS cap_cmim w=73.3e-6 l=73.3e-6
XC16 F VSS cap_cmim w=73.3e-6 l=73.3e-6
XC17 F VSS cap_cmim w=73.3e-6 l=73.3e-6
XC18 F VSS cap_cmim w=73.3e-6 l=73.3e-6

.ends foyrms_lpf
