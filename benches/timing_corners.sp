* Ring clock at the flow's timing corners: periods, duty and edge spread

* Models and blocks for running by hand
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/start_rx.spice
.include ../spice/sro_ring.spice
.include ../spice/ring_buf.spice
* The logic's input loads as synthesized, built by make
.include ../build/spice/conv_ctrl_pins.spice
.param vdd=1.8

* Supply through 1 Ohm
vsup vsrc 0 {vdd}
rsup vsrc vdd 1

* Start, 100 ps edge through 1 kOhm
vstart start_src 0 pwl(0 0 2n 0 2.1n {vdd})
rstart start_src start 1k

* Clear, high for the first nanosecond to reset the latches, then low
vclear clear_src 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
rclear clear_src clear_in 1k
xclear clear_in 0 0 vdd vdd clear sky130_fd_sc_hd__buf_2

* Frequency control through the logic's named fast cell, 100 ps edge through 1 kOhm
* The source stays fast until the control block moves t_slow (in ns) to its place.
vt_slow t_slow 0 dc 1e6
bfast fast_src 0 v = {vdd} * (1 - min(max((time - v(t_slow) * 1e-9) / 100p, 0), 1))
rfast fast_src fast_in 1k
xfast fast_in 0 0 vdd vdd fast sky130_fd_sc_hd__buf_4

* Blocks
xrx start clear start_fast run start_level vdd 0 start_rx
xring start_fast run fast tap tapb vdd 0 sro_ring
xbuf tap ring_clk vdd 0 ring_buf
xdummy tapb dummy_clk vdd 0 ring_buf

* Logic inputs on run, start_level and the ring clock; the dummy buffer drives only its wire
xrunload run vdd 0 conv_ctrl_load_run
xlevelload start_level vdd 0 conv_ctrl_load_start_level
xclkload ring_clk vdd 0 conv_ctrl_load_ring_clk

* Wire estimates of the top level
cwclk ring_clk 0 10f
cwdum dummy_clk 0 10f
cw_start_fast start_fast 0 3f
cw_run run 0 5f

* Same step as the ring bench, so that f_H reads as the ring bench reads it. Ten fast rising
* edges from the Start, then the switch to slow, then nine slow ones; the bound holds them for
* a ring 30% slower than the drawn ring at ss_cold.
.options klu
.tran 10p 160n 0 10p

.control
stop when time > 1n
run
let half = v(vsrc)[0] / 2

* ten fast rising edges from the Start, then slow
repeat 10
  delete all
  stop when v(tap) > $&half
  resume
  delete all
  stop when v(tap) < $&half
  resume
end
let t_switch = time[length(time) - 1]
let switch_ns = t_switch * 1e9
alter vt_slow dc = $&switch_ns

* nine slow rising edges
repeat 9
  delete all
  stop when v(tap) > $&half
  resume
  delete all
  stop when v(tap) < $&half
  resume
end

meas tran t_pin when v(start)=$&half rise=1 > /dev/null

* Frequencies on the tap as the ring bench takes them, 4 fast and 3 slow periods with the
* first edge of each mode skipped
meas tran t_fast_first when v(tap)=$&half rise=2 from=$&t_pin > /dev/null
meas tran t_fast_last when v(tap)=$&half rise=6 from=$&t_pin > /dev/null
meas tran t_slow_first when v(tap)=$&half rise=2 from=$&t_switch > /dev/null
meas tran t_slow_last when v(tap)=$&half rise=5 from=$&t_switch > /dev/null
let f_high_mhz = 4 / (t_fast_last - t_fast_first) / 1e6
let f_low_mhz = 3 / (t_slow_last - t_slow_first) / 1e6
let ratio = f_high_mhz / f_low_mhz
print f_high_mhz f_low_mhz ratio

* Ring clock periods for the SDC: 1 / (1.1 f), and half the slow one for the hand-over
let ring_period_ns = 1e3 / (1.1 * f_high_mhz)
let slow_period_ns = 1e3 / (1.1 * f_low_mhz)
let half_slow_ns = slow_period_ns / 2
print ring_period_ns slow_period_ns half_slow_ns

