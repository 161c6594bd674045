Ebemix model block: the gate node's capacitance against the gate voltage
.include @HEADER@
.include @NETLIST@
.option reltol=1e-6 abstol=1e-14

* The drawn quad with one phase on: that phase's pull-up gates (KA or KB) at the running
* kick level of the on half and the other phase's at VDD, so each on-gate sits at VB with
* no current in its switches, and
* the drains and load tops at the running IF level. At each VB, the 900 MHz ratio from
* an RF pin to its on-gate is k jw / (jw + r), with k = C_c / C_t(VB): the node's
* capacitance at that gate voltage, read by fit.gate_capacitance.
XQ TOP 0 VBQ RFPQ RFNQ LOAQ LOBQ KAQ KBQ DP DN quad
VVBQ VBQ 0 0.5
VRFPQ RFPQ 0 DC 0 AC 1
VRFNQ RFNQ 0 DC 0 AC 1 180
VKAQ KAQ 0 @KICK@
VKBQ KBQ 0 {vdd}
VLOAQ LOAQ 0 0
VLOBQ LOBQ 0 {vdd}
VDP DP 0 @CENTRE@
EDN DNS 0 DP 0 1
VDN DNS DN 0
ETOP TOPX 0 DP 0 1
VTOP TOP TOPX 0

.control
set num_threads=1
set out = gate_node.txt
echo "* gate node: phase, VB, then real and imaginary ratio of each on-gate to its pin" > $out
* phase 0 has M1 and M2 on (LOA low), phase 1 M3 and M4 (LOB low)
foreach phase 0 1
  if $phase = 1
    alter VLOAQ dc = @VDD@
    alter VLOBQ dc = 0
    alter VKAQ dc = @VDD@
    alter VKBQ dc = @KICK@
  end
  foreach vb @VB_LIST@
    alter VVBQ dc = $vb
    ac lin 1 900meg 900meg
    if $phase = 0
      let first = v(XQ.G1) / v(RFPQ)
      let second = v(XQ.G2) / v(RFNQ)
    else
      let first = v(XQ.G3) / v(RFPQ)
      let second = v(XQ.G4) / v(RFNQ)
    end
    let h = vector(4)
    let h[0] = real(first)
    let h[1] = imag(first)
    let h[2] = real(second)
    let h[3] = imag(second)
    echo "$phase $vb $&h" >> $out
    destroy all
  end
end
.endc
.end
