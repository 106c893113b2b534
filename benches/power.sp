* Microcanceller supply power after power-up, at code 0 and at full code
@HEADER@
@NETLIST@
@TOP@
.options method=gear reltol=1e-4

* supplies ramp together
Vvdd vdd 0 pwl(0 0 @START@ 0 @END@ @VDD@)
Vvddh vddh 0 pwl(0 0 @START@ 0 @END@ @VDDH@)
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
save i(vvdd) i(vvddh) i(vlnta) i(vbias)
load settings.raw
set plan = $curplot
let n = 0
while n < length(rpol)
  set tag = $&n
  foreach pin r4 r3 r2 r1 r0 c4 c3 c2 c1 c0 rpol cpol
    let level = {$pin}[n]
    alter e{$pin} gain = $&level
  end
  tran @STEP@ @STOP@
  wrdata power_{$tag}.txt i(vvdd) i(vvddh) i(vlnta) i(vbias)
  destroy $curplot
  setplot $plan
  let n = n + 1
end
.endc
.end
