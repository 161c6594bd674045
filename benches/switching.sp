Ebemix gate switching: the switching term, gate edges, their supply shifts and device ratings
.include cells/core.sp
.include cells/ebemix.sp
.include benches/stimulus.sp
.param vdd_step=0
VDD VDD 0 {vdd + vdd_step}

* a copy of one transconductor for its DC transfer at the IF node's level
XQ QD QG 0 0 sg13_lv_nmos w=38u l=0.26u ng=8
VQD QD 0 0.7
VQG QG 0 0
.option method=gear reltol=1e-4

.control
set num_threads=1
set filetype=ascii

* steady state; every node kept from 189 ns for the device ratings. Steps of at most
* 10 ps move the edge times and shifts by less than 0.2 ps against 2 ps at ss_cold.
save all
tran 1p 200n 189n 10p
meas tran if_dc avg v(XDUT.IFPC) from=190n to=200n
meas tran vb_dc avg v(XDUT.VB) from=190n to=200n
write ratings.raw
wrdata gates.dat v(XDUT.XCORE.XQ.G1) v(XDUT.XCORE.XQ.G3) v(XDUT.LOA) v(VDD) v(XDUT.XCORE.XQ.K1) v(XDUT.VB)
echo "$&vb_dc" > vb.txt
set if_dc_value = "$&if_dc"

* the same run 20 mV higher, for the edge, release and plateau shifts
save v(XDUT.XCORE.XQ.G1) v(XDUT.XCORE.XQ.G3) v(XDUT.LOA) v(VDD) v(XDUT.XCORE.XQ.K1) v(XDUT.VB)
alterparam vdd_step = 0.02
reset
tran 1p 200n 189n 10p
wrdata gates_high.dat v(XDUT.XCORE.XQ.G1) v(XDUT.XCORE.XQ.G3) v(XDUT.LOA) v(VDD) v(XDUT.XCORE.XQ.K1) v(XDUT.VB)

* DC transfer of the copy at the IF node's level
alterparam vdd_step = 0
reset
save i(VQD)
alter VQD dc = $if_dc_value
dc VQG 0 0.8 2m
let drain = -i(VQD)
wrdata transfer.dat drain
.endc
.end
