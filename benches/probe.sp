probe
.include cells/ebemix.sp
Vdd vdd 0 {vdd}
XM1 d g 0 0 sg13_lv_nmos w=1u l=0.13u
Vg g 0 0.6
Vd d 0 0.6
.control
op
print i(vd)
echo "idn = $&i(vd)"
.endc
.end
