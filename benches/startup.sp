* Microcanceller power-up: vdd and vddh ramps, LNTA and bias supply currents, hv device voltages
@HEADER@
@NETLIST@
@TOP@
.options method=gear reltol=1e-4

* supplies
Vvdd vdd 0 pwl(0 0 @VDD_START@ 0 @VDD_END@ @VDD@)
Vvddh vddh 0 pwl(0 0 @VDDH_START@ 0 @VDDH_END@ @VDDH@)
Vlnta vdd vdd_lnta dc 0
Vbias vdd vdd_bias dc 0

* antenna port and an idle tap, 50 ohm each
Rant rf_in 0 50
Vtap tap 0 dc 0
Rtap tap pri 50
Xtap pri sec_p sec_n 0 transformer

* code pins
@CODES@
Xdut rf_in sec_p sec_n out r4 r3 r2 r1 r0 c4 c3 c2 c1 c0 rpol cpol vdd vddh 0 vdd_lnta vdd_bias microcanceller_supply
Xmixer out 0 mixer

.control
set wr_singlescale
set wr_vecnames
save i(vlnta) i(vbias) i(vvdd) i(vvddh) @BRANCH_SAVES@ @NODE_SAVES@
tran @STEP@ @STOP@
wrdata supplies.txt i(vlnta) i(vbias) i(vvdd) i(vvddh)
wrdata branch.txt @BRANCH_SAVES@
@NODE_WRITES@
.endc
.end
