* Microcanceller S11 from 1.8 to 2.2 GHz and the net capacitance at inj
@HEADER@
@NETLIST@
@PROBED@
.options method=gear reltol=1e-4

* supplies
Vvdd vdd 0 dc @VDD@
Vvddh vddh 0 dc @VDDH@

* antenna port, 50 ohm, port current through vport
Vant ant 0 dc 0 ac 1
Rant ant antp 50
Vport antp rf_in dc 0

* PA tap terminated in 50 ohm
Vtap tap 0 dc 0 ac 0
Rtap tap pri 50
Xtap pri sec_p sec_n 0 transformer

* code pins
@CODES@
Xdut rf_in sec_p sec_n out r4 r3 r2 r1 r0 c4 c3 c2 c1 c0 rpol cpol vdd vddh 0 inj injc microcanceller_probe
Xmixer out 0 mixer

* canceller current probe and test current at inj
Vinj inj injc dc 0
Itest 0 inj dc 0 ac 0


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
  reset
  foreach pin r4 r3 r2 r1 r0 c4 c3 c2 c1 c0 rpol cpol
    let level = {$pin}[n]
    alter e{$pin} gain = $&level
  end
  ac lin 41 1.8e9 2.2e9
  wrdata s11_{$tag}.txt v(rf_in) i(vport)
@GATES@
  destroy $curplot
  setplot $plan
* test current into inj with the antenna source quiet
  alter vant acmag = 0
  alter itest acmag = 1
  ac lin 1 2.2e9 2.2e9
  wrdata inj_{$tag}.txt v(inj) i(vinj) i(vport)
  destroy $curplot
  setplot $plan
  let n = n + 1
end
.endc
.end
