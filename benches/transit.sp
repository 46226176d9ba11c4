* Ring stage transits, held fast and held slow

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

* Twelve fast rising edges, then slow until 14 slow ones; the bound holds them for a ring 30%
* slower than the drawn ring at ss_cold
.options klu
.tran 10p 200n 0 10p

.control
stop when time > 1n
run
let half = v(vsrc)[0] / 2

* fast: settle for eight edges, time the next two, then switch
repeat 8
  delete all
  stop when v(tap) > $&half
  resume
  delete all
  stop when v(tap) < $&half
  resume
end
let fast_from = time[length(time) - 1]
repeat 4
  delete all
  stop when v(tap) > $&half
  resume
  delete all
  stop when v(tap) < $&half
  resume
end
let switch_ns = time[length(time) - 1] * 1e9
alter vt_slow dc = $&switch_ns

* slow: settle for ten edges, since the phase creeps for some nanoseconds after a switch, then
* time the next two
repeat 10
  delete all
  stop when v(tap) > $&half
  resume
  delete all
  stop when v(tap) < $&half
  resume
end
let slow_from = time[length(time) - 1]
repeat 4
  delete all
  stop when v(tap) > $&half
  resume
  delete all
  stop when v(tap) < $&half
  resume
end

* Each transit runs from the input's crossing to the output's, averaged over stages 3 to 10 and
* over two edges. A rising transit on half A is pulled up through the supply enable, and a falling
* one on half B is pulled down through it.
foreach mode fast slow
  let from = {$mode}_from
  foreach side a b
    let rise_sum = 0
    let fall_sum = 0
    let stage = 3
    while stage < 11
      let before = stage - 1
      set out = "{$side}$&stage"
      set in = "{$side}$&before"
      * A measure that finds no crossing keeps its vector, so each starts at -1 and a run with
      * a missing edge stops with an error
      let out_rise = -1
      let in_fall = -1
      let out_rise_2 = -1
      let in_fall_2 = -1
      let out_fall = -1
      let in_rise = -1
      let out_fall_2 = -1
      let in_rise_2 = -1
      meas tran out_rise when v(xring.$out)=$&half rise=1 from=$&from > /dev/null
      meas tran in_fall when v(xring.$in)=$&half fall=LAST from=$&from to=$&out_rise > /dev/null
      meas tran out_rise_2 when v(xring.$out)=$&half rise=2 from=$&from > /dev/null
      meas tran in_fall_2 when v(xring.$in)=$&half fall=LAST from=$&out_rise to=$&out_rise_2 > /dev/null
      meas tran out_fall when v(xring.$out)=$&half fall=1 from=$&from > /dev/null
      meas tran in_rise when v(xring.$in)=$&half rise=LAST from=$&from to=$&out_fall > /dev/null
      meas tran out_fall_2 when v(xring.$out)=$&half fall=2 from=$&from > /dev/null
      meas tran in_rise_2 when v(xring.$in)=$&half rise=LAST from=$&out_fall to=$&out_fall_2 > /dev/null
      let missing = (out_rise lt 0) + (in_fall lt 0) + (out_rise_2 lt 0) + (in_fall_2 lt 0) + (out_fall lt 0) + (in_rise lt 0) + (out_fall_2 lt 0) + (in_rise_2 lt 0)
      if missing > 0
        echo "transit: an edge of stage $&stage on half $side is missing in the $mode run"
        quit 1
      end
      let rise_sum = rise_sum + out_rise - in_fall + out_rise_2 - in_fall_2
      let fall_sum = fall_sum + out_fall - in_rise + out_fall_2 - in_rise_2
      let stage = stage + 1
    end
    let {$side}_rise_{$mode}_ps = rise_sum / 16 * 1e12
    let {$side}_fall_{$mode}_ps = fall_sum / 16 * 1e12
  end
end
print a_rise_fast_ps a_fall_fast_ps b_rise_fast_ps b_fall_fast_ps
print a_rise_slow_ps a_fall_slow_ps b_rise_slow_ps b_fall_slow_ps

* Speed-ups from slow to fast: rising transits are pulled up by the p branches, falling ones pulled
* down by the n branches. A stage's rising transit on half A goes with a falling one on half B, so
* the halves' two kinds of transit, (A rise, B fall) and (A fall, B rise), are printed as well.
let a_rise_speedup = a_rise_slow_ps / a_rise_fast_ps
let a_fall_speedup = a_fall_slow_ps / a_fall_fast_ps
let b_rise_speedup = b_rise_slow_ps / b_rise_fast_ps
let b_fall_speedup = b_fall_slow_ps / b_fall_fast_ps
print a_rise_speedup a_fall_speedup b_rise_speedup b_fall_speedup
let kind_a_rise_speedup = (a_rise_slow_ps + b_fall_slow_ps) / (a_rise_fast_ps + b_fall_fast_ps)
let kind_a_fall_speedup = (a_fall_slow_ps + b_rise_slow_ps) / (a_fall_fast_ps + b_rise_fast_ps)
print kind_a_rise_speedup kind_a_fall_speedup
let rise_speedup = (a_rise_slow_ps + b_rise_slow_ps) / (a_rise_fast_ps + b_rise_fast_ps)
let fall_speedup = (a_fall_slow_ps + b_fall_slow_ps) / (a_fall_fast_ps + b_fall_fast_ps)
let split_pct = (fall_speedup / rise_speedup - 1) * 100
let ratio = (a_rise_slow_ps + a_fall_slow_ps) / (a_rise_fast_ps + a_fall_fast_ps)
print rise_speedup fall_speedup split_pct ratio
.endc

.end
