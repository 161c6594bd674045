* Self-biased LO buffer, an input stage and a driver a phase, each with split gate bias
.subckt lo_buffer VDD VSS LOP LON LOA LOB

* Each stage couples its NMOS and PMOS gates through separate cmims and biases them
* apart. At ss_cold VTN + abs(VTP) is above VDD, so a plain inverter at its trip point
* sits below threshold and its delay moves with VDD. With the gates apart both devices
* of a stage are in strong inversion at the crossing.

* input stage PMOS gate reference
* PREF sits one V_SG below VDD, so the input stage PMOS current follows the resistor
* and not VDD
XMPR PREF PREF VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
* about 2.4 kOhm, mirrored 7:1 into each input stage PMOS
XRR PREF VSS VSS rppd w=0.5u l=4.5u b=0
XCR PREF VDD cap_cmim w=20u l=20u

* input coupling, P phase
* 0.38 pF each
XCNP LOP GNP cap_cmim w=16u l=16u
XCPP LOP GPP cap_cmim w=16u l=16u
* NMOS gate self-biased from the stage output, about 6.3 kOhm
XRNP GNP MIDP VSS rppd w=0.5u l=12u b=0
XRPP GPP PREF VSS rppd w=0.5u l=12u b=0

* input stage, P phase
* NMOS wider than the PMOS, because the PMOS gate sits well below its threshold and
* the two edges of MIDP come out equal at ss_cold and ff_cold
XMN1P MIDP GNP VSS VSS sg13_lv_nmos w=36u l=0.13u ng=9
XMP1P MIDP GPP VDD VDD sg13_lv_pmos w=28u l=0.13u ng=7

* driver coupling, P phase
XCDNP MIDP DGNP cap_cmim w=16u l=16u
XCDPP MIDP DGPP cap_cmim w=16u l=16u
* Both driver gates are fed back from LOA, so each rests near the output's mean. The
* pull-ups to VDD (19 kOhm) and down to VSS (6.3 kOhm) lift the NMOS gate and lower
* the PMOS gate, which turns each device on early at the crossing.
XRDNP DGNP LOA VSS rppd w=0.5u l=12u b=0
XRDUP DGNP VDD VSS rppd w=0.5u l=36u b=0
XRDPP DGPP LOA VSS rppd w=0.5u l=12u b=0
XRDDP DGPP VSS VSS rppd w=0.5u l=12u b=0

* output driver, P phase
* 20-80 % edges under 46 ps into the core at every corner
XMN2P LOA DGNP VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
XMP2P LOA DGPP VDD VDD sg13_lv_pmos w=42u l=0.13u ng=10

* input coupling, N phase
XCNN LON GNN cap_cmim w=16u l=16u
XCPN LON GPN cap_cmim w=16u l=16u
XRNN GNN MIDN VSS rppd w=0.5u l=12u b=0
XRPN GPN PREF VSS rppd w=0.5u l=12u b=0

* input stage, N phase
XMN1N MIDN GNN VSS VSS sg13_lv_nmos w=36u l=0.13u ng=9
XMP1N MIDN GPN VDD VDD sg13_lv_pmos w=28u l=0.13u ng=7

* driver coupling, N phase
XCDNN MIDN DGNN cap_cmim w=16u l=16u
XCDPN MIDN DGPN cap_cmim w=16u l=16u
XRDNN DGNN LOB VSS rppd w=0.5u l=12u b=0
XRDUN DGNN VDD VSS rppd w=0.5u l=36u b=0
XRDPN DGPN LOB VSS rppd w=0.5u l=12u b=0
XRDDN DGPN VSS VSS rppd w=0.5u l=12u b=0

* output driver, N phase
XMN2N LOB DGNN VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
XMP2N LOB DGPN VDD VDD sg13_lv_pmos w=42u l=0.13u ng=10

* wire estimates
* estimate: 5 fF of route from each input stage to its driver
CWP MIDP VSS 5f
CWN MIDN VSS 5f

.ends lo_buffer
