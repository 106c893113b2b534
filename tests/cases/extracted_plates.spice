* two MIMs with bottom plates on a, one on b, one on vss, and the capacitors Magic writes
.subckt cell top a b vss
X0 top a cap_cmim l=10u w=10u
X1 top a cap_cmim l=20u w=10u
X2 top b cap_cmim l=5u w=5u
X3 top vss cap_cmim l=5u w=5u
C0 a vss 12.5f
C1 vss a 0.5f
C2 a top 3f
C3 b vss 2.25f
C4 top vss 1f
.ends cell
.subckt other a vss
C0 a vss 1p
.ends other
