Ebemix supply sidebands, 20 mV at 10 MHz on VDD
.include cells/core.sp
.include cells/ebemix.sp
.include benches/stimulus.sp
VDD VDD 0 SIN({vdd} 20m 10meg)
.option method=gear reltol=1e-4
.save v(IFP) v(IFN)

.control
set num_threads=1
tran 1p 260n 0 2p
wrdata ripple.dat v(IFP) v(IFN)
.endc
.end
