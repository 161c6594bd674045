* Ebemix replica bias: VB rail for the LO inverters, PBIAS and VGB for the IF buffer
.subckt vb_bias VDD VSS IREF TRIM2 TRIM1 TRIM0 VB PBIAS VGB
XLOOP VDD VSS IREF TRIM2 TRIM1 TRIM0 VB PBIAS VGB SENSE SENSE FD FD vb_bias_open
.ends vb_bias

* The whole bias generator with both loops on pins, so that the loop bench can break
* them: the replica drain (SENSE) against the amplifier input (AMPIN), and the follower
* drain (FD) against the shunt gate (SHUNTG). vb_bias ties each pair together.
.subckt vb_bias_open VDD VSS IREF TRIM2 TRIM1 TRIM0 VB PBIAS VGB SENSE AMPIN FD SHUNTG

* reference input
XMN0 IREF IREF VSS VSS sg13_lv_nmos w=32u l=4u ng=64
* 64 units of one 0.5u/4u finger, 0.78 uA a unit

* trimmed reference current
XMTB VREF IREF VSS VSS sg13_lv_nmos w=14u l=4u ng=28
* 28 units, code 000 gives -12.5 %
XMT2 TD2 IREF VSS VSS sg13_lv_nmos w=2u l=4u ng=4
* 4 units, code 100 gives 32 units (25 uA)
XST2 VREF TRIM2 TD2 VSS sg13_lv_nmos w=1u l=0.13u
* switch, a few mV at 3 uA
XMT1 TD1 IREF VSS VSS sg13_lv_nmos w=1u l=4u ng=2
* 2 units
XST1 VREF TRIM1 TD1 VSS sg13_lv_nmos w=1u l=0.13u
* switch
XMT0 TD0 IREF VSS VSS sg13_lv_nmos w=0.5u l=4u
* 1 unit, 3.1 % a step
XST0 VREF TRIM0 TD0 VSS sg13_lv_nmos w=1u l=0.13u
* switch

* reference load
* 25 uA through 14 core loads in series drops what 0.35 mA drops in one, at every
* resistor corner, so VREF sits at the core's IF DC level.
XRF1 VDD RF1 VSS rppd w=2u l=15u b=0
XRF2 RF1 RF2 VSS rppd w=2u l=15u b=0
XRF3 RF2 RF3 VSS rppd w=2u l=15u b=0
XRF4 RF3 RF4 VSS rppd w=2u l=15u b=0
XRF5 RF4 RF5 VSS rppd w=2u l=15u b=0
XRF6 RF5 RF6 VSS rppd w=2u l=15u b=0
XRF7 RF6 RF7 VSS rppd w=2u l=15u b=0
XRF8 RF7 RF8 VSS rppd w=2u l=15u b=0
XRF9 RF8 RF9 VSS rppd w=2u l=15u b=0
XRF10 RF9 RF10 VSS rppd w=2u l=15u b=0
XRF11 RF10 RF11 VSS rppd w=2u l=15u b=0
XRF12 RF11 RF12 VSS rppd w=2u l=15u b=0
XRF13 RF12 RF13 VSS rppd w=2u l=15u b=0
XRF14 RF13 VREF VSS rppd w=2u l=15u b=0

* replica transconductor and load
XMR SENSE VB VSS VSS sg13_lv_nmos w=38u l=0.26u ng=8
* one core device
XRR VDD SENSE VSS rppd w=2u l=15u b=0
* one core load

* PMOS bias
XMNP PD IREF VSS VSS sg13_lv_nmos w=8u l=4u ng=16
* 16 units, 12.5 uA
XMPD PD PD VDD VDD sg13_lv_pmos w=1u l=0.5u
* small gate load so I_S comes up with IREF

* amplifier input stage
* The pair sits in its own n-well on the tail, which keeps V_SG low enough for the tail
* to stay saturated with the inputs at 0.3 V (ss_hot).
XMT TAIL PD VDD VDD sg13_lv_pmos w=2u l=1u
* about 12 uA, sets the slew rate
XM1 O1M VREF S1 TAIL sg13_lv_pmos w=40u l=1u ng=8
* deep weak inversion, so the tail keeps 0.15 V at ss_cold
XM2 O1 AMPIN S2 TAIL sg13_lv_pmos w=40u l=1u ng=8
* matches XM1
XRD1 TAIL S1 VSS rppd w=0.5u l=30u b=0
* 16 kOhm, cuts gm1 to about gm/4 so the tail can be large
XRD2 TAIL S2 VSS rppd w=0.5u l=30u b=0
* matches XRD1
XM3 O1M O1M VSS VSS sg13_lv_nmos w=32u l=1u ng=8
* weak inversion at 6 uA
XM4 O1 O1M VSS VSS sg13_lv_nmos w=32u l=1u ng=8
* matches XM3

