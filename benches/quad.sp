Ebemix quad alone, RF to gate coupling with the LO static
* Each gate's coupling is taken against half the differential RF.
* Each phase in turn has its gates held at VB by the pull-ups, with K at VSS through
* its resistor as between kicks. VB is the bias generator's tt value, 0.44 V.
.include cells/core.sp

.param lo_state=0
VVB VB 0 0.44
VLOA LOA 0 {lo_state*vdd}
VLOB LOB 0 {(1-lo_state)*vdd}

* the kick drivers' outputs, static
XKA VDD 0 LOB KA kick_driver
XKB VDD 0 LOA KB kick_driver

* differential RF, 1 V EMF in all
VRFP RFPS 0 DC 0 AC 0.5
VRFN RFNS 0 DC 0 AC 0.5 180
RRFP RFPS RFP 50
RRFN RFNS RFN 50

* IF capacitors of the core
XCIF IFPC IFNC cap_cmim w=6u l=6u
XCCMP IFPC 0 cap_cmim w=6u l=6u
XCCMN IFNC 0 cap_cmim w=6u l=6u

VDD VDD 0 {vdd}
XDUT VDD 0 VB RFP RFN LOA LOB KA KB IFPC IFNC quad

.control
set num_threads=1

* phase A on
alterparam lo_state = 0
reset
ac lin 1 900meg 900meg
let rf = v(RFP) - v(RFN)
let term = db(2 * v(XDUT.G1) / rf)
set coupling_1 = "$&term"
let term = db(-2 * v(XDUT.G2) / rf)
set coupling_2 = "$&term"

* phase B on
alterparam lo_state = 1
reset
ac lin 1 900meg 900meg
let rf = v(RFP) - v(RFN)
let term = db(2 * v(XDUT.G3) / rf)
set coupling_3 = "$&term"
let term = db(-2 * v(XDUT.G4) / rf)
set coupling_4 = "$&term"

* spread of the four gates
let gates = vector(4)
let gates[0] = $coupling_1
let gates[1] = $coupling_2
let gates[2] = $coupling_3
let gates[3] = $coupling_4
let coupling_db = mean(gates)
let coupling_spread_db = vecmax(gates) - vecmin(gates)
echo "coupling_db = $&coupling_db"
echo "coupling_spread_db = $&coupling_spread_db"
.endc
.end
