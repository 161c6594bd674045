* Ebemix quad: transconductors, their LO inverters, RF coupling and loads
.subckt quad VDD VSS VB RFP RFN LOA LOB KA KB IFPC IFNC

* phase A gates (M1 from RFP, M2 from RFN)
XG1 VSS VB LOA KA K1 G1 lo_inverter
XG2 VSS VB LOA KA K2 G2 lo_inverter
* phase B gates (M3 from RFP, M4 from RFN)
XG3 VSS VB LOB KB K3 G3 lo_inverter
XG4 VSS VB LOB KB K4 G4 lo_inverter

* RF coupling onto the gates
* 0.72 pF, four times the gate node's own 0.18 pF for a 0.8 coupling ratio
XCC1 RFP G1 cap_cmim w=22u l=22u
XCC2 RFN G2 cap_cmim w=22u l=22u
XCC3 RFP G3 cap_cmim w=22u l=22u
XCC4 RFN G4 cap_cmim w=22u l=22u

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
* edge. K decays back to VSS through XRK, and with K at VSS the pull-up is the weak
* inverter PMOS on VB that holds G for the rest of the on half. K may go below VSS
* because it touches only a poly gate, a cmim plate and an rppd body.
.subckt lo_inverter VSS VB LO KICK K G
* pull-down, 0.75 pF to 50 mV within 100 ps
XMN G LO VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4
* pull-up, n-well on VB; V_SG at most 1.22 V at ff_cold with the kick
XMP G K VB VB sg13_lv_pmos w=64u l=0.13u ng=16
* kick capacitor, about 0.38 pF against the pull-up's gate
XCK KICK K cap_cmim w=16u l=16u
* about 0.3 kOhm, K back at VSS within the first third of the on half
XRK K VSS VSS rppd w=2u l=2u b=0
.ends lo_inverter
