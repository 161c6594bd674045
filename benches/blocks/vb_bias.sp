vb_bias testbench
* The switched gate load takes 2*cnode*VB from VB on every LO edge (1.6 GHz) as a
* trapezoid of 120 ps area. Windowed means come from ideal integrators, 1 V per us.
* cnode matches the 1.04 mA that the vbloop transient measures at tt.

.param cnode=0.75p
.param gload={2*cnode/120p}
.param vstart=0
.param istart=0
.param tone=0

* supply and reference, ramped together in the start-up run; a 10 MHz tone for the
* supply rejection run
Vdd VDDR 0 dc {vdd} pwl(0 {vstart} 100n {vdd})
Vtone VDD VDDR dc 0 sin(0 {tone} 10meg)
Iref VDD IREF dc 50u pwl(0 {istart} 100n 50u)

* trim code 100
XVB VDD 0 IREF VDD 0 0 VB PBIAS VGB vb_bias

* next-stage loads
CPB PBIAS VDD 0.4p
CVGB VGB 0 0.2p

* switched gate load
Vlo LO 0 pulse(0 1 0 30p 30p 90p 625p)
Bload VB 0 I = {gload}*v(VB)*v(LO)

* integrators, held at zero in the operating point
Bvi 0 VBI I = (time > 0 ? 1e-12*v(VB) : 0)
Cvi VBI 0 1e-18
Rvi VBI 0 1e15
Bfi 0 FGI I = (time > 0 ? 1e-12*v(xvb.xloop.fg) : 0)
Cfi FGI 0 1e-18
Rfi FGI 0 1e15
Bpi 0 PWI I = (time > 0 ? -1e-12*i(Vdd) : 0)
Cpi PWI 0 1e-18
Rpi PWI 0 1e15

.control
set num_threads=1
option method=gear reltol=1e-4
* LO stopped, operating point
op
let vsup = v(vdd)
let vsd_is = v(vdd) - v(vb)
let vsd_tail = v(vdd) - v(xvb.xloop.tail)
let vsd_load2 = v(vdd) - v(xvb.xloop.fg)
let vsd_vgbsrc = v(vdd) - v(vgb)
let pwr = -i(vdd)*v(vdd)*1e3
let irep = @n.xvb.xloop.xmr.nsg13_lv_nmos[ids]*1e3
echo "vb_stopped_v = $&v(vb)"
echo "pbias_v = $&v(pbias)"
echo "vgb_v = $&v(vgb)"
echo "follower_gate_stopped_v = $&v(xvb.xloop.fg)"
echo "replica_ma = $&irep"
echo "amp_in_cm_v = $&v(xvb.sense)"
echo "amp_tail_vsd_v = $&vsd_tail"
echo "is_vsd_v = $&vsd_is"
echo "stage2_load_vsd_v = $&vsd_load2"
echo "stage2_out_vds_v = $&v(xvb.xloop.fg)"
echo "stage1_mirror_vds_v = $&v(xvb.xloop.o1)"
echo "vgb_source_vsd_v = $&vsd_vgbsrc"
echo "ref_sink_vds_v = $&v(xvb.xloop.vref)"
echo "trim_sink_vds_v = $&v(xvb.xloop.td2)"
echo "pbias_sink_vds_v = $&v(pbias)"
echo "pmos_bias_sink_vds_v = $&v(xvb.xloop.pd)"
echo "replica_vds_v = $&v(xvb.sense)"
echo "power_mw = $&pwr"
set vsupply = "$&vsup"

* start-up with the LO running
save v(vb) v(vbi) v(fgi) v(pwi) v(xvb.xloop.fg)
tran 10n 1.5u 0 10p
let late = time lt 1490n
let vbmax = vecmax(v(vb) - 10*late)
let vbmin = vecmin(v(vb) + 10*late)
let ripple = (vbmax - vbmin)*1e3
let fgmin = vecmin(v(xvb.xloop.fg) + 10*late)
echo "vb_ripple_mv = $&ripple"
echo "follower_gate_running_min_v = $&fgmin"
linearize v(vbi) v(fgi) v(pwi)
let nw = length(v(vbi)) - 1
let k = vector(nw)
let wm = v(vbi)[1,nw] - v(vbi)[0,nw-1]
let wm = wm/(1e6*10n)
let final = wm[nw-1]
let bad = abs(wm/final - 1) gt 0.01
let settle = vecmax(bad*(k + 1))*10
let over = (vecmax(wm) - final)/final*100
let over = over*(over gt 0)
let fgrun = (v(fgi)[nw] - v(fgi)[nw-1])/(1e6*10n)
let pwrun = (v(pwi)[nw] - v(pwi)[nw-1])/(1e6*10n)*$vsupply*1e3
echo "vb_settle_ns = $&settle"
echo "vb_overshoot_pct = $&over"
echo "vb_final_v = $&final"
echo "follower_gate_running_v = $&fgrun"
echo "power_running_mw = $&pwrun"
set vbfinal = "$&final"

* same LO from a steady operating point, for the soft-start release check
alterparam vstart = $vsupply
alterparam istart = 50u
reset
tran 10n 600n 0 10p
linearize v(vbi)
let nw2 = length(v(vbi)) - 1
let steady = (v(vbi)[nw2] - v(vbi)[nw2-1])/(1e6*10n)
let release = abs($vbfinal/steady - 1)*100
echo "vb_steady_v = $&steady"
echo "vb_release_err_pct = $&release"

* 20 mV at 10 MHz on VDD from a steady operating point, VB's tone over the last 100 ns
alterparam tone = 20m
reset
tran 0.1n 400n 0 10p
linearize v(vb)
let window = v(vb)[3000,3999]
let moment = time[3000,3999]
let in_phase = mean(window*cos(2*pi*10e6*moment))
let quadrature = mean(window*sin(2*pi*10e6*moment))
let tone_mv = 2e3*sqrt(in_phase^2 + quadrature^2)
echo "vb_ripple_10meg_mv = $&tone_mv"
.endc
.end
