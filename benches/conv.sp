Ebemix conversion gain, supply power and the gain's slope against VB
.include cells/core.sp
.include cells/ebemix.sp
.include benches/stimulus.sp
VDD VDD 0 {vdd}
.option method=gear reltol=1e-4
* VB settles from its operating point, where no gate is switching, within about 200 ns
.save v(IFP) v(IFN) v(RFP) v(RFN) v(VDD) i(VDD) v(XDUT.VB)

.control
set num_threads=1
* steps of at most 10 ps: within 0.02 dB of a 2 ps run at ss_cold, three times faster
tran 1p 240n 0 10p
let supply_power = -v(VDD) * i(VDD)
meas tran power_w avg supply_power from=200n to=240n
let power_mw = power_w * 1e3
echo "power_mw = $&power_mw"
meas tran vb_nominal avg v(XDUT.VB) from=200n to=240n
set vb_nominal_value = "$&vb_nominal"
wrdata conv.dat v(IFP) v(IFN) v(RFP) v(RFN)

* three trim steps up, about 9 % more replica current, for the slope against VB
alterparam trim_up = 1
reset
tran 1p 240n 0 10p
meas tran vb_step avg v(XDUT.VB) from=200n to=240n
wrdata conv_step.dat v(IFP) v(IFN) v(RFP) v(RFN)
echo "$vb_nominal_value $&vb_step" > conv_vb.txt
.endc
.end
