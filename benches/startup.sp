Ebemix start-up, VDD and IREF ramped in 100 ns with LO and RF running
.include cells/core.sp
.include cells/ebemix.sp
.include benches/stimulus.sp
.param vdd_start={vdd}
VDD VDD 0 PWL(0 {vdd_start} {ramp} {vdd})
.option method=gear reltol=1e-4
.save v(VDD) v(XDUT.VB) v(IFP) v(IFN)

.control
set num_threads=1
* steady-state reference from the operating point; VB settles within about 250 ns
tran 5p 300n 0 10p
wrdata startup_reference.dat v(XDUT.VB) v(IFP) v(IFN)
* the ramped run, to 1300 ns: 210 ns past the 1000 ns settle limit from 90 % of VDD;
* against the 1500 ns run at ss_cold and fs_cold the settle times are the same, the
* overshoot moves by 0.004 points and the end-state figures by 0.004 % and 0.004 dB
alterparam vdd_start=0
alterparam iref_start=0
reset
tran 5p 1300n 0 10p
wrdata startup.dat v(VDD) v(XDUT.VB) v(IFP) v(IFN)
.endc
.end
