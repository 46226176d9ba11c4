* Ring testbench: start from the held phase, then fast and slow frequency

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

* Step of 10 ps, also the largest internal step
* Against a 2 ps step this reads the ratio 0.4% low and the first edge 0.1 ps
* late at typical, and runs about 3.5 times faster. The run counts ring edges:
* six fast ones from the Start, then the switch to slow, then five slow ones. The
* bound holds them for a ring 30% slower than the slowest drawn ring (ss_cold,
* T_H 3.8 ns and T_L 8.9 ns).
.options klu
.tran 10p 90n 0 10p

.control
stop when time > 1n
run
let half = v(vsrc)[0] / 2

* six fast rising edges from the Start, then slow
repeat 6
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

* five slow rising edges
repeat 5
  delete all
  stop when v(tap) > $&half
  resume
  delete all
  stop when v(tap) < $&half
  resume
end

* First edge, window of 1 ns after the Start pin crossing
* The probe adds a full step just after the window, so that a ring that never
* starts gives the window's length instead of a failed measure.
meas tran t_pin when v(start)=$&half rise=1 > /dev/null
let probe = v(tap) + 2 * half * (time gt (t_pin + 1.05n))
meas tran t_tap when probe=$&half rise=1 from=$&t_pin > /dev/null
let first_edge_ps = 1e12 * (t_tap - t_pin)
if first_edge_ps > 1000
  let first_edge_ps = 1000
end
print first_edge_ps

* Frequencies, 4 fast and 3 slow periods, the first edge of each mode skipped
* A missing edge leaves a time at 0, and no ratio is printed.
let t_fast_first = 0
let t_fast_last = 0
let t_slow_first = 0
let t_slow_last = 0
meas tran t_fast_first when v(tap)=$&half rise=2 from=$&t_pin > /dev/null
meas tran t_fast_last when v(tap)=$&half rise=6 from=$&t_pin > /dev/null
meas tran t_slow_first when v(tap)=$&half rise=2 from=$&t_switch > /dev/null
meas tran t_slow_last when v(tap)=$&half rise=5 from=$&t_switch > /dev/null
if t_fast_last > t_fast_first
  if t_slow_last > t_slow_first
    let ratio = (4 / (t_fast_last - t_fast_first)) / (3 / (t_slow_last - t_slow_first))
    print ratio
    let f_high_mhz = 4 / (t_fast_last - t_fast_first) / 1e6
    print f_high_mhz
  end
end
.endc

.end
