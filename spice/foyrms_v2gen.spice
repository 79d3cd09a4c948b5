* FoyRMS V2 generator and bias block
.subckt foyrms_v2gen VDD VSS I0 IDIV V2 NCAS PCAS PBIAS IBLPF IFLOOR IDIV2 QG F PBC

* I0 reference diode
XN0 I0 I0 VSS VSS sg13_hv_nmos w=10u l=10u ng=10 as=3.4e-12 ad=3.4e-12 ps=26.8u pd=26.8u  $ 10 units of 1/10, 0.5 uA each, I0 near 1 V

* PMOS bias line
XNP PBIAS I0 VSS VSS sg13_hv_nmos w=2u l=10u ng=2 as=6.8e-13 ad=6.8e-13 ps=5.36u pd=5.36u  $ 2 units, 1 uA
XPP PBIAS PBIAS VDD VDD sg13_hv_pmos w=50u l=10u ng=50 as=1.7e-11 ad=1.7e-11 ps=134u pd=134u  $ 50 units of 1/10, 20 nA each

* NMOS cascode bias
XPN NCAS PBIAS VDD VDD sg13_hv_pmos w=50u l=10u ng=50 as=1.7e-11 ad=1.7e-11 ps=134u pd=134u  $ 50 units, 1 uA
XNN NCAS NCAS VSS VSS sg13_hv_nmos w=0.9u l=10u ng=1 as=3.06e-13 ad=3.06e-13 ps=2.48u pd=2.48u  $ W/L 0.09 puts NCAS near VTn + 0.45 V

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
XNI1 IDIV I0 NI VSS sg13_hv_nmos w=1u l=10u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68u pd=2.68u  $ two stacked units of the I0 diode, Ic = 0.25 uA
XNI2 NI I0 VSS VSS sg13_hv_nmos w=1u l=10u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68u pd=2.68u
XNJ1 IDIV2 I0 NJ VSS sg13_hv_nmos w=1u l=10u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68u pd=2.68u  $ 2Ic as two copies of the Ic stack
XNJ2 NJ I0 VSS VSS sg13_hv_nmos w=1u l=10u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68u pd=2.68u
XNK1 IDIV2 I0 NK VSS sg13_hv_nmos w=1u l=10u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68u pd=2.68u
XNK2 NK I0 VSS VSS sg13_hv_nmos w=1u l=10u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68u pd=2.68u

* divisor turnaround
XPT IDIV IDIV VDD VDD sg13_hv_pmos w=500u l=10u ng=50 as=1.7e-10 ad=1.7e-10 ps=1001.36u pd=1001.36u  $ L=10u for low drain sensitivity, W/L 50 kept for VSD,sat
XPG V2 IDIV VDD VDD sg13_hv_pmos w=500u l=10u ng=50 as=1.7e-10 ad=1.7e-10 ps=1001.36u pd=1001.36u  $ 1:1 copy into the V2 stack
XCV2 V2 VSS cap_cmim w=44.7e-6 l=44.7e-6  $ 3 pF: the core's M2 gate-source capacitance would otherwise lift V2 with PAIR above a few hundred kHz

* remainder level shift
* The follower holds QG one VGS below IDIV2. CFF bypasses it above the QG pole, so the remainder
* diode's loop stays a one-pole loop up to the largest remainder.
XQF VDD IDIV2 QG VSS sg13_hv_nmos w=10u l=2u ng=1 as=3.4e-12 ad=3.4e-12 ps=21.36u pd=21.36u  $ wide for a low VGS
XQB QG NCAS VSS VSS sg13_hv_nmos w=5.4u l=10u ng=6 as=1.836e-12 ad=1.836e-12 ps=12.16u pd=12.16u  $ 6 copies of the NCAS diode, 6 uA
XCFF IDIV2 QG cap_cmim w=56.6e-6 l=56.6e-6  $ 4.8 pF, about the gate load of XQ and XQO
XCREM IDIV2 VSS cap_cmim w=36.5e-6 l=36.5e-6  $ 2 pF: 55 degrees or more from the least to the clipped remainder

* remainder keep-alive
* At slow_cold the remainder at Iin = 0 is a fraction of a nanoampere short, so XQ would switch off
* at every zero crossing. Eleven units keep it alive and one unit of the same line hands their
* 1:11 copy back to F.
XKA IDIV2 PBIAS VDD VDD sg13_hv_pmos w=22u l=10u ng=11 as=7.48e-12 ad=7.48e-12 ps=45.36u pd=45.36u  $ 11 units, 0.44 uA
XKF F PBIAS VDD VDD sg13_hv_pmos w=2u l=10u ng=1 as=6.8e-13 ad=6.8e-13 ps=5.36u pd=5.36u  $ 1 unit, 40 nA into F
XKA2 IDIV2 PBC VDD VDD sg13_hv_pmos w=2u l=10u ng=1 as=6.8e-13 ad=6.8e-13 ps=5.36u pd=5.36u  $ crest unit: 12 units for the 12 diode units
XKF2 F PBC VDD VDD sg13_hv_pmos w=2u l=10u ng=1 as=6.8e-13 ad=6.8e-13 ps=5.36u pd=5.36u  $ crest unit: returns the second XQO copy
.ends foyrms_v2gen
