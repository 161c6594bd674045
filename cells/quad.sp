* Ebemix quad: transconductors, their LO inverters, RF coupling and loads
.subckt quad VDD VSS VB RFP RFN LOA LOB KA KB IFPC IFNC

* phase A gates (M1 from RFP, M2 from RFN)
XG1 VSS VB LOA KA KRETURN K1 G1 lo_inverter
XG2 VSS VB LOA KA KRETURN K2 G2 lo_inverter
* phase B gates (M3 from RFP, M4 from RFN)
XG3 VSS VB LOB KB KRETURN K3 G3 lo_inverter
XG4 VSS VB LOB KB KRETURN K4 G4 lo_inverter

* rest level of the kicked nodes
* REST sits one replica V_SG below VB, so between kicks the pull-ups carry a fixed
* current density wherever VB is above abs(VTP) (sf_hot), and their hold no longer
* shunts the RF. Where VB is near or below abs(VTP) (ss and fs cold) the replica
* cannot feed the sink, and REST stays within a few mV of VSS, as K rested before.
* 18 uA into 16 um, one and a half times a pull-up's density at V_SG = VB at ss_cold
XMRR REST REST VB VB sg13_lv_pmos w=16u l=0.13u ng=4
* sink from VB, about 4.5 uA/um at every corner
XMRS REST VB VSS VSS sg13_lv_nmos w=4u l=0.26u
XCRS REST VB cap_cmim w=30u l=30u

* The kick currents return through KRETURN, and the 9 kOhm filter keeps their ripple
* off the replica. A replica that saw the ripple would rectify it into a rest level
* that follows the kick depth, so with VDD.
XRRF REST KRETURN VSS rppd w=0.5u l=18u b=0
* 2.6 pF, fast kick and slow return of the two phases do not cancel within an edge
XCRT KRETURN VB cap_cmim w=42u l=42u

* RF coupling onto the gates
* 0.36 pF, small enough that the pull-up finishes the charge at ss_cold
XCC1 RFP G1 cap_cmim w=15.5u l=15.5u
XCC2 RFN G2 cap_cmim w=15.5u l=15.5u
XCC3 RFP G3 cap_cmim w=15.5u l=15.5u
XCC4 RFN G4 cap_cmim w=15.5u l=15.5u

* transconductors, M1 and M4 into IFPC, M2 and M3 into IFNC
XM1 IFPC G1 VSS transconductor
XM2 IFNC G2 VSS transconductor
XM3 IFNC G3 VSS transconductor
XM4 IFPC G4 VSS transconductor

* loads
* about 2 kOhm, 0.7 V at the on-device's current
XRLP VDD IFPC VSS rppd w=2u l=15u b=0
XRLN VDD IFNC VSS rppd w=2u l=15u b=0
.ends quad

* One transconductor. The vb_bias replica and the switching bench repeat its device
* line, because signoff wants each cell's schematic whole; tests/test_cells.py keeps
* the three equal.
* 0.35 mA at gm/Id near 12 with the gate at VB; L of 0.26 um for DIBL and matching
.subckt transconductor D G S
XM D G S S sg13_lv_nmos w=38u l=0.26u ng=8
.ends transconductor

* The published LO inverter, whose pull-up gate K is kicked below VSS at each rising
* edge. K decays back to the rest level through XRK, and from then on the pull-up is
* the weak inverter PMOS on VB that holds G for the rest of the on half. K may go below
* VSS because it touches only a poly gate, a cmim plate and an rppd body.
.subckt lo_inverter VSS VB LO KICK REST K G
* pull-down, gate node to 50 mV in about 220 ps at ss_cold
XMN G LO VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4
* pull-up, n-well on VB; settles the 0.5 pF gate node to VB within the on half at ss_cold
XMP G K VB VB sg13_lv_pmos w=32u l=0.13u ng=8
* kick capacitor, about 0.21 pF; the largest oxide voltage is 1.31 V, at ff_cold
XCK KICK K cap_cmim w=11.9u l=11.9u
* about 0.5 kOhm, a decay near 180 ps
XRK K REST VSS rppd w=2u l=3.5u b=0
.ends lo_inverter
