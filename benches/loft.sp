Ebemix LO feedthrough, RF source at zero amplitude
.include cells/core.sp
.include cells/ebemix.sp
.include benches/stimulus.sp
.param rf_emf=0
VDD VDD 0 {vdd}
.option method=gear reltol=1e-4
.save v(IFP) v(IFN)

.control
set num_threads=1
* steps of at most 10 ps: within 0.04 mV of a 2 ps run at tt and ss_cold, three times faster
tran 1p 160n 0 10p
wrdata loft.dat v(IFP) v(IFN)
.endc
.end
