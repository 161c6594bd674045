Ebemix gain budget terms, small signal with the quad frozen in each state
* Each term is the mean of the two switch states in dB, at the frequency where it acts:
* the RF coupling onto the gates at 900 MHz, the quad from gate to IF node at 10 MHz
* (gm0 with R_L, r_o and the buffer's input load), the IF pole as the quad's loss from
* 10 to 100 MHz, and the buffer with its input coupling and the 1 pF load at 100 MHz.
* The hold: with gate/pin = H at 900 MHz, the node's whole admittance is j w C_c / H, so
* x = w R C_node = Re(H) / Im(H), the node's susceptance over its conductance to AC
* ground, which the held pull-up sets; the lower of the two states is printed.
.include benches/frozen.sp
VDD VDD 0 {vdd}

.control
set num_threads=1

* phase A on
alterparam lo_state = 0
reset
ac lin 90 10meg 900meg
let gate = v(XCORE.XQ.G1) - v(XCORE.XQ.G2)
let rf = v(RFP) - v(RFN)
let ifc = v(IFPC) - v(IFNC)
let out = v(IFP) - v(IFN)
let h = gate[89] / rf[89]
let term = db(h)
set coupling_0 = "$&term"
let term = real(h) / imag(h)
set hold_x_0 = "$&term"
let term = db(ifc[0] / gate[0])
set quad_0 = "$&term"
let term = db(ifc[9] / gate[9]) - db(ifc[0] / gate[0])
set pole_0 = "$&term"
let term = db(out[9] / ifc[9])
set buffer_0 = "$&term"

* phase B on
alterparam lo_state = 1
reset
ac lin 90 10meg 900meg
let gate = v(XCORE.XQ.G3) - v(XCORE.XQ.G4)
let rf = v(RFP) - v(RFN)
let ifc = v(IFPC) - v(IFNC)
let out = v(IFP) - v(IFN)
let h = gate[89] / rf[89]
let term = db(h)
set coupling_1 = "$&term"
let term = real(h) / imag(h)
set hold_x_1 = "$&term"
let term = db(ifc[0] / gate[0])
set quad_1 = "$&term"
let term = db(ifc[9] / gate[9]) - db(ifc[0] / gate[0])
set pole_1 = "$&term"
let term = db(out[9] / ifc[9])
set buffer_1 = "$&term"

let coupling_db = ($coupling_0 + $coupling_1) / 2
let quad_db = ($quad_0 + $quad_1) / 2
let if_pole_db = ($pole_0 + $pole_1) / 2
let buffer_db = ($buffer_0 + $buffer_1) / 2
echo "coupling_db = $&coupling_db"
echo "quad_db = $&quad_db"
echo "if_pole_db = $&if_pole_db"
echo "buffer_db = $&buffer_db"
let hold_x = min($hold_x_0, $hold_x_1)
echo "hold_x = $&hold_x"
.endc
.end
