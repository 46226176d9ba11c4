* Ring core testbench: the ring alone, held fast, then slow

* Models and blocks for running by hand
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/sro_ring.spice
.include ../spice/ring_buf.spice
.param vdd=1.8

* Supply through 1 Ohm
vsup vsrc 0 {vdd}
rsup vsrc vdd 1

* start_fast held high from 2 ns and run low, through 1 kOhm, 100 ps edges
vstart start_src 0 pwl(0 0 2n 0 2.1n {vdd})
rstart start_src start_fast 1k
vrun run_src 0 0
rrun run_src run 1k

* fast through its kit cell, 100 ps edge through 1 kOhm
* The source stays fast until the control block moves t_slow (in ns) to its place.
vt_slow t_slow 0 dc 1e6
bfast fast_src 0 v = {vdd} * (1 - min(max((time - v(t_slow) * 1e-9) / 100p, 0), 1))
rfast fast_src fast_in 1k
xfast fast_in 0 0 vdd vdd fast sky130_fd_sc_hd__buf_4

* Ring, each tap into a ring buffer with the top level's wire after it
xring start_fast run fast tap tapb vdd 0 sro_ring
xbuf tap ring_clk vdd 0 ring_buf
xdummy tapb dummy_clk vdd 0 ring_buf
cwclk ring_clk 0 10f
cwdum dummy_clk 0 10f

* The run counts ring edges: six fast ones from the start, then the switch to slow,
* then five slow ones. The bound holds them for a ring 30% slower than the slowest
* drawn ring (ss_cold, T_H 3.8 ns and T_L 8.9 ns).
.options klu
.tran 10p 90n 0 10p

.control
stop when time > 1n
run
let half = v(vsrc)[0] / 2

* six fast rising edges, then slow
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

* Frequencies, 4 fast and 3 slow periods, the first edge of each mode skipped
* A missing edge leaves a time at 0, and no ratio is printed.
let t_fast_first = 0
let t_fast_last = 0
let t_slow_first = 0
let t_slow_last = 0
meas tran t_fast_first when v(tap)=$&half rise=2 from=1n > /dev/null
meas tran t_fast_last when v(tap)=$&half rise=6 from=1n > /dev/null
meas tran t_slow_first when v(tap)=$&half rise=2 from=$&t_switch > /dev/null
meas tran t_slow_last when v(tap)=$&half rise=5 from=$&t_switch > /dev/null
if t_fast_last > t_fast_first
  if t_slow_last > t_slow_first
    let ratio = (4 / (t_fast_last - t_fast_first)) / (3 / (t_slow_last - t_slow_first))
    print ratio
  end
end
.endc

.end
