* FoyRMS output and divisor mirror
.subckt foyrms_mirror VDD VSS IF IFLOOR NCAS IRMS IDIV2 IDIV IFC

* Reference unit
* Every unit of the group is two 1.6u/10u segments in series (W/L 0.08, 32 um2), four times the
* area of one 0.8u/10u device at the same ratio, for matching.
XrefA ref_mid IF ref_seg VSS sg13_hv_nmos w=1.6u l=10u ng=1 as=5.44e-13 ad=5.44e-13 ps=4.56e-06 pd=4.56e-06
XrefB ref_seg IF VSS VSS sg13_hv_nmos w=1.6u l=10u ng=1 as=5.44e-13 ad=5.44e-13 ps=4.56e-06 pd=4.56e-06
* 1 cascode unit: same density as the output cascodes, so VDS matches
Xref_cas IF NCAS ref_mid ref_mid sg13_hv_nmos w=8u l=2u ng=1 as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05
Xiso_ref_cas ref_mid VDD VSS isolbox l=8e-6 w=12e-6

* IRMS output
* 40 units: IRMS = 40 If
XrmsA rms_mid IF rms_seg VSS sg13_hv_nmos w=64u l=10u ng=40 as=2.176e-11 ad=2.176e-11 ps=1.824e-04 pd=1.824e-04
XrmsB rms_seg IF VSS VSS sg13_hv_nmos w=64u l=10u ng=40 as=2.176e-11 ad=2.176e-11 ps=1.824e-04 pd=1.824e-04
* 40 cascode units of W=8u L=2u, drawn as 32 fingers of 10u: same current density as the
* reference cascode, so the bottom VDS tracks the reference and IDIV2 within mV
Xrms_cas IRMS NCAS rms_mid rms_mid sg13_hv_nmos w=320u l=2u ng=32 as=1.088e-10 ad=1.088e-10 ps=0.00066176 pd=0.00066176
Xiso_rms_cas rms_mid VDD VSS isolbox l=91e-6 w=14e-6

* IDIV2 output
* 40 units: 40 If
Xdiv2A div2_mid IF div2_seg VSS sg13_hv_nmos w=64u l=10u ng=40 as=2.176e-11 ad=2.176e-11 ps=1.824e-04 pd=1.824e-04
Xdiv2B div2_seg IF VSS VSS sg13_hv_nmos w=64u l=10u ng=40 as=2.176e-11 ad=2.176e-11 ps=1.824e-04 pd=1.824e-04
* 2 floor units: 2f
Xdiv2_floor div2_mid IFLOOR VSS VSS sg13_hv_nmos w=1.6u l=10u ng=2 as=5.44e-13 ad=5.44e-13 ps=4.56e-06 pd=4.56e-06
* 40 crest units on IFC: 80 If in crest mode
Xdiv2cA div2_mid IFC div2c_seg VSS sg13_hv_nmos w=64u l=10u ng=40 as=2.176e-11 ad=2.176e-11 ps=1.824e-04 pd=1.824e-04
Xdiv2cB div2c_seg IFC VSS VSS sg13_hv_nmos w=64u l=10u ng=40 as=2.176e-11 ad=2.176e-11 ps=1.824e-04 pd=1.824e-04
* 40 cascode units of W=8u L=2u (32 fingers of 10u): matches the IRMS cascode
Xdiv2_cas IDIV2 NCAS div2_mid div2_mid sg13_hv_nmos w=320u l=2u ng=32 as=1.088e-10 ad=1.088e-10 ps=0.00066176 pd=0.00066176
Xiso_div2_cas div2_mid VDD VSS isolbox l=91e-6 w=14e-6

* IDIV output
* 20 units: 20 If
XdivA div_mid IF div_seg VSS sg13_hv_nmos w=32u l=10u ng=20 as=1.088e-11 ad=1.088e-11 ps=9.12e-05 pd=9.12e-05
XdivB div_seg IF VSS VSS sg13_hv_nmos w=32u l=10u ng=20 as=1.088e-11 ad=1.088e-11 ps=9.12e-05 pd=9.12e-05
* 1 floor unit: f
Xdiv_floor div_mid IFLOOR VSS VSS sg13_hv_nmos w=0.8u l=10u ng=1 as=2.72e-13 ad=2.72e-13 ps=2.28e-06 pd=2.28e-06
* 20 crest units on IFC: 40 If in crest mode
* The crest units share the cascode with the others. Doubling its current raises its VGS by about
* 25 mV, which the two L=10u segments below hardly see.
XdivcA div_mid IFC divc_seg VSS sg13_hv_nmos w=32u l=10u ng=20 as=1.088e-11 ad=1.088e-11 ps=9.12e-05 pd=9.12e-05
XdivcB divc_seg IFC VSS VSS sg13_hv_nmos w=32u l=10u ng=20 as=1.088e-11 ad=1.088e-11 ps=9.12e-05 pd=9.12e-05
* 20 cascode units of W=8u L=2u (16 fingers of 10u): half the IDIV2 cascode, same density
Xdiv_cas IDIV NCAS div_mid div_mid sg13_hv_nmos w=160u l=2u ng=16 as=5.44e-11 ad=5.44e-11 ps=0.00033088 pd=0.00033088
Xiso_div_cas div_mid VDD VSS isolbox l=47e-6 w=14e-6

* Floor reference
* A plain diode: its gate sits near 0.5 V at 30 nA a unit, too low to leave a cascode room (the
* first cut's floor cascode ran in triode); the floor is 2% of the divisor at 4 uA rms, so its
* VDS mismatch against the outputs costs little.
Xfloor IFLOOR IFLOOR VSS VSS sg13_hv_nmos w=8u l=10u ng=10 as=2.72e-12 ad=2.72e-12 ps=2.28e-05 pd=2.28e-05  $ 10 floor units: f = IFLOOR/10

.ends foyrms_mirror
