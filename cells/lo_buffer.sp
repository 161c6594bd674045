* Self-biased LO buffer, two inverters a phase with a weak latch between the phases
.subckt lo_buffer VDD VSS LOP LON LOA LOB

* input coupling, P phase
* 0.86 pF keeps the 50 ohm source's swing on the 0.2 pF stage gate
XCP LOP GATEP cap_cmim w=24u l=24u
* about 6.3 kohm, so the bias settles within 5 ns with the 0.86 pF coupling cap
XRP GATEP MIDP VSS rppd w=0.5u l=12u b=0

* input stage, P phase
* wide because it sits in weak inversion at ss_cold, so its own drain sets the delay
XMN1P MIDP GATEP VSS VSS sg13_lv_nmos w=40u l=0.13u ng=8
* p/n 2.25 for a trip point near VDD/2 and equal edges
XMP1P MIDP GATEP VDD VDD sg13_lv_pmos w=90u l=0.13u ng=18

* output driver, P phase
* 20-80 % edge under 45 ps into 150 fF at ss_hot and ss_cold
XMN2P LOA MIDP VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
* same p/n ratio as the input stage, so the skew stays small
XMP2P LOA MIDP VDD VDD sg13_lv_pmos w=36u l=0.13u ng=8

* input coupling, N phase
* mirror of the P phase
XCN LON GATEN cap_cmim w=24u l=24u
* mirror of the P phase
XRN GATEN MIDN VSS rppd w=0.5u l=12u b=0

* input stage, N phase
* mirror of the P phase
XMN1N MIDN GATEN VSS VSS sg13_lv_nmos w=40u l=0.13u ng=8
* mirror of the P phase
XMP1N MIDN GATEN VDD VDD sg13_lv_pmos w=90u l=0.13u ng=18

* output driver, N phase
* mirror of the P phase
XMN2N LOB MIDN VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
* mirror of the P phase
XMP2N LOB MIDN VDD VDD sg13_lv_pmos w=36u l=0.13u ng=8

* phase latch
* The latch is a tenth of the input stage. It narrows the LOA/LOB skew at the sf and
* fs crossings, and a stronger one adds delay at ss_cold.
XMNLP MIDP MIDN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
* latch p/n ratio as in the chain
XMPLP MIDP MIDN VDD VDD sg13_lv_pmos w=9u l=0.13u ng=2
* mirror of the latch half above
XMNLN MIDN MIDP VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
* mirror of the latch half above
XMPLN MIDN MIDP VDD VDD sg13_lv_pmos w=9u l=0.13u ng=2

* wire estimates
* estimate: 5 fF of route from each input stage to its driver and the latch
CWP MIDP VSS 5f
* estimate: as CWP
CWN MIDN VSS 5f

.ends lo_buffer
