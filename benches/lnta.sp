* LNTA alone: noise figure at 2 GHz and the admittance between rf_in and inj at 2.2 GHz
@HEADER@
@NETLIST@
* default sparse solver: .noise does not run under KLU
.options method=gear reltol=1e-4

* supply: ramped for the on-state reference, at its dc value for the small-signal runs
Vvdd vdd 0 dc @VDD@ pwl(0 0 @RAMP_START@ 0 @RAMP_END@ @VDD@)
Vlnta vdd vdd_lnta dc 0

* antenna port, 50 ohm at 290 K; dtemp, because ngspice 45 reads a resistor's temp as an
* offset from 27 C
Vant ant 0 dc 0 ac 1
Rant ant rf_in 50 dtemp=@ANTENNA_DTEMP@

* fb tied to inj as in the top, the mixer on out, nothing else on inj
Xlnta rf_in inj inj out ibias vdd_lnta 0 lnta
Xbias ibias vdd 0 bias
Xmixer out 0 mixer

* test currents for the admittance between rf_in and inj
Irf 0 rf_in dc 0 ac 0
Iinj 0 inj dc 0 ac 0

* resistor noise checks: a lone rppd at the corner, a lone 50 ohm at 290 K
Irppd 0 lone dc 0 ac 1
XRlone lone 0 0 rppd w=2u l=10u b=0
Icold 0 cold dc 0 ac 1
Rcold cold 0 50 dtemp=@ANTENNA_DTEMP@

.control
set wr_singlescale
set wr_vecnames
tran 10n @STOP@
meas tran reference_early find i(vlnta) at=@EARLY@
let reference_final = i(vlnta)[length(i(vlnta)) - 1]
print reference_final
destroy all

noise v(lone) irppd lin 1 @NOISE_FREQUENCY@ @NOISE_FREQUENCY@
wrdata check_rppd_noise.txt onoise_spectrum
destroy $curplot
noise v(cold) icold lin 1 @NOISE_FREQUENCY@ @NOISE_FREQUENCY@
wrdata check_cold_noise.txt onoise_spectrum
destroy $curplot
ac lin 1 @NOISE_FREQUENCY@ @NOISE_FREQUENCY@
wrdata check_rppd_ac.txt v(lone)
destroy $curplot

noise v(out) vant lin 1 @NOISE_FREQUENCY@ @NOISE_FREQUENCY@
wrdata noise.txt inoise_spectrum onoise_spectrum
let lnta_current = @CURRENT@
wrdata noise_current.txt lnta_current
destroy $curplot

* each port driven in turn, the antenna source quiet
alter vant acmag = 0
foreach port rf inj
  alter irf acmag = 0
  alter iinj acmag = 0
  alter i{$port} acmag = 1
  ac lin 1 @PORT_FREQUENCY@ @PORT_FREQUENCY@
  wrdata port_{$port}.txt v(rf_in) v(inj)
  let lnta_current = @CURRENT@
  wrdata port_{$port}_current.txt lnta_current
  destroy $curplot
end
.endc
.end
