* LNTA bias servo: loop gain by double injection at the replica gate
@HEADER@
@NETLIST@
@BROKEN@
.options method=gear reltol=1e-4

* supply, LNTA current read through vlnta
Vvdd vdd 0 dc @VDD@
Vlnta vdd vdd_lnta dc 0

* antenna port; fb tied to inj as in the top
Rant rf_in 0 50
Xlnta rf_in inj inj out ibias vdd_lnta 0 grs gr lnta_servo
Xbias ibias vdd 0 bias
Xmixer out 0 mixer

* loop break: grs is the replica gate (amplifier side), gr the servo output (return side)
Vbreak grs gr dc 0 ac 1
Ibreak 0 gr dc 0 ac 0

* hints for the on state of the bias and the servo
.nodeset @NODESET@

.control
set wr_singlescale
set wr_vecnames
op
let op_lnta = i(vlnta)
let op_replica = v(xlnta.outr)
let op_reference = v(ibias)
echo "op_lnta = $&op_lnta"
echo "op_replica = $&op_replica"
echo "op_reference = $&op_reference"
destroy all
ac dec @POINTS@ @START@ @STOP@
wrdata voltage.txt v(grs) v(gr)
destroy all
alter vbreak acmag = 0
alter ibreak acmag = 1
ac dec @POINTS@ @START@ @STOP@
wrdata current.txt i(vbreak)
.endc
.end
