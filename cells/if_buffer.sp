* IF buffer: AC-coupled differential PMOS source followers
.subckt if_buffer VDD VSS INP INN OUTP OUTN PBIAS VGB

* input coupling
* Bottom plates go on the driven inputs, so their substrate parasitic loads the IF node
* and not the follower gates.
* 1.9 pF, loses 3 % to the follower gate load
XC1 GATEP INP cap_cmim w=36u l=36u
* 1.9 pF, matches XC1
XC2 GATEN INN cap_cmim w=36u l=36u

* gate bias from VGB
* 25 kOhm, high-pass corner 3.2 MHz with XC1
XR1 GATEP VGB VSS rppd w=0.5u l=48u b=0
* 25 kOhm, matches XR1
XR2 GATEN VGB VSS rppd w=0.5u l=48u b=0

* followers, n-well on source
* gm near 7 mS at 0.5 mA for the 400 MHz output pole, short L keeps the gate load small
XM1 VSS GATEP OUTP OUTP sg13_lv_pmos w=120u l=0.13u ng=24
* matches XM1
XM2 VSS GATEN OUTN OUTN sg13_lv_pmos w=120u l=0.13u ng=24

* current sources
* 20 fingers of the 2u/0.5u bias diode, 0.5 mA
XM3 OUTP PBIAS VDD VDD sg13_lv_pmos w=40u l=0.5u ng=20
* matches XM3
XM4 OUTN PBIAS VDD VDD sg13_lv_pmos w=40u l=0.5u ng=20

* wiring and well loads
* estimate, XC1 bottom plate to substrate
CW1 INP VSS 20f
* estimate, XC2 bottom plate to substrate
CW2 INN VSS 20f
* estimate, XM1 n-well to substrate and output route
CW3 OUTP VSS 60f
* estimate, XM2 n-well to substrate and output route
CW4 OUTN VSS 60f
* estimate, gate route
CW5 GATEP VSS 5f
* estimate, gate route
CW6 GATEN VSS 5f
.ends if_buffer
