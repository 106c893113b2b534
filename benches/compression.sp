* Microcanceller compression: the leak nulls full code in Q2 and tracks the tap as it rises
@HEADER@
@NETLIST@
.options method=gear reltol=1e-4

* supplies ramp together in 1 us; the AC run takes the dc values
Vvdd vdd 0 dc @VDD@ pwl(0 0 0.1u 0 1.1u @VDD@)
Vvddh vddh 0 dc @VDDH@ pwl(0 0 0.1u 0 1.1u @VDDH@)

* RF from 3 us: env is the tap EMF in steps (in units of escale), kr and ki turn it
* into the leak that nulls the canceller at small signal
Venv env 0 dc 0 pwl(@ENVELOPE@)
Vsin usin 0 dc 0 sin(0 1 2e9 3u 0 0)
Vcos ucos 0 dc 0 sin(0 1 2e9 3u 0 90)
Vescale escale 0 dc 0
Vkr kr 0 dc 0
Vki ki 0 dc 0

* antenna port and PA tap: 50 ohm sources, ports 1 and 2 of the sp run, each in series
* with the stepped RF of the transient
Vant rf_in antb dc 0 ac 1 portnum 1 z0 50
Bant antb 0 v = v(env) * v(escale) * (v(kr) * v(usin) + v(ki) * v(ucos))
Vtap pri tapb dc 0 ac 1 portnum 2 z0 50
Btap tapb 0 v = v(env) * v(escale) * v(usin)
Xtap pri sec_p sec_n 0 transformer

* port 3 senses the LNTA output; 1 Mohm loads it by less than 0.01 %
Vsense out 0 dc 0 ac 1 portnum 3 z0 1meg

* code pins
@CODES@
Xdut rf_in sec_p sec_n out r4 r3 r2 r1 r0 c4 c3 c2 c1 c0 rpol cpol vdd vddh 0 microcanceller
Xmixer out 0 mixer

* steps of 10 ps at most while the tones are measured
@TICKS@


* near the on state, so that Newton reaches the operating point
@NODESET@
.control
set wr_singlescale
set wr_vecnames
set stage = small
set tag = 0
* full code in Q2
foreach pin r4 r3 r2 r1 r0 c4 c3 c2 c1 c0 rpol
  alter e{$pin} gain = 1
end
alter ecpol gain = 0

* small signal: port impedances at 2 GHz
sp lin 1 2e9 2e9
wrdata small_z.txt Z_1_1 Z_1_2 Z_1_3 Z_2_1 Z_2_2 Z_2_3 Z_3_1 Z_3_2 Z_3_3
@GATES@
destroy $curplot

* tap scale and the leak that nulls the canceller, from the port impedances
shell @PYTHON@ @SCRIPT@ --scale .
load scale.raw
let value = escale
alter vescale dc = $&value
let value = kr
alter vkr dc = $&value
let value = ki
alter vki dc = $&value

@SAVES@
tran @STEP@ @STOP@ @START@ @MAXSTEP@
wrdata tones.txt v(out) v(xdut.inj) v(env)
* device voltages on a 10 ps grid
linearize
@WRITES@
.endc
.end
