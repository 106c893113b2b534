* LNTA and bias as an extraction writes them: devices renumbered, labelled nets kept, and the
* replica NMOS with its drain and source the other way round
.subckt lnta rf_in inj fb out ibias vdd vss
X0 inj rf_in cap_cmim l=57.68u w=57.68u
X1 out inj vdd vdd sg13_lv_pmos ad=69.8p pd=416u as=70.66p ps=422.34u w=367.36u l=0.13u
X2 out gn vss vss sg13_lv_nmos ad=48.88p pd=281.6u as=50.09p ps=290.24u w=257.28u l=0.13u
X3 out fb vss rppd l=3.695u w=10u b=0
X4 inj gn cap_cmim l=63.19u w=63.19u
X5 gn gr vss rppd l=38.651u w=0.5u b=0
X6 outr outr vdd vdd sg13_lv_pmos ad=1.09p pd=6.5u as=1.95p ps=12.84u w=5.74u l=0.13u
X7 vss gr outr vss sg13_lv_nmos ad=1.37p pd=8.72u as=1.37p ps=8.72u w=4.02u l=0.13u
X8 ibias ibias vdd vdd sg13_lv_pmos ad=1.09p pd=6.5u as=1.95p ps=12.84u w=5.74u l=0.13u
X9 a_12_40# outr tail vdd sg13_lv_pmos ad=2.28p pd=13.52u as=3.18p ps=20.12u w=12u l=0.5u
X10 gr ibias tail vdd sg13_lv_pmos ad=2.28p pd=13.52u as=3.18p ps=20.12u w=12u l=0.5u
X11 a_12_40# a_12_40# vss vss sg13_lv_nmos ad=0.19p pd=1.76u as=0.34p ps=3.36u w=1u l=2u
X12 gr a_12_40# vss vss sg13_lv_nmos ad=0.19p pd=1.76u as=0.34p ps=3.36u w=1u l=2u
X13 vdd tail vss rppd l=23.081u w=0.5u b=0
X14 gr vss cap_cmim l=36.46u w=36.46u
C0 inj vss 18.2f
.ends lnta
.subckt bias ibias vdd vss
X0 b n vss vss sg13_lv_nmos ad=0.3p pd=2.32u as=0.53p ps=4.48u w=1.56u l=1u
X1 p b n vss sg13_lv_nmos ad=7.6p pd=46.08u as=8.35p ps=51.68u w=40u l=0.3u
X2 n a_3_7# vss rppd l=45.119u w=0.5u b=0
X3 a_3_7# vss vss rhigh l=1u w=0.5u b=0
X4 p p vdd vdd sg13_lv_pmos ad=7.18p pd=41.6u as=8.32p ps=49.76u w=37.8u l=0.5u
X5 b p vdd vdd sg13_lv_pmos ad=7.18p pd=41.6u as=8.32p ps=49.76u w=37.8u l=0.5u
X6 o p vdd vdd sg13_lv_pmos ad=35.91p pd=208u as=37.04p ps=216.16u w=189u l=0.5u
X7 o o vss vss sg13_lv_nmos ad=3.19p pd=22.12u as=3.55p ps=25.12u w=16.8u l=1u
X8 ibias o vss vss sg13_lv_nmos ad=5.47p pd=37.92u as=5.83p ps=40.92u w=28.8u l=1u
X9 vdd n s vdd sg13_lv_pmos ad=0.05p pd=0.98u as=0.05p ps=0.98u w=0.15u l=20u
X10 s n vss vss sg13_lv_nmos ad=0.1p pd=1.28u as=0.1p ps=1.28u w=0.3u l=1u
X11 b s vss vss sg13_lv_nmos ad=0.05p pd=0.98u as=0.05p ps=0.98u w=0.15u l=2u
X12 vss s p vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.5u
X13 b vss cap_cmim l=10u w=10u
.ends bias
