Ebemix model block: the quad's DC transfer
.include @HEADER@
.include @NETLIST@
.option reltol=1e-6 abstol=1e-14

* the drawn quad with its drains and load tops at one level, so the loads carry nothing
XQ TOP 0 VBQ 0 0 LOAQ LOBQ 0 0 DP DN quad
VVBQ VBQ 0 0.5
VLOAQ LOAQ 0 0
VLOBQ LOBQ 0 {vdd}
VDP DP 0 0.7
EDN DNS 0 DP 0 1
VDN DNS DN 0
ETOP TOPX 0 DP 0 1
VTOP TOP TOPX 0

.control
set num_threads=1

* phase A on: M1 into DP, M2 into DN
dc VVBQ 0 0.9 2m VDP @VD_LOW@ @VD_HIGH@ @VD_STEP@
let drain_p = -i(VDP)
let drain_n = i(VDN)
wrdata quad_a.dat v(XQ.G1) v(XQ.G2) drain_p drain_n

* phase B on: M4 into DP, M3 into DN
alter VLOAQ dc = @VDD@
alter VLOBQ dc = 0
dc VVBQ 0 0.9 2m VDP @VD_LOW@ @VD_HIGH@ @VD_STEP@
let drain_p = -i(VDP)
let drain_n = i(VDN)
wrdata quad_b.dat v(XQ.G4) v(XQ.G3) drain_p drain_n

* the loads alone: every gate off, the load tops at VDD, the drains swept
alter VLOAQ dc = @VDD@
alter VLOBQ dc = @VDD@
alter ETOP gain = 0
alter VTOP dc = @VDD@
dc VDP @LOAD_LOW@ @LOAD_HIGH@ 2m
let load = i(VDP)
wrdata load.dat load
.endc
.end
