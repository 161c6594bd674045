Ebemix two-tone third-order intercept, two equal RF tones at 900 and 910 MHz
.include cells/core.sp
.include cells/ebemix.sp
.include benches/stimulus.sp
VDD VDD 0 {vdd}
.option method=gear reltol=1e-4

* the second tone equals the first, so a level given as rf_emf sets both
.param rf2_emf={rf_emf}
* both EMFs as node voltages, for the EMF file and the check that they agree
VEMF EMF 0 {rf_emf}
VEMF2 EMF2 0 {rf2_emf}

* VB's settling from its operating point leaks into the product bins for about 400 ns,
* so the window is the last 100 ns of 600 ns
.save v(IFP) v(IFN) v(EMF) v(EMF2)

.control
set num_threads=1
tran 1p 600n 0 10p
wrdata twotone.dat v(IFP) v(IFN)
let emf = v(EMF)[0]
let emf2 = v(EMF2)[0]
* no EMF file, so the post step fails, if the second tone is not the first's
if abs(emf2 - emf) < 1e-12
  echo "$&emf" > twotone_emf.txt
else
  echo "twotone: second tone EMF $&emf2 V is not the first's $&emf V"
end
.endc
.end
