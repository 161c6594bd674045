* Ebemix core: LO inverters on the VB rail, RF coupling, transconductor quad, loads
.subckt core VDD VSS VB RFP RFN LOA LOB IFPC IFNC

* edge pulses
XPA VDD VSS LOA LOB KA edge_pulse
XPB VDD VSS LOB LOA KB edge_pulse

* phase A gates (M1 from RFP, M2 from RFN)
XG1 VB VSS LOA LOB KA G1 gate_switch
XG2 VB VSS LOA LOB KA G2 gate_switch
* phase B gates (M3 from RFP, M4 from RFN)
XG3 VB VSS LOB LOA KB G3 gate_switch
XG4 VB VSS LOB LOA KB G4 gate_switch

* RF coupling onto the gates
* 0.6 pF, four times the gate node's own capacitance for a 0.8 coupling ratio
XCC1 RFP G1 cap_cmim w=20u l=20u
XCC2 RFN G2 cap_cmim w=20u l=20u
XCC3 RFP G3 cap_cmim w=20u l=20u
XCC4 RFN G4 cap_cmim w=20u l=20u

* transconductor quad, M1 and M4 into IFPC, M2 and M3 into IFNC
* 0.35 mA at gm/Id near 12 with the gate at VB; L of 0.26 um for DIBL and matching
XM1 IFPC G1 VSS VSS sg13_lv_nmos w=38u l=0.26u ng=8
XM2 IFNC G2 VSS VSS sg13_lv_nmos w=38u l=0.26u ng=8
XM3 IFNC G3 VSS VSS sg13_lv_nmos w=38u l=0.26u ng=8
XM4 IFPC G4 VSS VSS sg13_lv_nmos w=38u l=0.26u ng=8

* loads
* about 2 kOhm, 0.7 V at the on-device's current
XRLP VDD IFPC VSS rppd w=2u l=15u b=0
XRLN VDD IFNC VSS rppd w=2u l=15u b=0

* IF pole and common-mode capacitance
* with the drains and the buffer's input, a pole near 300 MHz; the common-mode part
* filters the 1.6 GHz current of the edges, when both devices of a side are partly off
XCIF IFPC IFNC cap_cmim w=6u l=6u
XCCMP IFPC VSS cap_cmim w=6u l=6u
XCCMN IFNC VSS cap_cmim w=6u l=6u

* wiring estimates
CWG1 G1 VSS 10f
CWG2 G2 VSS 10f
CWG3 G3 VSS 10f
CWG4 G4 VSS 10f
CWKA KA VSS 10f
CWKB KB VSS 10f
CWIFP IFPC VSS 15f
CWIFN IFNC VSS 15f
.ends core

* One LO inverter with a pulsed NMOS pull-up.
* The edge pulse kicks K about 0.9 V above its rest level for the first 100-200 ps of
* the on half, so the NMOS pass device charges G towards VB with close to 1 V of gate
* drive. The pulse's falling edge turns the pass device off, and the weak long-L NMOS
* holds G at VB's DC for the rest of the half period, so the gate node stays
* high-impedance to the RF. K is overdriven to about VB + 0.9 V, above VDD: the pass
* device's gate oxide sees up to about 1.5 V at the start of each pulse.
.subckt gate_switch VB VSS LO LOBAR KICK G
* pull-down, 0.75 pF from VB to 50 mV within 100 ps
XMN G LO VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4
* pass device, about 40 ps a time constant into 0.75 pF at 0.35 V overdrive
XMNK VB K G VSS sg13_lv_nmos w=24u l=0.13u ng=12
* hold, about 100 kOhm, x well above 2.5 at 900 MHz
XMNH VB LOBAR G VSS sg13_lv_nmos w=0.3u l=2u
* kick capacitor, 3 to 4 times the pass gate's capacitance
XCK KICK K cap_cmim w=13u l=13u
* restores K towards VB through the off half, so every kick starts from the same level
XMNR VB LO K VSS sg13_lv_nmos w=2u l=0.13u
* DC level of K with the LO stopped
XRK K VB VSS rppd w=0.5u l=40u b=0
* wiring estimate
CWK K VSS 3f
.ends gate_switch

* Edge pulse: high for the chain delay after LO falls, i.e. while LOBAR is high and
* the delayed LO is still high. Four minimum inverters set the width, about 100 ps at
* tt. A longer pulse ties the gate to VB for more of the on half and costs gain, most
* of all at ss_cold, where the chain is slowest.
.subckt edge_pulse VDD VSS LO LOBAR P
XI1 VDD VSS LO D1 pulse_inverter
XI2 VDD VSS D1 D2 pulse_inverter
XI3 VDD VSS D2 D3 pulse_inverter
XI4 VDD VSS D3 D4 pulse_inverter
* NAND of LOBAR and the delayed LO
XMP1 PB LOBAR VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XMP2 PB D4 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XMN1 PB LOBAR N1 VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMN2 N1 D4 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
* kick driver, 30 ps edges into two kick capacitors in series with the pass gates
XMP3 P PB VDD VDD sg13_lv_pmos w=24u l=0.13u ng=12
XMN3 P PB VSS VSS sg13_lv_nmos w=12u l=0.13u ng=6
.ends edge_pulse

* delay stage, minimum devices
.subckt pulse_inverter VDD VSS A Y
XMP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
XMN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends pulse_inverter
