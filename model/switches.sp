Ebemix model block: the gate node's switches
.include @HEADER@
.option reltol=1e-6 abstol=1e-14

* pull-up copy, source and n-well together
XPU PUD PUG PUS PUS sg13_lv_pmos w=32u l=0.13u ng=8
VPUS PUS 0 0.6
VPUG PUG 0 0
VPUD PUD 0 0.6

* pull-down copy
XPD PDD PDG 0 0 sg13_lv_nmos w=8u l=0.13u ng=4
VPDG PDG 0 0
VPDD PDD 0 0

.control
set num_threads=1

* switch copies over gate and drain
dc VPUD -0.3 0.9 10m VPUG -0.9 0.6 20m
let current = i(VPUD)
wrdata pullup.dat current
dc VPDD -0.3 0.9 10m VPDG 0 1.4 20m
let current = -i(VPDD)
wrdata pulldown.dat current
.endc
.end
