* test case: two MIM capacitors of known area, one commented out, one resistor
.subckt capcase A B
C1 A B cap_cmim w=10u l=20u m=1
C2 A B cap_cmim w=5u l=5u
*C3 A B cap_cmim w=100u l=100u
R1 A B rsil w=1u l=10u
.ends
