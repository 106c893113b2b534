* LNTA, bias, level shifter, canceller and top, the core as its schematic, for the operating-point hints
.subckt bias ibias vdd vss
XM1 b n vss vss sg13_lv_nmos w=1u l=1u
XR n vss vss rppd w=0.5u l=10u b=0
XM4 b p vdd vdd sg13_lv_pmos w=1u l=1u
XMi ibias o vss vss sg13_lv_nmos w=1u l=1u
.ends bias
.subckt levelshift in out outb vdd vddh vss
XRtop vddh mid vss rhigh w=0.5u l=10u b=0
XMa out in mid vss sg13_hv_nmos w=1u l=0.45u
XMb outb in mid vss sg13_hv_nmos w=1u l=0.45u
.ends levelshift
.subckt switches sec_p sec_n inj g vddh vss
XCdcp fp sec_p cap_cmim w=10u l=10u
XCdcn fn sec_n cap_cmim w=10u l=10u
XCout inj sum cap_cmim w=10u l=10u
XRtop vddh dump vss rhigh w=0.5u l=10u b=0
XRsum dump sum vss rhigh w=0.5u l=10u b=0
XRfp dump fp vss rhigh w=0.5u l=10u b=0
XRfn dump fn vss rhigh w=0.5u l=10u b=0
XMs sum g fp vss sg13_hv_nmos w=1u l=0.45u
.ends switches
.subckt canceller_core sec_p sec_n inj g vddh vss
Xswitches sec_p sec_n inj g vddh vss switches
.ends canceller_core
.subckt canceller sec_p sec_n inj r4 r3 r2 r1 r0 c4 c3 c2 c1 c0 rpol cpol vdd vddh vss
Xcore sec_p sec_n inj g_r4 vddh vss canceller_core
Xls_r4 r4 g_r4 g_r4b vdd vddh vss levelshift
Xls_r3 r3 g_r3 g_r3b vdd vddh vss levelshift
Xls_r2 r2 g_r2 g_r2b vdd vddh vss levelshift
Xls_r1 r1 g_r1 g_r1b vdd vddh vss levelshift
Xls_r0 r0 g_r0 g_r0b vdd vddh vss levelshift
Xls_c4 c4 g_c4 g_c4b vdd vddh vss levelshift
Xls_c3 c3 g_c3 g_c3b vdd vddh vss levelshift
Xls_c2 c2 g_c2 g_c2b vdd vddh vss levelshift
Xls_c1 c1 g_c1 g_c1b vdd vddh vss levelshift
Xls_c0 c0 g_c0 g_c0b vdd vddh vss levelshift
Xls_rpol rpol g_rpol g_rpolb vdd vddh vss levelshift
Xls_cpol cpol g_cpol g_cpolb vdd vddh vss levelshift
.ends canceller
.subckt lnta rf_in inj fb out ibias vdd vss
XCin inj rf_in cap_cmim w=10u l=10u
XMp out inj vdd vdd sg13_lv_pmos w=1u l=0.13u
XMn out gn vss vss sg13_lv_nmos w=1u l=0.13u
XRf out fb vss rppd w=1u l=4u b=0
XRb gn gr vss rppd w=0.5u l=10u b=0
XMnr outr gr vss vss sg13_lv_nmos w=1u l=0.13u
XMpd ibias ibias vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends lnta
.subckt microcanceller rf_in sec_p sec_n out r4 r3 r2 r1 r0 c4 c3 c2 c1 c0 rpol cpol vdd vddh vss
Xlnta rf_in inj inj out ibias vdd vss lnta
Xbias ibias vdd vss bias
Xcanceller sec_p sec_n inj r4 r3 r2 r1 r0 c4 c3 c2 c1 c0 rpol cpol vdd vddh vss canceller
.ends microcanceller
