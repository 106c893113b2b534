* two levels of subcircuits, for the listing of hv devices
.subckt shifter in out vdd vddh vss
XM1 out in vss vss sg13_hv_nmos w=1u l=0.45u
XM2 out mid vddh vddh sg13_hv_pmos w=1u l=0.45u
XR1 mid vss vss rhigh w=0.5u l=10u b=0
.ends shifter
.subckt top a b vdd vddh vss
Xs1 a n1 vdd vddh vss shifter
Xs2 n1 b vdd vddh vss
+ shifter
XM3 b a vss vss sg13_lv_nmos w=1u l=0.13u
.ends top
.subckt broken a vss
Xs1 a vss shifter
.ends broken
* an extracted switch: one device a finger, the drain and source of alternate fingers swapped
.subckt fingers a b g vss
X0 a g b vss sg13_hv_nmos w=2u l=0.45u
X1 b g a vss sg13_hv_nmos w=2u l=0.45u
X2 a g b vss sg13_hv_nmos w=2u l=0.45u
X3 a g2 b vss sg13_hv_nmos w=2u l=0.45u
.ends fingers
