* LNTA block: admittance between rf_in and inj, and the gain of each to out
@HEADER@
@NETLIST@
.options method=gear reltol=1e-4

* supplies, the LNTA's own through vlnta
Vvdd vdd 0 dc @VDD@
Vlnta vdd vdd_lnta dc 0

* block: fb tied to inj, the mixer on out
Xlnta rf_in inj inj out ibias vdd_lnta 0 lnta
Xbias ibias vdd 0 bias
Xmixer out 0 mixer

* ports; rf_in sits at 0 V as behind the antenna, inj keeps its own level behind 1 uF
Vrf rf_in 0 dc 0 ac 1
Vinj drive 0 dc 0 ac 0
Cblock drive inj 1u

.control
set wr_singlescale
set wr_vecnames
let n = 0
foreach frequency @FREQUENCIES@
  set tag = $&n
  foreach port rf inj
    alter vrf acmag = 0
    alter vinj acmag = 0
    alter v{$port} acmag = 1
    ac lin 1 $frequency $frequency
    wrdata {$port}_{$tag}.txt v(rf_in) v(inj) v(out) i(vrf) i(vinj)
    let lnta_current = @CURRENT@
    wrdata {$port}_current_{$tag}.txt lnta_current
    destroy $curplot
  end
  let n = n + 1
end
.endc
.end
