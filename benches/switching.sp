Ebemix switching term, from the running gate waveforms and the quad's DC transfer
.include cells/core.sp
.include cells/ebemix.sp
.include benches/stimulus.sp
VDD VDD 0 {vdd}

* a copy of one transconductor for its DC transfer at the IF node's level
XQ QD QG 0 0 sg13_lv_nmos w=38u l=0.26u ng=8
VQD QD 0 0.7
VQG QG 0 0
.option method=gear reltol=1e-4
.save v(XDUT.LOA) v(VDD) v(XDUT.XCORE.XQ.G1) v(XDUT.XCORE.XQ.G3) v(XDUT.VB) v(XDUT.IFPC) i(VQD)

.control
set num_threads=1
tran 1p 200n 0 2p
meas tran if_dc avg v(XDUT.IFPC) from=180n to=200n
meas tran vb_dc avg v(XDUT.VB) from=180n to=200n
wrdata gates.dat v(XDUT.XCORE.XQ.G1) v(XDUT.XCORE.XQ.G3) v(XDUT.LOA) v(VDD)
alter VQD dc = if_dc
echo "$&vb_dc" > vb.txt
dc VQG 0 0.8 2m
let drain = -i(VQD)
wrdata transfer.dat drain
.endc
.end
