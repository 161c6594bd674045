* Ebemix bench stimulus around the top level, VDD is the bench's own

* RF 900 MHz from two 50 ohm halves, EMF per half 4.472 mV for -40 dBm available;
* rf2_emf adds a second tone for a two-tone run
.param rf_emf=4.472m rf_hz=900meg rf2_emf=0 rf2_hz=910meg
VRFP RFPS RF2P SIN(0 {rf_emf} {rf_hz})
VRFN RFNS RF2N SIN(0 {-rf_emf} {rf_hz})
VRF2P RF2P 0 SIN(0 {rf2_emf} {rf2_hz})
VRF2N RF2N 0 SIN(0 {-rf2_emf} {rf2_hz})
RRFP RFPS RFP 50
RRFN RFNS RFN 50

* LO 800 MHz from two 50 ohm halves, EMF per half 0.4472 V for 0 dBm available;
* lo_delay starts it late (a crossing of the start-up)
.param lo_delay=0
VLOP LOPS 0 SIN(0 0.4472 800meg {lo_delay})
VLON LONS 0 SIN(0 -0.4472 800meg {lo_delay})
RLOP LOPS LOP 50
RLON LONS LON 50

* bias current (ramped with VDD in start-up), nominal trim code 100, sampling capacitor;
* trim_up=1 sets code 111 at a steady VDD
.param iref_start=50u ramp=100n trim_up=0
IREF VDD IREF PWL(0 {iref_start} {ramp} 50u)
VTRIM2 TRIM2 VDD 0
VTRIM1 TRIM1 0 {trim_up * vdd}
VTRIM0 TRIM0 0 {trim_up * vdd}
CLOAD IFP IFN 1p

XDUT VDD 0 RFP RFN LOP LON IFP IFN IREF TRIM2 TRIM1 TRIM0 ebemix
