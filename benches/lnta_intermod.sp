* LNTA block: third-order intermodulation, TX and jammer tones from the antenna
@HEADER@
@NETLIST@
* reltol 1e-5: IM3 at out is some 70 dB under the tones, and at 1e-4 k moved by up to 1 dB from
* one 20 ns window to the next
.options method=gear reltol=1e-5

* supplies, the LNTA's own through vlnta
Vvdd vdd 0 dc @VDD@
Vlnta vdd vdd_lnta dc 0

* block: fb tied to inj, the mixer on out
Xlnta rf_in inj inj out ibias vdd_lnta 0 lnta
Xbias ibias vdd 0 bias
Xmixer out 0 mixer

* antenna, 50 ohm; the tones start at @START@ s, on the checked operating point
Vtx tx 0 dc 0 sin(0 @TX_AMPLITUDE@ @TX_FREQUENCY@ @START@) ac 0
Vjammer ant tx dc 0 sin(0 @JAMMER_AMPLITUDE@ @JAMMER_FREQUENCY@ @START@) ac 1
Rant ant rf_in 50

* breakpoints while the tones are measured
@TICKS@
.control
set wr_singlescale
set wr_vecnames
save v(inj) v(out) i(vlnta)
ac lin 1 @PRODUCT_FREQUENCY@ @PRODUCT_FREQUENCY@
wrdata @TAG@_gain.txt v(inj) v(out)
let lnta_current = @CURRENT@
wrdata @TAG@_gain_current.txt lnta_current
destroy $curplot
tran @STEP@ @STOP@ 0 @STEP@
wrdata @TAG@_tones.txt v(inj) v(out) i(vlnta)
.endc
.end
