* test case: no MIM capacitor at all
.subckt none A B
R1 A B rsil w=1u l=10u
.ends
