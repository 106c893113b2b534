* Canceller core alone, inj held at 0.6 V: short-circuit output current under a tap staircase or a jammer
@HEADER@
@NETLIST@
.options method=gear reltol=1e-4

Vvddh vddh 0 dc @VDDH@

* tap: 50 ohm source whose EMF is env in units of escale, the EMF for 0 dBm into the primary;
* Vtapac is the 1 V EMF of the AC run that sets escale
Venv env 0 dc 0 pwl(@ENVELOPE@)
Vutap utap 0 dc 0 sin(0 1 @TAP_FREQUENCY@ @RF_START@ 0 0)
Vescale escale 0 dc 0
Btap emf 0 v = v(escale) * v(env) * v(utap)
Vtapac tap emf dc 0 ac 1
Rtap tap pri 50
Xtap pri sec_p sec_n 0 transformer

* inj held at its DC level, with a jammer of jlevel volts peak on it; i(vinj) is the current out of the core
Vjlevel jlevel 0 dc 0
Vujam ujam 0 dc 0 sin(0 1 @JAMMER_FREQUENCY@ @RF_START@ 0 0)
Bjam jam 0 v = @INJ_VOLTS@ + v(jlevel) * v(env) * v(ujam)
Vinj inj jam dc 0

* static gate levels of the code, each line through the level shifter's output resistance
@GATE_LINES@
Xcore sec_p sec_n inj g_r4 g_r4b g_r3 g_r3b g_r2 g_r2b g_r1 g_r1b g_r0 g_r0b g_c4 g_c4b g_c3 g_c3b g_c2 g_c2b g_c1 g_c1b g_c0 g_c0b g_rpol g_rpolb g_cpol g_cpolb vddh 0 canceller_core

.control
set wr_singlescale
set wr_vecnames

* operating point and the tap scale for 0 dBm delivered
ac lin 1 @TAP_FREQUENCY@ @TAP_FREQUENCY@
@GATES@
let vp = v(pri)
let ip = (1 - vp) / 50
let delivered = 0.5 * (real(vp) * real(ip) + imag(vp) * imag(ip))
let value = sqrt(1e-3 / real(delivered))
alter vescale dc = $&value
destroy $curplot

save i(vinj) v(emf) v(pri) v(inj)
@RUNS@
.endc
.end
