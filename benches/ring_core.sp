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

* fast through its kit cell, high until 18 ns, then low
vfast fast_src 0 pwl(0 {vdd} 18n {vdd} 18.1n 0)
rfast fast_src fast_in 1k
xfast fast_in 0 0 vdd vdd fast sky130_fd_sc_hd__buf_4

* Ring, each tap into a ring buffer with the top level's wire after it
xring start_fast run fast tap tapb vdd 0 sro_ring
xbuf tap ring_clk vdd 0 ring_buf
xdummy tapb dummy_clk vdd 0 ring_buf
cwclk ring_clk 0 10f
cwdum dummy_clk 0 10f

* Four slow periods from 21 ns need 4 T_L; the bound allows f_L down to 150 MHz,
* 30% below the slowest drawn ring at ss_cold. The run stops at the fourth slow edge.
.options klu
.tran 10p 48n 0 10p

.control
stop when time > 21n
run
let half = v(vsrc)[0] / 2
repeat 4
  delete all
  stop when v(tap) < $&half
  resume
  delete all
  stop when v(tap) > $&half
  resume
end
delete all
let t_stop = time[length(time) - 1] + 0.2n
stop when time > $&t_stop
resume

* Frequencies, 4 fast and 3 slow periods after settling
let t_fast_first = 0
let t_fast_last = 0
let t_slow_first = 0
let t_slow_last = 0
meas tran t_fast_first when v(tap)=$&half rise=1 from=6n > /dev/null
meas tran t_fast_last when v(tap)=$&half rise=5 from=6n > /dev/null
meas tran t_slow_first when v(tap)=$&half rise=1 from=21n > /dev/null
meas tran t_slow_last when v(tap)=$&half rise=4 from=21n > /dev/null
if t_fast_last > t_fast_first
  if t_slow_last > t_slow_first
    let ratio = (4 / (t_fast_last - t_fast_first)) / (3 / (t_slow_last - t_slow_first))
    print ratio
  end
end
.endc

.end
