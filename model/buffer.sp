Ebemix model block: the IF buffer's compression, every gate off
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/frozen.sp
VDD VDD 0 {vdd}

* two tones of current into the IF nodes, about 0.2 V between them at each frequency
IFIRSTP 0 IFPC SIN(0 50u 100meg)
ISECONDP 0 IFPC SIN(0 50u 110meg)
IFIRSTN IFNC 0 SIN(0 50u 100meg)
ISECONDN IFNC 0 SIN(0 50u 110meg)
.save v(IFPC) v(IFNC) v(IFP) v(IFN)

.control
set num_threads=1
alter VLOA dc = @VDD@
alter VLOB dc = @VDD@
tran 1p 200n 0 10p
wrdata buffer.dat v(IFPC) v(IFNC) v(IFP) v(IFN)
.endc
.end
