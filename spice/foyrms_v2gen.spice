* FoyRMS V2 generator and bias block
.subckt foyrms_v2gen VDD VSS I0 IDIV V2 NCAS PCAS PBIAS IBLPF IFLOOR ICORR

* I0 reference diode
XN0 I0 I0 VSS VSS sg13_hv_nmos w=10u l=10u ng=10 as=3.4e-12 ad=3.4e-12 ps=26.8u pd=26.8u  $ 10 units of 1/10, 0.5 uA each, I0 near 1 V

* PMOS bias line
XNP PBIAS I0 VSS VSS sg13_hv_nmos w=2u l=10u ng=2 as=6.8e-13 ad=6.8e-13 ps=5.36u pd=5.36u  $ 2 units, 1 uA
XPP PBIAS PBIAS VDD VDD sg13_hv_pmos w=50u l=10u ng=50 as=1.7e-11 ad=1.7e-11 ps=134u pd=134u  $ 50 units of 1/10, 20 nA each

* NMOS cascode bias
XPN NCAS PBIAS VDD VDD sg13_hv_pmos w=50u l=10u ng=50 as=1.7e-11 ad=1.7e-11 ps=134u pd=134u  $ 50 units, 1 uA
XNN NCAS NCAS VSS VSS sg13_hv_nmos w=0.7u l=10u ng=1 as=2.38e-13 ad=2.38e-13 ps=2.08u pd=2.08u  $ W/L 0.07 puts NCAS near VTn + 0.5 V

* PMOS cascode bias
XNC PCAS I0 VSS VSS sg13_hv_nmos w=2u l=10u ng=2 as=6.8e-13 ad=6.8e-13 ps=5.36u pd=5.36u  $ 2 units, 1 uA
XPC PCAS PCAS VDD VDD sg13_hv_pmos w=1.7u l=10u ng=1 as=5.78e-13 ad=5.78e-13 ps=4.08u pd=4.08u  $ W/L 0.17 puts VDD - PCAS near |VTp| + 0.55 V

* filter bias sink
XNB BLPFS I0 VSS VSS sg13_hv_nmos w=1u l=10u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68u pd=2.68u  $ 1 unit, 0.5 uA
XNBC IBLPF NCAS BLPFS VSS sg13_hv_nmos w=2u l=2u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68u pd=4.68u  $ cascode, pin can fall to 1.0 V

* floor source
XPF IFLOOR PBIAS VDD VDD sg13_hv_pmos w=15u l=10u ng=15 as=5.1e-12 ad=5.1e-12 ps=40.2u pd=40.2u  $ 15 units, 0.3 uA

* divisor offset
* The core runs at Id + Ic and IDIV2 carries 2Ic more, so the offset cancels at Iin = 0 while it
* lowers the quotient's gain most where Id is small, as the square-law excess needs.
XNI1 IDIV I0 ni VSS sg13_hv_nmos w=1u l=10u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68u pd=2.68u  $ two stacked units of the I0 diode, Ic = 0.25 uA
XNI2 ni I0 VSS VSS sg13_hv_nmos w=1u l=10u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68u pd=2.68u  $ lower unit of the stack
XNI3 ICORR I0 VSS VSS sg13_hv_nmos w=1u l=10u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68u pd=2.68u  $ one unit, 2Ic = 0.5 uA out of IDIV2

* divisor turnaround
XPT IDIV IDIV VDD VDD sg13_hv_pmos w=200u l=4u ng=20 as=6.8e-11 ad=6.8e-11 ps=413.6u pd=413.6u  $ wide for low VSD,sat, L=4u for low lambda, W*L 800 um2
XPG V2 IDIV VDD VDD sg13_hv_pmos w=200u l=4u ng=20 as=6.8e-11 ad=6.8e-11 ps=413.6u pd=413.6u  $ 1:1 copy, saturated at 0.35 V at slow_cold 20 uA

* V2 stack, 2 VGS
XS2 V2 V2 MID MID sg13_hv_nmos w=15u l=10u ng=2 as=5.1e-12 ad=5.1e-12 ps=31.36u pd=31.36u  $ same as the squarer core, body on source
XISOS2 MID VDD VSS isolbox l=12e-6 w=26e-6  $ isolated p-well of S2
XS1 MID MID VSS VSS sg13_hv_nmos w=15u l=10u ng=2 as=5.1e-12 ad=5.1e-12 ps=31.36u pd=31.36u  $ same as the squarer core
.ends foyrms_v2gen
