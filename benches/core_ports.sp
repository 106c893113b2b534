* Canceller core alone: its admittance at every net where the model joins its branches
@HEADER@
@NETLIST@
.options method=gear reltol=1e-4

Vvddh vddh 0 dc @VDDH@

* gate lines, each through the level shifter's output resistance; the levels are set by alter
@LINES@
Xcore sec_p sec_n inj g_r4 g_r4b g_r3 g_r3b g_r2 g_r2b g_r1 g_r1b g_r0 g_r0b g_c4 g_c4b g_c3 g_c3b g_c2 g_c2b g_c1 g_c1b g_c0 g_c0b g_rpol g_rpolb g_cpol g_cpolb vddh 0 canceller_core

* the core's own pins at 0 V, the inner nets through DC blocks so each keeps its
* operating point
@PORTS@

.control
set wr_singlescale
set wr_vecnames
@STATES@
.endc
.end
