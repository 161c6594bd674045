Ebemix conversion gain against VB, trim codes 100 and 111
.include cells/core.sp
.include cells/ebemix.sp
.include benches/stimulus.sp
VDD VDD 0 {vdd}
.option method=gear reltol=1e-4
.save v(IFP) v(IFN) v(RFP) v(RFN) v(XDUT.VB)

.control
set num_threads=1
* nominal code, as the conv bench
tran 1p 240n 0 10p
meas tran vb_nominal avg v(XDUT.VB) from=200n to=240n
set vb_nominal_value = "$&vb_nominal"
wrdata slope_nominal.dat v(IFP) v(IFN) v(RFP) v(RFN)

* three trim steps up, about 9 % more replica current
alterparam trim_up = 1
reset
tran 1p 240n 0 10p
meas tran vb_step avg v(XDUT.VB) from=200n to=240n
wrdata slope_step.dat v(IFP) v(IFN) v(RFP) v(RFN)
echo "$vb_nominal_value $&vb_step" > slope_vb.txt
.endc
.end
