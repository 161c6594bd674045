Ebemix model block: the running core with the RF source at zero
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/core.sp
.include @ROOT@/cells/ebemix.sp
.include @ROOT@/benches/stimulus.sp
.param rf_emf=0 vdd_step=@VDD_STEP@
* VDD steps up for the last 10 ns, too short for the bias networks to follow, so the gates'
* response stands for that to the 10 MHz supply tone
VDD VDD 0 PWL(0 {vdd} @STEP_START@ {vdd} @STEP_END@ {vdd + vdd_step})
.save v(XDUT.XCORE.XQ.G1) v(XDUT.XCORE.XQ.G2) v(XDUT.XCORE.XQ.G3) v(XDUT.XCORE.XQ.G4)
+ v(XDUT.XCORE.XQ.K1) v(XDUT.XCORE.XQ.K2) v(XDUT.XCORE.XQ.K3) v(XDUT.XCORE.XQ.K4)
+ v(XDUT.LOA) v(XDUT.LOB) v(XDUT.VB) v(XDUT.IFPC) v(XDUT.IFNC)

.control
set num_threads=1

* eight LO periods in steady state, VB settled from its operating point, then eight more
* after the step
tran 1p @STOP@ 189n 10p
wrdata running.dat v(XDUT.XCORE.XQ.G1) v(XDUT.XCORE.XQ.G2) v(XDUT.XCORE.XQ.G3)
+ v(XDUT.XCORE.XQ.G4) v(XDUT.XCORE.XQ.K1) v(XDUT.XCORE.XQ.K2) v(XDUT.XCORE.XQ.K3)
+ v(XDUT.XCORE.XQ.K4) v(XDUT.LOA) v(XDUT.LOB) v(XDUT.VB) v(XDUT.IFPC) v(XDUT.IFNC)
.endc
.end
