vb_bias loop gain broken at the amplifier input
* Middlebrook voltage injection between the replica drain and the amplifier input. The
* input is a MOS gate, so the voltage ratio alone is the loop gain up to far above the
* crossover. The LO-running state replaces the switched load with its average current
* taken from a transient in this deck.

.param cnode=0.4p
.param gload={2*cnode/120p}

Vdd VDD 0 {vdd}
Iref VDD IREF 50u
XVB VDD 0 IREF VDD 0 0 VB PBIAS VGB SENSE AMPIN vb_bias_open
Vinj AMPIN SENSE dc 0 ac 1

* next-stage loads
CPB PBIAS VDD 0.4p
CVGB VGB 0 0.2p

* switched gate load, 2 gates of cnode charged to VB on every LO edge
Vlo LO 0 pulse(0 1 0 30p 30p 90p 625p)
Bload VB 0 I = {gload}*v(VB)*v(LO)
Isink VB 0 dc 0

* load charge integrator, 1 V per nC
Bq 0 QL I = {gload}*v(VB)*v(LO)
CQ QL 0 1n
RQ QL 0 1e12

.control
set num_threads=1
save v(sense) v(ampin) v(vb) v(xvb.fg) v(ql)
let state = 0
while state < 2
  if state = 1
    tran 5p 400n 0 5p
    linearize v(ql)
    let n1 = 300n/5p
    let n2 = length(v(ql)) - 1
    let iavg = (v(ql)[n2] - v(ql)[n1]) * 1n / ((n2 - n1) * 5p)
    let iavgm = iavg*1e3
    echo "load_avg_ma = $&iavgm"
    alter isink = $&iavg
  end
  op
  ac dec 40 1k 1g
  let tl = -v(sense)/v(ampin)
  let tm = mag(tl)
  let tp = 180/pi*cph(tl)
  let hi = tm gt 1
  let k = mean(hi)*length(hi)
  let ka = k - 1
  let m0 = tm[ka]
  let m1 = tm[k]
  let f0 = frequency[ka]
  let f1 = frequency[k]
  let x = ln(m0)/(ln(m0) - ln(m1))
  let ugf = real(f0*(f1/f0)^x)/1e6
  let pm = 180 + tp[ka] + x*(tp[k] - tp[ka])
  let dcgain = 20*log10(tm[0])
  let hf = mag(v(vb)/v(xvb.fg))
  let hlow = hf[0]/sqrt(2)
  let hk = mean(hf gt hlow)*length(hf)
  let vbpole = real(frequency[hk])/1e6
  if state = 0
    echo "pm_stopped_deg = $&pm"
    echo "ugf_stopped_mhz = $&ugf"
    echo "loop_gain_stopped_db = $&dcgain"
    echo "vb_pole_stopped_mhz = $&vbpole"
  else
    echo "pm_running_deg = $&pm"
    echo "ugf_running_mhz = $&ugf"
    echo "loop_gain_running_db = $&dcgain"
    echo "vb_pole_running_mhz = $&vbpole"
  end
  let state = state + 1
end
.endc
.end
