* LNTA shunt-feedback loop by double injection between fb and inj, antenna open
@HEADER@
@NETLIST@
.options method=gear reltol=1e-4

* supplies
Vvdd vdd 0 dc @VDD@
Vvddh vddh 0 dc @VDDH@

* idle tap, 50 ohm; the antenna port rf_in is left open
Vtap tap 0 dc 0
Rtap tap pri 50
Xtap pri sec_p sec_n 0 transformer

* code pins
@CODES@
Xlnta rf_in inj fb out ibias vdd 0 lnta
Xbias ibias vdd 0 bias
Xcanceller sec_p sec_n inj r4 r3 r2 r1 r0 c4 c3 c2 c1 c0 rpol cpol vdd vddh 0 canceller
Xmixer out 0 mixer

* loop break: inj is the amplifier side, fb the return side
Vbreak inj fb dc 0 ac 1
Ibreak 0 fb dc 0 ac 0

* near the on state, so that Newton reaches the operating point
@NODESET@
.control
set wr_singlescale
set wr_vecnames
load settings.raw
set plan = $curplot
set stage = setting
let n = 0
while n < length(rpol)
  set tag = $&n
* a fresh circuit for each code, as in the other AC benches
  reset
  foreach pin r4 r3 r2 r1 r0 c4 c3 c2 c1 c0 rpol cpol
    let level = {$pin}[n]
    alter e{$pin} gain = $&level
  end
  ac dec @POINTS@ @START@ @STOP@
  wrdata voltage_{$tag}.txt v(inj) v(fb)
@GATES@
  destroy $curplot
  setplot $plan
  alter vbreak acmag = 0
  alter ibreak acmag = 1
  ac dec @POINTS@ @START@ @STOP@
  wrdata current_{$tag}.txt i(vbreak)
  destroy $curplot
  setplot $plan
  alter ibreak acmag = 0
  alter vbreak acmag = 1
  let n = n + 1
end
.endc
.end
