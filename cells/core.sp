* Ebemix core: kick drivers and IF capacitors around the drawn quad
.subckt core VDD VSS VB RFP RFN LOA LOB IFPC IFNC

XQ VDD VSS VB RFP RFN LOA LOB KA KB IFPC IFNC quad

* kick drivers, each falls as its phase's gates turn on
XKA VDD VSS LOB KA kick_driver
XKB VDD VSS LOA KB kick_driver

* IF pole and common-mode capacitance
* with the drains and the buffer's input, a pole near 300 MHz; the common-mode part
* filters the 1.6 GHz current of the edges, when both devices of a side are partly off
XCIF IFPC IFNC cap_cmim w=8u l=8u
XCCMP IFPC VSS cap_cmim w=6u l=6u
XCCMN IFNC VSS cap_cmim w=6u l=6u

* wiring estimates
CWKA KA VSS 10f
CWKB KB VSS 10f
CWIFP IFPC VSS 15f
CWIFN IFNC VSS 15f
.ends core

* Inverter into two kick capacitors: a fast fall starts the kick, and the slower rise
* keeps K's bump at the off edge below 0.4 V.
.subckt kick_driver VDD VSS LOBAR D
XMN D LOBAR VSS VSS sg13_lv_nmos w=48u l=0.13u ng=8
XMP D LOBAR VDD VDD sg13_lv_pmos w=12u l=0.13u ng=2
.ends kick_driver
