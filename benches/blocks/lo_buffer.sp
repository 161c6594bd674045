lo_buffer testbench
* 0 dBm LO from two 50 ohm halves, the core itself as the load on LOA and LOB
.include cells/core.sp

.option method=gear reltol=1e-4

* supply and LO source
Vdd VDD 0 {vdd}
VLOP sourcep 0 SIN(0 0.4472 800e6)
VLON sourcen 0 SIN(0 -0.4472 800e6)
RLOP sourcep LOP 50
RLON sourcen LON 50

* block and core load
* The core runs from its own supply, so the power is the buffer's alone. VB comes
* from a source because only the LO inverters' input devices matter here.
Xbuffer VDD 0 LOP LON LOA LOB lo_buffer
Vcore VDDCORE 0 {vdd}
Vvb VB 0 0.45
RRFP RFP 0 50
RRFN RFN 0 50
Xcore VDDCORE 0 VB RFP RFN LOA LOB IFPC IFNC core

.save v(VDD) v(sourcep) v(sourcen) v(LOA) v(LOB) i(Vdd)

.control
set num_threads=1
let run = 0
let delay_mean = vector(2)

* nominal supply, then the same run 20 mV higher
while run < 2
  if run = 1
    let vdd_high = vdd_nominal + 0.02
    alter Vdd dc = $&vdd_high
    alter Vcore dc = $&vdd_high
  end
  tran 1p 40n 0 2p

  let vdd_now = v(vdd)[0]
  let half = vdd_now / 2
  let low = vdd_now * 0.2
  let high = vdd_now * 0.8

  * edges and delays in the last periods
  * The source crosses zero differentially at every multiple of 1.25 ns.
  meas tran a_rise when v(loa)=$&half rise=1 td=37.3n
  meas tran a_fall when v(loa)=$&half fall=1 td=37.925n
  meas tran b_fall when v(lob)=$&half fall=1 td=37.3n
  meas tran b_rise when v(lob)=$&half rise=1 td=37.925n
  let delay_a_rise = (a_rise - 37.5e-9) * 1e12
  let delay_a_fall = (a_fall - 38.125e-9) * 1e12
  let delay_b_fall = (b_fall - 37.5e-9) * 1e12
  let delay_b_rise = (b_rise - 38.125e-9) * 1e12
  let delay_mean[run] = (delay_a_rise + delay_a_fall + delay_b_fall + delay_b_rise) / 4

  if run = 0
    let vdd_nominal = vdd_now
    meas tran supply_current avg i(vdd) from=20n to=40n
    let power_mw = -supply_current * vdd_now * 1e3

    meas tran a_rise_start when v(loa)=$&low rise=1 td=37.3n
    meas tran a_rise_end when v(loa)=$&high rise=1 td=37.3n
    meas tran b_rise_start when v(lob)=$&low rise=1 td=37.925n
    meas tran b_rise_end when v(lob)=$&high rise=1 td=37.925n
    meas tran a_fall_start when v(loa)=$&high fall=1 td=37.925n
    meas tran a_fall_end when v(loa)=$&low fall=1 td=37.925n
    meas tran b_fall_start when v(lob)=$&high fall=1 td=37.3n
    meas tran b_fall_end when v(lob)=$&low fall=1 td=37.3n
    let rise_a = a_rise_end - a_rise_start
    let rise_b = b_rise_end - b_rise_start
    let fall_a = a_fall_end - a_fall_start
    let fall_b = b_fall_end - b_fall_start
    let rise_ps = (rise_a + rise_b + abs(rise_a - rise_b)) / 2 * 1e12
    let fall_ps = (fall_a + fall_b + abs(fall_a - fall_b)) / 2 * 1e12

    * duty over eight periods from 20 ns
    meas tran a_start when v(loa)=$&half rise=1 td=20n
    meas tran b_start when v(lob)=$&half rise=1 td=20n
    meas tran a_stop when v(loa)=$&half rise=9 td=20n
    meas tran b_stop when v(lob)=$&half rise=9 td=20n
    let a_high = 0
    let b_high = 0
    let edge = 1
    while edge < 9
      meas tran a_up when v(loa)=$&half rise=$&edge td=20n
      meas tran a_down when v(loa)=$&half fall=$&edge td=$&a_start
      meas tran b_up when v(lob)=$&half rise=$&edge td=20n
      meas tran b_down when v(lob)=$&half fall=$&edge td=$&b_start
      let a_high = a_high + a_down - a_up
      let b_high = b_high + b_down - b_up
      let edge = edge + 1
    end
    let duty_pct = a_high / (a_stop - a_start) * 100
    let duty_b_pct = b_high / (b_stop - b_start) * 100

    let skew_ps = abs(b_fall - a_rise) * 1e12
    meas tran cross_time when v(loa)=v(lob) rise=1 td=37.3n
    meas tran cross_v find v(loa) at=cross_time
    let cross_pct = cross_v / vdd_now * 100
    let delay_ps = delay_mean[0]
    let delay_a = (delay_a_rise + delay_a_fall + abs(delay_a_rise - delay_a_fall)) / 2
    let delay_b = (delay_b_rise + delay_b_fall + abs(delay_b_rise - delay_b_fall)) / 2
    let delay_worst_ps = (delay_a + delay_b + abs(delay_a - delay_b)) / 2

    * peaks of both outputs beyond the rails, from 20 ns
    meas tran a_peak max v(loa) from=20n to=40n
    meas tran b_peak max v(lob) from=20n to=40n
    meas tran a_trough min v(loa) from=20n to=40n
    meas tran b_trough min v(lob) from=20n to=40n
    let peak = (a_peak + b_peak + abs(a_peak - b_peak)) / 2
    let trough = (a_trough + b_trough - abs(a_trough - b_trough)) / 2
    let overshoot_mv = (peak - vdd_now) * 1e3
    let undershoot_mv = -trough * 1e3
    let stress_high = peak
    let stress_low = vdd_now - trough
    let stress_v = (stress_high + stress_low + abs(stress_high - stress_low)) / 2

    echo "power_mw = $&power_mw"
    echo "overshoot_mv = $&overshoot_mv"
    echo "undershoot_mv = $&undershoot_mv"
    echo "stress_v = $&stress_v"
    echo "rise_ps = $&rise_ps"
    echo "fall_ps = $&fall_ps"
    echo "duty_pct = $&duty_pct"
    echo "duty_b_pct = $&duty_b_pct"
    echo "delay_ps = $&delay_ps"
    echo "delay_worst_ps = $&delay_worst_ps"
    echo "skew_ps = $&skew_ps"
    echo "cross_pct = $&cross_pct"
  end
  let run = run + 1
end

* the delay falls as VDD rises, so print the size of the change
let delay_vdd_ps = abs(delay_mean[1] - delay_mean[0])
echo "delay_vdd_ps = $&delay_vdd_ps"
.endc
.end
