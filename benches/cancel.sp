* Microcanceller code search and cancellation at 2 GHz
@HEADER@
@NETLIST@
.options method=gear reltol=1e-4

* supplies
Vvdd vdd 0 dc @VDD@
Vvddh vddh 0 dc @VDDH@

* antenna port and PA tap: 50 ohm sources, ports 1 and 2 of the sp runs
Vant rf_in 0 dc 0 ac 1 portnum 1 z0 50
Vtap pri 0 dc 0 ac 1 portnum 2 z0 50
Xtap pri sec_p sec_n 0 transformer

* port 3 senses the LNTA output; 1 Mohm loads it by less than 0.01 %
Vsense out 0 dc 0 ac 1 portnum 3 z0 1meg

* code pins
@CODES@
Xdut rf_in sec_p sec_n out r4 r3 r2 r1 r0 c4 c3 c2 c1 c0 rpol cpol vdd vddh 0 microcanceller
Xmixer out 0 mixer


* near the on state, so that Newton reaches the operating point
@NODESET@
.control
set wr_singlescale
set wr_vecnames
* code search: the port impedances at 2 GHz at each code of each plan
foreach stage @STAGES@
  load {$stage}.raw
  set plan = $curplot
  let n = 0
  while n < length(rpol)
    set tag = $&n
    foreach pin r4 r3 r2 r1 r0 c4 c3 c2 c1 c0 rpol cpol
      let level = {$pin}[n]
      alter e{$pin} gain = $&level
    end
    sp lin 1 2e9 2e9
    wrdata {$stage}_z_{$tag}.txt Z_1_1 Z_1_2 Z_1_3 Z_2_1 Z_2_2 Z_2_3 Z_3_1 Z_3_2 Z_3_3
@GATES@
    destroy $curplot
    setplot $plan
    let n = n + 1
  end
  destroy $plan
  shell @PYTHON@ -m microcanceller.search after $stage .
end
.endc
.end
