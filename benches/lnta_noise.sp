* LNTA block: noise at inj against noiseless test admittances
@HEADER@
@NETLIST@
* default sparse solver: .noise does not run under KLU
.options method=gear reltol=1e-4

* supplies, the LNTA's own through vlnta
Vvdd vdd 0 dc @VDD@
Vlnta vdd vdd_lnta dc 0

* block: fb tied to inj, the mixer on out, a noiseless 50 ohm antenna on rf_in
Xlnta rf_in inj inj out ibias vdd_lnta 0 lnta
Xbias ibias vdd 0 bias
Xmixer out 0 mixer
Rant rf_in 0 50 noisy=0

* test current into inj, and a noiseless test admittance behind 1 uF so that inj keeps its level
Itest 0 inj dc 0 ac 1
Cblock inj test 1u
Rtest test 0 1e12 noisy=0
Ctest test 0 0

* resistor noise checks: noisy=0 still silent after alter, and a lone rppd at the corner
Iquiet 0 quiet dc 0 ac 1
Rquiet quiet 0 50 noisy=0
Ilone 0 lone dc 0 ac 1
XRlone lone 0 0 rppd w=2u l=10u b=0

.control
set wr_singlescale
set wr_vecnames
alter rquiet = 200
noise v(quiet) iquiet lin 1 @CHECK_FREQUENCY@ @CHECK_FREQUENCY@
let quiet_resistance = @rquiet[resistance]
wrdata check_quiet.txt onoise_spectrum quiet_resistance
destroy $curplot
noise v(lone) ilone lin 1 @CHECK_FREQUENCY@ @CHECK_FREQUENCY@
wrdata check_lone_noise.txt onoise_spectrum
destroy $curplot
ac lin 1 @CHECK_FREQUENCY@ @CHECK_FREQUENCY@
wrdata check_lone_ac.txt v(lone)
destroy $curplot

compose test_resistances values @RESISTANCES@
compose test_capacitances values @CAPACITANCES@
* runs numbered frequency by frequency, each over every test admittance
let n = 0
foreach frequency @FREQUENCIES@
  let m = 0
  while m < length(test_resistances)
    set tag = $&n
    alter rtest = test_resistances[m]
    alter ctest = test_capacitances[m]
    noise v(out) itest lin 1 $frequency $frequency
    let test_resistance = @rtest[resistance]
    let test_capacitance = @ctest[capacitance]
    let lnta_current = @CURRENT@
    wrdata noise_{$tag}.txt inoise_spectrum test_resistance test_capacitance lnta_current
    destroy $curplot
    let m = m + 1
    let n = n + 1
  end
end
.endc
.end
