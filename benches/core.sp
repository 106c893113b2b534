* Canceller core alone: the tap path into a load equal to the LNTA input, full code in each quadrant
@HEADER@
.include @CORE@
.include @ROOT@/tb/transformer.sp
.options method=gear reltol=1e-4

Vvddh vddh 0 dc @VDDH@

* static gate levels of full code, each line through the level shifter's output resistance
.subckt quadrant tapb inj vddh rpol rpolb cpol cpolb
Rtap tapb pri 50
Xtap pri sec_p sec_n 0 transformer
Xcore sec_p sec_n inj g_r4 g_r4b g_r3 g_r3b g_r2 g_r2b g_r1 g_r1b g_r0 g_r0b g_c4 g_c4b g_c3 g_c3b g_c2 g_c2b g_c1 g_c1b g_c0 g_c0b g_rpol g_rpolb g_cpol g_cpolb vddh 0 canceller_core
Rr4 g_r4 vddh 1k
Rr4b g_r4b 0 1k
Rr3 g_r3 vddh 1k
Rr3b g_r3b 0 1k
Rr2 g_r2 vddh 1k
Rr2b g_r2b 0 1k
Rr1 g_r1 vddh 1k
Rr1b g_r1b 0 1k
Rr0 g_r0 vddh 1k
Rr0b g_r0b 0 1k
Rc4 g_c4 vddh 1k
Rc4b g_c4b 0 1k
Rc3 g_c3 vddh 1k
Rc3b g_c3b 0 1k
Rc2 g_c2 vddh 1k
Rc2b g_c2b 0 1k
Rc1 g_c1 vddh 1k
Rc1b g_c1b 0 1k
Rc0 g_c0 vddh 1k
Rc0b g_c0b 0 1k
Rrpol g_rpol rpol 1k
Rrpolb g_rpolb rpolb 1k
Rcpol g_cpol cpol 1k
Rcpolb g_cpolb cpolb 1k
* LNTA input as kit devices: its gate conductance with the antenna path through Cin in
* parallel, and the net capacitance at inj
XRload inj 0 0 rppd w=10u l=@LOAD_L@u b=0
XCload inj 0 cap_cmim w=@LOAD_SIDE@u l=@LOAD_SIDE@u
.ends quadrant

* one quadrant a run: the whole-core operating point of four copies does not converge
Xq tap inj vddh @RPOL@ @RPOLB@ @CPOL@ @CPOLB@ quadrant

@SOURCES@

.control
set wr_singlescale
set wr_vecnames
@ANALYSIS@
.endc
.end
