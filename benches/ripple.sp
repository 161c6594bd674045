Ebemix supply sidebands, 20 mV at 10 MHz on VDD
.include cells/core.sp
.include cells/ebemix.sp
.include benches/stimulus.sp
VDD VDD 0 SIN({vdd} 20m 10meg)
.option method=gear reltol=1e-4
.save v(IFP) v(IFN) v(XDUT.VB)

.control
set num_threads=1
* VB settles from its operating point until about 400 ns at ss_cold, and its drift would
* read as sidebands, so the window is the last 100 ns of 500 ns. Steps of at most 5 ps:
* within 0.1 dB of a 2 ps run at tt and ss_cold.
tran 1p 500n 0 5p
wrdata ripple.dat v(IFP) v(IFN)
wrdata ripple_vb.dat v(XDUT.VB)
.endc
.end
