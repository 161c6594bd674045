Ebemix VB loop phase margin, LO frozen in each state and stopped
* Voltage injection between the replica drain (SENSE) and the amplifier's sensing
* input (AMPIN), whose gate impedance makes v(SENSE)/v(AMPIN) the loop gain. The
* follower's inner loop is broken between its drain (FD) and the shunt gate (SHUNTG).
* Both sides of that break are high impedance, so its gain comes from a voltage and a
* current injection combined (Middlebrook's double injection). The
* switched gate load is first measured in a transient with the LO running. A switched
* capacitor is a resistor VB/I to ground, which carries that average current and its
* conductance in the frozen states.

.include cells/core.sp

* LO and RF sources as in every bench
.param rf_emf=4.472m
VRFP RFPS 0 SIN(0 {rf_emf} 900meg)
VRFN RFNS 0 SIN(0 {-rf_emf} 900meg)
RRFP RFPS RFP 50
RRFN RFNS RFN 50
VLOP LOPS 0 SIN(0 0.4472 800meg)
VLON LONS 0 SIN(0 -0.4472 800meg)
RLOP LOPS LOP 50
RLON LONS LON 50
IREF VDD IREF 50u
VTRIM2 TRIM2 VDD 0
VTRIM1 TRIM1 0 0
VTRIM0 TRIM0 0 0
CLOAD IFP IFN 1p
VDD VDD 0 {vdd}

* LO select: the buffer's outputs while running, static levels when frozen
.param running=1 lo_state=0 load_resistance=1e12
XLO VDD 0 LOP LON LOAR LOBR lo_buffer
RSELA LOAR LOA {1m + (1 - running) * 1e9}
RSELB LOBR LOB {1m + (1 - running) * 1e9}
VFRZA LOAF 0 {lo_state * vdd}
VFRZB LOBF 0 {(1 - lo_state) * vdd}
RFRZA LOAF LOA {1m + running * 1e9}
RFRZB LOBF LOB {1m + running * 1e9}

* the mixer with the loop opened at the amplifier input
XBIAS VDD 0 IREF TRIM2 TRIM1 TRIM0 VB PBIAS VGB SENSE AMPIN FD SHUNTG vb_bias_open
VINJ AMPIN SENSE DC 0 AC 1
VINNER SHUNTG FD DC 0 AC 0
IINNER 0 SHUNTG DC 0 AC 0
VLOAD VB VBCORE 0
XCORE VDD 0 VBCORE RFP RFN LOA LOB IFPC IFNC core
XIFB VDD 0 IFPC IFNC IFP IFN PBIAS VGB if_buffer
RLOAD VB 0 {load_resistance}
.option method=gear reltol=1e-4
.save v(VB) i(VLOAD) v(SENSE) v(AMPIN) v(FD) v(SHUNTG) i(VINNER)

.control
set num_threads=1

* average switched load with the LO running
tran 2p 150n 0 4p
meas tran load_a avg i(VLOAD) from=100n to=150n
meas tran vb_v avg v(VB) from=100n to=150n
let load_ma = load_a * 1e3
echo "load_ma = $&load_ma"
let resistance = vb_v / load_a
set resistance_value = "$&resistance"

* phase margin in one state, from the loop gain's unity crossing
define margin(gain) 180 + 180 / pi * cph(gain)

alterparam running = 0
alterparam load_resistance = $resistance_value
alterparam lo_state = 0

* state A: outer loop, then the inner loop by voltage and by current injection
reset
alter @vinj[acmag] = 1
alter @vinner[acmag] = 0
alter @iinner[acmag] = 0
ac dec 50 1k 1g
let loop = -v(SENSE) / v(AMPIN)
let loop_db = db(loop)
meas ac ugf_a_hz when loop_db=0 fall=1
let pm_a = margin(loop)
meas ac pm_a_deg find pm_a at=ugf_a_hz
set pm_a_value = "$&pm_a_deg"
alter @vinj[acmag] = 0
alter @vinner[acmag] = 1
ac dec 50 1k 1g
let voltage_gain = -v(FD) / v(SHUNTG)
alter @vinner[acmag] = 0
alter @iinner[acmag] = 1
ac dec 50 1k 1g
let returned = i(VINNER)
let current_gain = returned / (1 - returned)
let voltage_gain = ac2.voltage_gain
let inner = (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)
let inner_db = db(inner)
meas ac ugf_inner_a_hz when inner_db=0 fall=1
let pm_inner_a = margin(inner)
meas ac pm_inner_a_deg find pm_inner_a at=ugf_inner_a_hz
set pm_inner_a_value = "$&pm_inner_a_deg"

alterparam lo_state = 1

* state B: outer loop, then the inner loop by voltage and by current injection
reset
alter @vinj[acmag] = 1
alter @vinner[acmag] = 0
alter @iinner[acmag] = 0
ac dec 50 1k 1g
let loop = -v(SENSE) / v(AMPIN)
let loop_db = db(loop)
meas ac ugf_b_hz when loop_db=0 fall=1
let pm_b = margin(loop)
meas ac pm_b_deg find pm_b at=ugf_b_hz
set pm_b_value = "$&pm_b_deg"
alter @vinj[acmag] = 0
alter @vinner[acmag] = 1
ac dec 50 1k 1g
let voltage_gain = -v(FD) / v(SHUNTG)
alter @vinner[acmag] = 0
alter @iinner[acmag] = 1
ac dec 50 1k 1g
let returned = i(VINNER)
let current_gain = returned / (1 - returned)
let voltage_gain = ac5.voltage_gain
let inner = (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)
let inner_db = db(inner)
meas ac ugf_inner_b_hz when inner_db=0 fall=1
let pm_inner_b = margin(inner)
meas ac pm_inner_b_deg find pm_inner_b at=ugf_inner_b_hz
set pm_inner_b_value = "$&pm_inner_b_deg"

alterparam load_resistance = 1e12

* LO stopped: outer loop, then the inner loop by voltage and by current injection
reset
alter @vinj[acmag] = 1
alter @vinner[acmag] = 0
alter @iinner[acmag] = 0
ac dec 50 1k 1g
let loop = -v(SENSE) / v(AMPIN)
let loop_db = db(loop)
meas ac ugf_stop_hz when loop_db=0 fall=1
let pm_stop = margin(loop)
meas ac pm_stop_deg find pm_stop at=ugf_stop_hz
set pm_stop_value = "$&pm_stop_deg"
alter @vinj[acmag] = 0
alter @vinner[acmag] = 1
ac dec 50 1k 1g
let voltage_gain = -v(FD) / v(SHUNTG)
alter @vinner[acmag] = 0
alter @iinner[acmag] = 1
ac dec 50 1k 1g
let returned = i(VINNER)
let current_gain = returned / (1 - returned)
let voltage_gain = ac8.voltage_gain
let inner = (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)
let inner_db = db(inner)
meas ac ugf_inner_stop_hz when inner_db=0 fall=1
let pm_inner_stop = margin(inner)
meas ac pm_inner_stop_deg find pm_inner_stop at=ugf_inner_stop_hz
set pm_inner_stop_value = "$&pm_inner_stop_deg"

let worst = min(min($pm_a_value, $pm_b_value), $pm_stop_value)
let inner_worst = min(min($pm_inner_a_value, $pm_inner_b_value), $pm_inner_stop_value)
echo "pm_state_a_deg = $pm_a_value"
echo "pm_state_b_deg = $pm_b_value"
echo "pm_stopped_deg = $pm_stop_value"
echo "pm_deg = $&worst"
echo "inner_pm_state_a_deg = $pm_inner_a_value"
echo "inner_pm_state_b_deg = $pm_inner_b_value"
echo "inner_pm_stopped_deg = $pm_inner_stop_value"
echo "inner_pm_deg = $&inner_worst"
.endc
.end
