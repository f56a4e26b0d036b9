* wurtap output bench: output stage between the drawn interpolator and the next segment's input stage

.include $ROOT/build/xschem/input_stage.spice
.include $ROOT/build/xschem/line_offset.spice
.include $ROOT/build/xschem/mirror_stage.spice
.include $ROOT/build/xschem/interpolator.spice
.include $ROOT/build/xschem/output_stage.spice

.option method=trap bypass=1 klu

.param vdd=1.8
.param period=2.5n
.param edge=50p
.param bus_edge=60p
.param warm={2 * period}
.param hold={2 * period}

Vdd vdd 0 {vdd}

* clock and pre-drivers as in the line bench
Vsrc src 0 PULSE(0 {vdd} {period} {edge} {edge} {period / 2 - edge} {period})
Rsrc src src_r 200
Xpre1 src_r pre1 vdd 0 output_stage
Xpre2 pre1 pre2 vdd 0 output_stage
Xdrive pre2 in vdd 0 output_stage
Xdrive_alt 0 0 in 0 drive_alt vdd 0 input_stage

* front of one segment: both lines turned at stage 0, so each return NAND drives its input of the
* interpolator and b follows a by one coarse step
Xinput in vdd 0 0 start vdd 0 input_stage
Xoffset start start_b vdd 0 line_offset
XA0 start fa0 ra1 a vdd vdd 0 mirror_stage
XA1 fa0 fa1 vdd ra1 vdd vdd 0 mirror_stage
XB0 start_b fb0 rb1 b vdd vdd 0 mirror_stage
XB1 fb0 fb1 vdd rb1 vdd vdd 0 mirror_stage
Cstart start 0 2f

* blend: every slice on a, then slices 0 to 7 on b, then all 16, each state for two periods from a
* rising source edge; the bus lines are driven through 1 kohm as the logic drives them
Vlow d_low 0 PWL(0 0 {warm + hold} 0 {warm + hold + bus_edge} {vdd})
Vhigh d_high 0 PWL(0 0 {warm + 2 * hold} 0 {warm + 2 * hold + bus_edge} {vdd})
Rblend0 d_low blend0 1k
Rblend1 d_low blend1 1k
Rblend2 d_low blend2 1k
Rblend3 d_low blend3 1k
Rblend4 d_low blend4 1k
Rblend5 d_low blend5 1k
Rblend6 d_low blend6 1k
Rblend7 d_low blend7 1k
Rblend8 d_high blend8 1k
Rblend9 d_high blend9 1k
Rblend10 d_high blend10 1k
Rblend11 d_high blend11 1k
Rblend12 d_high blend12 1k
Rblend13 d_high blend13 1k
Rblend14 d_high blend14 1k
Rblend15 d_high blend15 1k

* interpolator and the output stage under test
Xblend a b blend15 blend14 blend13 blend12 blend11 blend10 blend9 blend8 blend7 blend6 blend5 blend4
+ blend3 blend2 blend1 blend0 sum vdd 0 interpolator
Xdut sum out vdd 0 output_stage

* the next segment's input stage, itself loaded by one more, a second leg that is off and the wire
Xload out vdd 0 0 load vdd 0 input_stage
Xload_alt 0 0 out 0 load_alt vdd 0 input_stage
Xnext load vdd 0 0 next vdd 0 input_stage
Cout out 0 5f

* state timing, read back in the control block
.csparam stop = {warm + 3 * hold}
.csparam warm = {warm}
.csparam hold = {hold}
.csparam period = {period}

.control
set num_threads=1
save v(vdd) v(a) v(b) v(sum) v(out)
tran 10p $&stop
let low = v(vdd)[0] * 0.2
let high = v(vdd)[0] * 0.8
let half = v(vdd)[0] / 2

* 20 to 80 % transitions of out and sum on both edges of each state's second period. A failed
* meas keeps its old value and a later edge would stand in for a missing one, so every crossing
* starts from -1 and must lie inside the period, or the run stops with an error.
let out_rise = vector(3)
let out_fall = vector(3)
let sum_rise = vector(3)
let sum_fall = vector(3)
let k = 0
while k < 3
  let from = warm + k * hold + period
  let to = from + period
  let out_up_low = -1
  let out_up_high = -1
  let out_down_high = -1
  let out_down_low = -1
  let sum_up_low = -1
  let sum_up_high = -1
  let sum_down_high = -1
  let sum_down_low = -1
  meas tran out_up_low when v(out)=$&low rise=1 td=$&from
  meas tran out_up_high when v(out)=$&high rise=1 td=$&from
  meas tran out_down_high when v(out)=$&high fall=1 td=$&from
  meas tran out_down_low when v(out)=$&low fall=1 td=$&from
  meas tran sum_up_low when v(sum)=$&low rise=1 td=$&from
  meas tran sum_up_high when v(sum)=$&high rise=1 td=$&from
  meas tran sum_down_high when v(sum)=$&high fall=1 td=$&from
  meas tran sum_down_low when v(sum)=$&low fall=1 td=$&from
  compose crossings values out_up_low out_up_high out_down_high out_down_low sum_up_low sum_up_high sum_down_high sum_down_low
  if vecmin(crossings) < from
    echo "output: an edge of out or sum is missing in state $&k"
    quit 1
  end
  if vecmax(crossings) > to
    echo "output: an edge of out or sum is missing in state $&k"
    quit 1
  end
  let out_rise[k] = (out_up_high - out_up_low) * 1e12
  let out_fall[k] = (out_down_low - out_down_high) * 1e12
  let sum_rise[k] = (sum_up_high - sum_up_low) * 1e12
  let sum_fall[k] = (sum_down_low - sum_down_high) * 1e12
  let k = k + 1
end

* a to b in the last state, where b carries every slice
let from = warm + 2 * hold + period
let a_cross = -1
let b_cross = -1
meas tran a_cross when v(a)=$&half rise=1 td=$&from
meas tran b_cross when v(b)=$&half rise=1 td=$&from
if a_cross < from
  echo "output: a has no rising edge in the last state"
  quit 1
end
if b_cross < a_cross
  echo "output: b has no rising edge after a's in the last state"
  quit 1
end
let a_to_b = (b_cross - a_cross) * 1e12

* states 0, 1 and 2 hold 0, 8 and 16 slices on b
let k = 0
while k < 3
  let slices = 8 * k
  set on_b = "$&slices"
  let value = out_rise[k]
  echo "rise_b{$on_b}_ps = $&value"
  let value = out_fall[k]
  echo "fall_b{$on_b}_ps = $&value"
  let value = sum_rise[k]
  echo "sum_rise_b{$on_b}_ps = $&value"
  let value = sum_fall[k]
  echo "sum_fall_b{$on_b}_ps = $&value"
  let k = k + 1
end
let rise_ps = vecmax(out_rise)
let fall_ps = vecmax(out_fall)
let transition_ps = rise_ps
if fall_ps > rise_ps
  let transition_ps = fall_ps
end
echo "a_to_b_ps = $&a_to_b"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "transition_ps = $&transition_ps"

* CPU of this ngspice process, read by its child shell; ngspice would eat the blanks around a bare =
shell python3 -c "import os; fields = open('/proc/${PPID}/stat').read().split(); print('cpu_min', '=', '%.3g' % ((int(fields[13]) + int(fields[14])) / os.sysconf('SC_CLK_TCK') / 60))"
.endc
.end
