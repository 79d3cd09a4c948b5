* foyrms_lpf, extracted by Magic (cut down): two fingers, two MIMs in parallel and two rhigh
.subckt foyrms_lpf VDD VSS F IF IB PG NG V2P
X0 n1 NG VSS VSS sg13_hv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=10u pre_layout=0
X1 F VSS cap_cmim l=73.3u w=73.3u
X2 n1 NG VSS VSS sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=10u pre_layout=0
X3 F VSS cap_cmim l=73.3u w=73.3u
X4 F x VSS rhigh l=0.337m w=1u
X5 IB PG VSS rhigh l=4u w=1u
Cw0 F VSS 2.4976e-13
.ends foyrms_lpf
