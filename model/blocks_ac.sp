Ebemix model block: RF coupling, IF network, buffer and VB supply transfer, LO static
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/frozen.sp
VDD VDD 0 DC {vdd} AC 0
IINP 0 IFPC DC 0 AC 0
IINN 0 IFNC DC 0 AC 0

.control
set num_threads=1
set out = ac.txt
echo "* model block AC results" > $out

* each phase on in turn: gate levels, RF pins to gates, VB against VDD
foreach state 0 1
  alterparam lo_state = $state
  reset
  op
  let g1 = v(XCORE.XQ.G1)
  let g2 = v(XCORE.XQ.G2)
  let g3 = v(XCORE.XQ.G3)
  let g4 = v(XCORE.XQ.G4)
  let vb = v(VB)
  echo "op_$state $&g1 $&g2 $&g3 $&g4 $&vb" >> $out
  ac lin 1 900meg 900meg
  let h = vector(10)
  let h[0] = real(v(XCORE.XQ.G1) / v(RFP))
  let h[1] = imag(v(XCORE.XQ.G1) / v(RFP))
  let h[2] = real(v(XCORE.XQ.G2) / v(RFN))
  let h[3] = imag(v(XCORE.XQ.G2) / v(RFN))
  let h[4] = real(v(XCORE.XQ.G3) / v(RFP))
  let h[5] = imag(v(XCORE.XQ.G3) / v(RFP))
  let h[6] = real(v(XCORE.XQ.G4) / v(RFN))
  let h[7] = imag(v(XCORE.XQ.G4) / v(RFN))
  let h[8] = real(v(RFP) - v(RFN))
  let h[9] = imag(v(RFP) - v(RFN))
  echo "rf_$state $&h" >> $out
  alter VRFP acmag = 0
  alter VRFN acmag = 0
  alter VDD acmag = 1
  ac lin 1 10meg 10meg
  let h = vector(2)
  let h[0] = real(v(VB))
  let h[1] = imag(v(VB))
  echo "vb_$state $&h" >> $out
end

* every gate off: IF nodes common and differential, then the buffer
alter VLOA dc = @VDD@
alter VLOB dc = @VDD@
alter VRFP acmag = 0
alter VRFN acmag = 0
alter VDD acmag = 0
alter IINP acmag = 1
alter IINN acmag = 1
ac lin 1 100meg 100meg
let h = vector(2)
let h[0] = real(v(IFPC))
let h[1] = imag(v(IFPC))
echo "if_common $&h" >> $out
alter IINN acphase = 180
ac lin 1 100meg 100meg
let h = vector(4)
let h[0] = real(v(IFPC) - v(IFNC))
let h[1] = imag(v(IFPC) - v(IFNC))
let h[2] = real((v(IFP) - v(IFN)) / (v(IFPC) - v(IFNC)))
let h[3] = imag((v(IFP) - v(IFN)) / (v(IFPC) - v(IFNC)))
echo "if_differential $&h" >> $out
.endc
.end
