* microcanceller: LNTA, bias and canceller; fb tied to inj here
.subckt microcanceller rf_in sec_p sec_n out r4 r3 r2 r1 r0 c4 c3 c2 c1 c0 rpol cpol vdd vddh vss
Xlnta rf_in inj inj out ibias vdd vss lnta
Xbias ibias vdd vss bias
Xcanceller sec_p sec_n inj r4 r3 r2 r1 r0 c4 c3 c2 c1 c0 rpol cpol vdd vddh vss canceller
.ends microcanceller
