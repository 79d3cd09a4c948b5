* FoyRMS enable buffer and power-down switches
.subckt foyrms_pdown VDD VSS EN I0 IIN V2 NCAS PCAS PBIAS IDIV IDIV2 PSUM F PG NG IF IFLOOR V2P QG CREST QGC IFC PBC OFF

* enable buffer
XBN1 OFF EN VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68u pd=2.68u  $ minimum-size inverter, drives switch gates only
XBP1 OFF EN VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68u pd=4.68u  $ twice the NMOS width for a mid-supply trip point
XBN2 ON OFF VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68u pd=2.68u  $ second stage gives the true-sense ON for the PMOS pull-ups
XBP2 ON OFF VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68u pd=4.68u  $ as XBP1

* shunts and clamps to VSS while off
XSI0 I0 OFF VSS VSS sg13_hv_nmos w=2u l=1u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68u pd=4.68u  $ takes the 5 uA reference at tens of mV
XSIN IIN OFF VSS VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68u pd=8.68u  $ holds IIN near VSS for +-20 uA, keeps M1 and M3 off
XSV2 V2 OFF VSS VSS sg13_hv_nmos w=1u l=2u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68u pd=2.68u  $ gate line only, long for low leakage
XSNC NCAS OFF VSS VSS sg13_hv_nmos w=1u l=2u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68u pd=2.68u  $ cascode gate line only: small, long for low off-leakage when on
XSQ IDIV2 OFF VSS VSS sg13_hv_nmos w=1u l=2u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68u pd=2.68u  $ parks the IDIV2 line; carries no current once the sources are off
XSNG NG OFF VSS VSS sg13_hv_nmos w=1u l=2u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68u pd=2.68u  $ NMOS gate line only, as XSNC
XSNM IF OFF VSS VSS sg13_hv_nmos w=1u l=2u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68u pd=2.68u  $ output mirror gate line, as XSNC
XSQG QG OFF VSS VSS sg13_hv_nmos w=1u l=2u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68u pd=2.68u  $ remainder gate line, as XSNC
XSNF IFLOOR OFF VSS VSS sg13_hv_nmos w=1u l=2u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68u pd=2.68u  $ floor gate line, as XSNC

* pull-ups to VDD while off
XSPB PBIAS ON VDD VDD sg13_hv_pmos w=1u l=2u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68u pd=2.68u  $ gate line only, long for low leakage
XSPC PCAS ON VDD VDD sg13_hv_pmos w=1u l=2u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68u pd=2.68u  $ PMOS cascode gate line only, as XSPB
XSPD IDIV ON VDD VDD sg13_hv_pmos w=1u l=2u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68u pd=2.68u  $ turnaround diode gate line, as XSPB
XSPS PSUM ON VDD VDD sg13_hv_pmos w=1u l=2u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68u pd=2.68u  $ summing mirror gate line, as XSPB
XSPG PG ON VDD VDD sg13_hv_pmos w=1u l=2u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68u pd=2.68u  $ filter PMOS gate line, as XSPB
XSPV V2P ON VDD VDD sg13_hv_pmos w=1u l=2u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68u pd=2.68u  $ V2 generator PMOS gate line, as XSPB
XSPF F ON VDD VDD sg13_hv_pmos w=0.5u l=4u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68u pd=1.68u  $ parks F, its leakage into F when on is kept far below 1 nA

* crest mode select, CR = EN and CREST
* ON is the buffered enable, so CREST is ignored while EN is low.
XCN1 CRB ON CRN VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68u pd=4.68u  $ NAND, series pair twice the inverter width
XCN2 CRN CREST VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68u pd=4.68u
XCP1 CRB ON VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68u pd=4.68u
XCP2 CRB CREST VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68u pd=4.68u
XCN3 CR CRB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68u pd=2.68u
XCP3 CR CRB VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68u pd=4.68u

* crest gate lines
* The lines carry no DC current, so the pass devices add no error. NMOS lines go to VSS and the
* PMOS line to VDD when off: a PMOS gate pulled to VSS would turn its unit hard on.
XCQG QG CR QGC VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68u pd=4.68u  $ passes QG to the second XQO, about 16 MHz with its gate
XCQGD QGC CRB VSS VSS sg13_hv_nmos w=1u l=2u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68u pd=2.68u  $ gate line only, as XSNC
XCIF IF CR IFC VSS sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68u pd=8.68u  $ passes IF to 60 crest units, wider for their gate load
XCIFD IFC CRB VSS VSS sg13_hv_nmos w=1u l=2u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68u pd=2.68u  $ gate line only, as XSNC
XCPB PBIAS CRB PBC VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68u pd=4.68u  $ passes PBIAS to the second XKF
XCPBU PBC CR VDD VDD sg13_hv_pmos w=1u l=2u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68u pd=2.68u  $ gate line only, as XSPB
.ends foyrms_pdown
