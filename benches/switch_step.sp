* Ring phase step at a switch to slow, against where the switch lands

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

* fast through its kit cell, 100 ps edge through 1 kOhm, falling at t_slow (in ns)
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

.options klu
.tran 10p 20n 0 10p

* The switch lands at eight times spread over 1.4 periods of the step's ripple, which is two stage
* delays of the fast ring, from half a period after its seventh rising edge. The ring phase is fitted on the tap's rising
* edges, 3 to 7 of a run held fast and 3 to 6 after the switch, when the phase has stopped creeping,
* and the step is the slow phase less the fast phase at the switch, in time of the slow ring. An
* instant change of frequency would give the same step wherever the switch lands. Scalars pass
* from run to run as variables, because each run starts a plot of its own. A measure that finds
* no crossing keeps its vector, so each starts at -1 and a run with a missing edge stops with an
* error.
.control
tran 10p 30n 0 10p
let half = v(vsrc)[0] / 2
let fast_sum = 0
let k = 3
while k < 8
  let edge = -1
  meas tran edge when v(tap)=$&half rise=$&k > /dev/null
  if edge lt 0
    echo "switch_step: fast edge $&k of the held run is missing"
    quit 1
  end
  let fast_sum = fast_sum + edge
  let k = k + 1
end
meas tran t_first when v(tap)=$&half rise=3 > /dev/null
meas tran t_last when v(tap)=$&half rise=7 > /dev/null
let fast_period = (t_last - t_first) / 4
let fast_offset = fast_sum / 5 - 5 * fast_period
let spacing = fast_period / 15 * 1.4 / 8
let first_switch = t_last + 0.5 * fast_period
let bound = t_last + 19 * fast_period
set half = "$&half"
set fast_period = "$&fast_period"
set fast_offset = "$&fast_offset"
set spacing = "$&spacing"
set first_switch = "$&first_switch"
set bound = "$&bound"
destroy all
set step_min = 1e9
set step_max = -1e9

let run = 0
set run = 0
while $run < 8
  let switch_s = $first_switch + $run * $spacing
  let at_ns = switch_s * 1e9
  alter vt_slow dc = $&at_ns
  tran 10p $bound 0 10p
  let switch_s = $first_switch + $run * $spacing
  let fast_phase = (switch_s - $fast_offset) / $fast_period

  * slow edges 3 to 6 after the switch are rising edges 10 to 13 of the run
  let first_slow = -1
  let last_slow = -1
  meas tran first_slow when v(tap)=$half rise=3 from=$&switch_s > /dev/null
  meas tran last_slow when v(tap)=$half rise=6 from=$&switch_s > /dev/null
  if (first_slow lt 0) or (last_slow lt 0)
    echo "switch_step: a slow edge of run $run is missing"
    quit 1
  end
  let slow_period = (last_slow - first_slow) / 3
  let slow_sum = 0
  let k = 3
  while k < 7
    let edge = -1
    meas tran edge when v(tap)=$half rise=$&k from=$&switch_s > /dev/null
    if edge lt 0
      echo "switch_step: slow edge $&k of run $run is missing"
      quit 1
    end
    let slow_sum = slow_sum + edge - (7 + k) * slow_period
    let k = k + 1
  end
  let slow_phase = (switch_s - slow_sum / 4) / slow_period
  let step_ps = (slow_phase - fast_phase) * slow_period * 1e12
  let switch_ps = (switch_s - $first_switch) * 1e12
  echo "switch at $&switch_ps ps: step $&step_ps ps, slow period $&slow_period"
  if step_ps < $step_min
    set step_min = "$&step_ps"
  end
  if step_ps > $step_max
    set step_max = "$&step_ps"
  end
  let run = $run + 1
  set run = "$&run"
  destroy all
end

let fast_period_ps = $fast_period * 1e12
let step_ripple_ps = $step_max - $step_min
print fast_period_ps step_ripple_ps
.endc

.end
