* three fingers of one switch (the middle one turned round), one of another, a resistor and capacitors
.subckt core a b g h vss
X0 a g b vss sg13_hv_nmos ad=1p pd=4u as=2p ps=8u w=3u l=0.45u pre_layout=0
X1 b g a vss sg13_hv_nmos ad=1p pd=4u as=2p ps=8u
+ w=3u l=0.45u pre_layout=0
X2 a g b vss sg13_hv_nmos ad=1p pd=4u as=2p ps=8u w=3u l=0.45u pre_layout=0
X3 a h b vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=3u l=0.45u pre_layout=0
X4 a g b vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=3u l=0.9u pre_layout=0
X5 a b vss rppd l=10u w=1u b=0
C0 a vss 2.5f
.ends core
