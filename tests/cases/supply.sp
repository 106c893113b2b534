* an LNTA with a cascode and a mirror, and a top with its canceller, for the supply listing
.subckt lnta rf_in inj fb out ibias vdd vss
XCin inj rf_in cap_cmim w=10u l=10u
XMp mid inj vdd vdd sg13_lv_pmos w=10u l=0.13u
XMc out bc mid vdd sg13_lv_pmos w=10u l=0.13u
XMr vdd rep vss vss sg13_lv_nmos w=1u l=0.13u
XMn out ibias vss vss sg13_lv_nmos w=10u l=0.13u
XCd vdd vss cparasitic c=10f
.ends lnta
.subckt lnta_leaky rf_in inj fb out ibias vdd vss
XMp out inj vdd vdd sg13_lv_pmos w=10u l=0.13u
XR1 vdd bc vss rppd w=1u l=10u b=0
.ends lnta_leaky
.subckt lnta_tail rf_in inj fb out ibias vdd vss
XMp out inj vdd vdd sg13_lv_pmos w=10u l=0.13u
XRt vdd tail vss rppd w=1u l=10u b=0
XMa x ibias tail vdd sg13_lv_pmos w=1u l=0.5u
XMb y inj tail vdd sg13_lv_pmos w=1u l=0.5u
XCt tail vss cparasitic c=1f
.ends lnta_tail
