* Microcanceller noise figure at 2 GHz, code 0 and full code in each quadrant
@HEADER@
@NETLIST@
@PROBED@
* default sparse solver: .noise does not run under KLU
.options method=gear reltol=1e-4

* supplies
Vvdd vdd 0 dc @VDD@
Vvddh vddh 0 dc @VDDH@

* antenna port, 50 ohm at 290 K; dtemp, because ngspice 45 reads a resistor's temp as an
* offset from 27 C
Vant ant 0 dc 0 ac 1
Rant ant rf_in 50 dtemp=@ANTENNA_DTEMP@

* PA tap terminated in 50 ohm at the corner temperature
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

* resistor noise checks: a lone rppd at the corner, a lone 50 ohm at 290 K
Irppd 0 lone dc 0 ac 1
XRlone lone 0 0 rppd w=2u l=10u b=0
Icold 0 cold dc 0 ac 1
Rcold cold 0 50 dtemp=@ANTENNA_DTEMP@


* near the on state, so that Newton reaches the operating point
@NODESET@
.control
set wr_singlescale
set wr_vecnames
noise v(lone) irppd lin 1 2e9 2e9
wrdata check_rppd_noise.txt onoise_spectrum
destroy $curplot
noise v(cold) icold lin 1 2e9 2e9
wrdata check_cold_noise.txt onoise_spectrum
destroy $curplot
ac lin 1 2e9 2e9
wrdata check_rppd_ac.txt v(lone)
destroy $curplot

* each setting: noise from the antenna, then the admittance of the canceller at inj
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
  noise v(out) vant lin 1 2e9 2e9
  wrdata noise_{$tag}.txt inoise_spectrum onoise_spectrum
@GATES@
  destroy $curplot
  setplot $plan
  alter vant acmag = 0
  alter itest acmag = 1
  ac lin 1 2e9 2e9
  wrdata admittance_{$tag}.txt v(inj) i(vinj)
  destroy $curplot
  setplot $plan
  let n = n + 1
end
.endc
.end