* output stage
XM5 FG O1 VSS VSS sg13_lv_nmos w=128u l=1u ng=32
* 4x XM4 at 4x its current, deep weak inversion so it works down to 3 Ut
XM6 FG PD VDD VDD sg13_lv_pmos w=2u l=0.5u
* 25 uA

* overshoot clamp
* Conducts only when SENSE falls a threshold below VREF (VB far too high) and then
* pulls O1 up, which turns the follower on hard. Off in normal operation.
XMCL O1 SENSE VREF VDD sg13_lv_pmos w=2u l=0.5u

* Miller compensation
XRZ O1 CZ VSS rppd w=1u l=10u b=0
* 2.7 kOhm, LHP zero near the output pole
XCC CZ FG cap_cmim w=95u l=95u
* 12 pF, crossover 1.5 to 4 MHz, below the follower's own pole

* VB source
XMS VB PD VDD VDD sg13_lv_pmos w=180u l=0.5u ng=36
* 2.25 mA, 1.6x the worst switching load (1.37 mA at ss_cold)

* flipped-voltage follower
* The follower runs at a fixed 12.5 uA set at its drain, and the shunt sinks the rest
* of the source current. At 1/160 of the current the follower's gate sits about
* 0.15 V further above VSS than a plain follower's.
XMF FD FG VB VB sg13_lv_pmos w=6000u l=0.26u ng=1200
XMFB FD IREF VSS VSS sg13_lv_nmos w=8u l=4u ng=16
* 16 units
XMN VB SHUNTG VSS VSS sg13_lv_nmos w=1000u l=0.26u ng=100
* V_GS about 0.1 V below VB, so the follower stays saturated
XCF FD VB cap_cmim w=65u l=65u
* 6 pF inner-loop compensation: above a few MHz the shunt's gate follows VB, so the
* shunt damps the reservoir like a diode

* start-up hold
* A power-on pulse holds the follower gate at VSS until about 250 ns after the supply
* ramp. VB starts below its value and then rises at the amplifier's slew rate. Two
* inverters square the RC decay, because a slow release winds up the amplifier.
XCH VDD POR cap_cmim w=50u l=50u
XRH POR VSS VSS rppd w=0.5u l=150u b=0
XMHN1 PORN POR VSS VSS sg13_lv_nmos w=1u l=0.5u
XMHP1 PORN POR VDD VDD sg13_lv_pmos w=1u l=0.5u
XMHN2 HOLD PORN VSS VSS sg13_lv_nmos w=1u l=0.5u
XMHP2 HOLD PORN VDD VDD sg13_lv_pmos w=1u l=0.5u
XMH FG HOLD VSS VSS sg13_lv_nmos w=2u l=0.5u

* reservoir
XCR1 VB VSS cap_cmim w=100u l=100u
XCR2 VB VSS cap_cmim w=100u l=100u
XCR3 VB VSS cap_cmim w=100u l=100u
XCR4 VB VSS cap_cmim w=100u l=100u
* 4 x 15 pF, 54 pF in all at cap_wcs

* IF buffer bias
XMNB PBIAS IREF VSS VSS sg13_lv_nmos w=16u l=4u ng=32
* 32 units, 25 uA
XMPB PBIAS PBIAS VDD VDD sg13_lv_pmos w=2u l=0.5u
* the buffer mirrors this device
XCPB PBIAS VDD cap_cmim w=30u l=30u
* 1.4 pF decoupling
XMPG VGB PD VDD VDD sg13_lv_pmos w=2u l=0.5u
* 25 uA
XRG VGB VSS VSS rppd w=1u l=15u b=0
* 0.1 V at 25 uA
XCG VGB VSS cap_cmim w=30u l=30u
* 1.4 pF decoupling
.ends vb_bias_open
