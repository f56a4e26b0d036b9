* wurtap input legs bench: one leg carries the edge while the other leg's input toggles

* includes
.include $ROOT/build/xschem/input_stage.spice
.include $ROOT/build/xschem/output_stage.spice
.include $ROOT/build/xschem/mirror_stage.spice
.include $ROOT/build/xschem/line_offset.spice

* options
.option method=trap bypass=1 klu

* parameters
* The on leg's input runs at 400 MHz and the off leg's at 9/8 of its period, so the off leg's edges
* slide by an eighth of a period against the on leg's each cycle, and eight cycles from the second
* one sample eight phases.
.param vdd=1.8
.param period=2.5n edge=40p start=1n
.param off_period={period * 9 / 8}
.csparam period = {period}

* sources
Vdd vdd 0 {vdd}
Von src_on 0 PULSE(0 {vdd} {start} {edge} {edge} {period / 2 - edge} {period})
Voff src_off 0 PULSE(0 {vdd} {start} {edge} {edge} {off_period / 2 - edge} {off_period})
Xon1 src_on on1 vdd 0 output_stage
Xon2 on1 on vdd 0 output_stage
Xoff1 src_off off1 vdd 0 output_stage
Xoff2 off1 off vdd 0 output_stage

* devices under test: the first leg on with the second leg's input toggling, and the reverse, as
* in fb's copy in front of the detector (second leg off in lock, first leg off in a sweep)
Xfirst on vdd off 0 first_out vdd 0 input_stage
Xsecond off 0 on vdd second_out vdd 0 input_stage

* loads: a segment's start node, with line B's offset and both lines turned at stage 0
Xfirst_offset first_out first_b vdd 0 line_offset
Xfirst_a first_out first_fa vdd first_ra sel vdd 0 mirror_stage
Xfirst_b first_b first_fb vdd first_rb sel vdd 0 mirror_stage
Cfirst first_out 0 2f
Xsecond_offset second_out second_b vdd 0 line_offset
Xsecond_a second_out second_fa vdd second_ra sel vdd 0 mirror_stage
Xsecond_b second_b second_fb vdd second_rb sel vdd 0 mirror_stage
Csecond second_out 0 2f
Vsel sel 0 {vdd}

.control
set num_threads=1
save v(vdd) v(on) v(first_out) v(second_out)
tran 1p 25n 0 5p
let half = v(vdd)[0] / 2

* each cycle's delays on both legs; a failed meas keeps its old value and a later edge would stand
* in for a missing one, so every crossing starts at -1, each delay must lie within half a period,
* and a miss stops the run with an error
let first_rise = vector(8)
let first_fall = vector(8)
let second_rise = vector(8)
let second_fall = vector(8)
let k = 0
while k < 8
  let cycle = k + 2
  let on_rise = -1
  let on_fall = -1
  let first_fall_at = -1
  let first_rise_at = -1
  let second_fall_at = -1
  let second_rise_at = -1
  meas tran on_rise when v(on)=$&half rise=$&cycle
  meas tran on_fall when v(on)=$&half fall=$&cycle
  meas tran first_fall_at when v(first_out)=$&half fall=1 td=$&on_rise
  meas tran first_rise_at when v(first_out)=$&half rise=1 td=$&on_fall
  meas tran second_fall_at when v(second_out)=$&half fall=1 td=$&on_rise
  meas tran second_rise_at when v(second_out)=$&half rise=1 td=$&on_fall
  compose crossings values on_rise on_fall first_fall_at first_rise_at second_fall_at second_rise_at
  if vecmin(crossings) < 0
    echo "input_legs: an edge is missing in cycle $&cycle"
    quit 1
  end
  let first_rise[k] = (first_rise_at - on_fall) * 1e12
  let first_fall[k] = (first_fall_at - on_rise) * 1e12
  let second_rise[k] = (second_rise_at - on_fall) * 1e12
  let second_fall[k] = (second_fall_at - on_rise) * 1e12
  compose delays values first_rise[k] first_fall[k] second_rise[k] second_fall[k]
  if vecmax(delays) > period * 0.5e12
    echo "input_legs: an edge is missing in cycle $&cycle"
    quit 1
  end
  let k = k + 1
end

* the delay's spread over the off leg's phase, worse edge, and the legs' mean delays
let spread = vector(2)
let spread[0] = vecmax(first_rise) - vecmin(first_rise)
let spread[1] = vecmax(first_fall) - vecmin(first_fall)
let first_coupling = vecmax(spread)
let spread[0] = vecmax(second_rise) - vecmin(second_rise)
let spread[1] = vecmax(second_fall) - vecmin(second_fall)
let second_coupling = vecmax(spread)
let rise_difference = mean(first_rise) - mean(second_rise)
let fall_difference = mean(first_fall) - mean(second_fall)
let first_rise_mean = mean(first_rise)
let first_fall_mean = mean(first_fall)
echo "first_leg_coupling_ps = $&first_coupling"
echo "second_leg_coupling_ps = $&second_coupling"
echo "first_rise_ps = $&first_rise_mean"
echo "first_fall_ps = $&first_fall_mean"
echo "leg_rise_difference_ps = $&rise_difference"
echo "leg_fall_difference_ps = $&fall_difference"

* CPU of this ngspice process, read by its child shell; ngspice would eat the blanks around a bare =
shell python3 -c "import os; fields = open('/proc/${PPID}/stat').read().split(); print('cpu_min', '=', '%.3g' % ((int(fields[13]) + int(fields[14])) / os.sysconf('SC_CLK_TCK') / 60))"
.endc
.end