* High and low times and periods at the tap and at ring_clk: rising edges 2 to 9 from the
* Start while fast, 3 to 8 from the switch while slow
let fast_sum_high = 0
let fast_sum_period = 0
let fast_skew = 0
let fast_period_min = 1
let fast_period_max = 0
let fast_tap_skew = 0
let k = 2
while k < 10
  meas tran rise_a when v(ring_clk)=$&half rise=$&k from=$&t_pin > /dev/null
  meas tran fall_a when v(ring_clk)=$&half fall=1 from=$&rise_a > /dev/null
  meas tran rise_b when v(ring_clk)=$&half rise=1 from=$&fall_a > /dev/null
  let high = fall_a - rise_a
  let low = rise_b - fall_a
  let fast_sum_high = fast_sum_high + high
  let fast_sum_period = fast_sum_period + high + low
  if abs(high - low) > fast_skew
    let fast_skew = abs(high - low)
  end
  if high + low < fast_period_min
    let fast_period_min = high + low
  end
  if high + low > fast_period_max
    let fast_period_max = high + low
  end
  meas tran rise_a when v(tap)=$&half rise=$&k from=$&t_pin > /dev/null
  meas tran fall_a when v(tap)=$&half fall=1 from=$&rise_a > /dev/null
  meas tran rise_b when v(tap)=$&half rise=1 from=$&fall_a > /dev/null
  if abs(2 * fall_a - rise_a - rise_b) > fast_tap_skew
    let fast_tap_skew = abs(2 * fall_a - rise_a - rise_b)
  end
  let k = k + 1
end

let slow_sum_high = 0
let slow_sum_period = 0
let slow_skew = 0
let slow_period_min = 1
let slow_period_max = 0
let slow_tap_skew = 0
let k = 3
while k < 9
  meas tran rise_a when v(ring_clk)=$&half rise=$&k from=$&t_switch > /dev/null
  meas tran fall_a when v(ring_clk)=$&half fall=1 from=$&rise_a > /dev/null
  meas tran rise_b when v(ring_clk)=$&half rise=1 from=$&fall_a > /dev/null
  let high = fall_a - rise_a
  let low = rise_b - fall_a
  let slow_sum_high = slow_sum_high + high
  let slow_sum_period = slow_sum_period + high + low
  if abs(high - low) > slow_skew
    let slow_skew = abs(high - low)
  end
  if high + low < slow_period_min
    let slow_period_min = high + low
  end
  if high + low > slow_period_max
    let slow_period_max = high + low
  end
  meas tran rise_a when v(tap)=$&half rise=$&k from=$&t_switch > /dev/null
  meas tran fall_a when v(tap)=$&half fall=1 from=$&rise_a > /dev/null
  meas tran rise_b when v(tap)=$&half rise=1 from=$&fall_a > /dev/null
  if abs(2 * fall_a - rise_a - rise_b) > slow_tap_skew
    let slow_tap_skew = abs(2 * fall_a - rise_a - rise_b)
  end
  let k = k + 1
end

* Duty of ring_clk, the largest difference of a high and a low time, the spread of the
* periods, and the same difference at the tap before ring_buf
let duty_fast = fast_sum_high / fast_sum_period
let duty_slow = slow_sum_high / slow_sum_period
let clk_skew_fast_ps = fast_skew * 1e12
let clk_skew_slow_ps = slow_skew * 1e12
let period_spread_fast_ps = (fast_period_max - fast_period_min) * 1e12
let period_spread_slow_ps = (slow_period_max - slow_period_min) * 1e12
let tap_skew_fast_ps = fast_tap_skew * 1e12
let tap_skew_slow_ps = slow_tap_skew * 1e12
print duty_fast duty_slow clk_skew_fast_ps clk_skew_slow_ps period_spread_fast_ps period_spread_slow_ps
print tap_skew_fast_ps tap_skew_slow_ps

* Uncertainty of ring_clk: the timing corners take a falling edge half a period after the
* rising one, so each edge may sit half the high-low difference off its place, and a period
* may be short by the spread; the worse mode counts
let uncertainty_fast_ps = clk_skew_fast_ps / 2 + period_spread_fast_ps
let uncertainty_slow_ps = clk_skew_slow_ps / 2 + period_spread_slow_ps
let uncertainty_ps = uncertainty_fast_ps
if uncertainty_slow_ps > uncertainty_ps
  let uncertainty_ps = uncertainty_slow_ps
end
print uncertainty_fast_ps uncertainty_slow_ps uncertainty_ps
.endc

.end
