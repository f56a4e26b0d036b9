* wurtap first edge bench: the slave's input stage after a long idle, gate closed and gate open

* includes
.include $ROOT/spice/segment.spice
.include $ROOT/build/xschem/input_stage.spice
.include $ROOT/build/xschem/output_stage.spice
.include $ROOT/build/xschem/receiver.spice
.include $ROOT/build/xschem/divider.spice
.include $ROOT/build/xschem/mirror_stage.spice
.include $ROOT/build/xschem/line_offset.spice
.include $ROOT/build/xschem/interpolator.spice

* options
* No device bypass: the inner nodes that this bench is about sit at leakage levels.
.option method=trap klu

* parameters
.param vdd = 1.8
.param vddq = 1.1
.param period = 2.5n
.param periods = 10
.param code = 73
.param pad_r = 40
.param pad_c = 0.5p
.param pad_edge = 75p
.param enable_edge = 100p
* The strobe is low for one and a half periods from the operating point, and the gate of the
* closed case opens one period before the first rising edge.
.param first = {1.5 * period}
.param open = {first - period}
.param stop = {first + (periods + 0.5) * period}
.csparam stop = {stop}
.csparam first = {first}
.csparam period = {period}
.csparam periods = {periods}
* code n = 16c + f as the logic's decoder drives it
.param coarse = {floor(code / 16)}
.param fine = {code - 16 * coarse}
.param stage_a = {floor((coarse + 1) / 2)}
.param stage_b = {floor(coarse / 2)}
.param on_b = {coarse - 2 * stage_b == 0 ? fine : 16 - fine}

* One slave path from the strobe pads to the slave segment's output, its input stage gated by
* read_enable through the top level's read gate. Segment 3's output and fb toggle on the master's
* free-running clock, a quarter period away from the strobe's edges.
.subckt slave_path read_enable vdd

* strobe pads, a burst from the operating point
Vdqs_t dqs_t_src 0 PULSE(0 {vddq} {first} {pad_edge} {pad_edge} {period / 2 - pad_edge} {period} {periods})
Vdqs_c dqs_c_src 0 PULSE({vddq} 0 {first} {pad_edge} {pad_edge} {period / 2 - pad_edge} {period} {periods})
Rdqs_t dqs_t_src dqs_t {pad_r}
Cdqs_t dqs_t 0 {pad_c}
Rdqs_c dqs_c_src dqs_c {pad_r}
Cdqs_c dqs_c 0 {pad_c}

* strobe receiver and its other loads
Xrx dqs_t dqs_c dqs vdd 0 receiver
Xdqs_ref dqs vdd 0 0 dqs_ref_n vdd 0 input_stage
Xdqs_div dqs dqs_div vdd 0 divider
Cdqs dqs 0 6f

* read gate and enable driver
Xread_gate read_enable vdd 0 0 read_enable_n vdd 0 input_stage
Xread_enable read_enable_n slave_enable vdd 0 output_stage

* master outputs on the idle legs
Vmaster master_src 0 PULSE(0 {vdd} {period / 4} 50p 50p {period / 2 - 50p} {period})
Xmaster1 master_src master_b vdd 0 output_stage
Xmaster2 master_b s3 vdd 0 output_stage
Xmaster3 master_b fb vdd 0 output_stage

* code bus
Vsel_a0 sel_a0 0 {vdd * (0 >= stage_a)}
Vsel_a1 sel_a1 0 {vdd * (1 >= stage_a)}
Vsel_a2 sel_a2 0 {vdd * (2 >= stage_a)}
Vsel_a3 sel_a3 0 {vdd * (3 >= stage_a)}
Vsel_a4 sel_a4 0 {vdd * (4 >= stage_a)}
Vsel_a5 sel_a5 0 {vdd * (5 >= stage_a)}
Vsel_a6 sel_a6 0 {vdd * (6 >= stage_a)}
Vsel_a7 sel_a7 0 {vdd * (7 >= stage_a)}
Vsel_a8 sel_a8 0 {vdd * (8 >= stage_a)}
Vsel_b0 sel_b0 0 {vdd * (0 >= stage_b)}
Vsel_b1 sel_b1 0 {vdd * (1 >= stage_b)}
Vsel_b2 sel_b2 0 {vdd * (2 >= stage_b)}
Vsel_b3 sel_b3 0 {vdd * (3 >= stage_b)}
Vsel_b4 sel_b4 0 {vdd * (4 >= stage_b)}
Vsel_b5 sel_b5 0 {vdd * (5 >= stage_b)}
Vsel_b6 sel_b6 0 {vdd * (6 >= stage_b)}
Vsel_b7 sel_b7 0 {vdd * (7 >= stage_b)}
Vsel_b8 sel_b8 0 {vdd * (8 >= stage_b)}
Vblend0 blend0 0 {vdd * (0 < on_b)}
Vblend1 blend1 0 {vdd * (1 < on_b)}
Vblend2 blend2 0 {vdd * (2 < on_b)}
Vblend3 blend3 0 {vdd * (3 < on_b)}
Vblend4 blend4 0 {vdd * (4 < on_b)}
Vblend5 blend5 0 {vdd * (5 < on_b)}
Vblend6 blend6 0 {vdd * (6 < on_b)}
Vblend7 blend7 0 {vdd * (7 < on_b)}
Vblend8 blend8 0 {vdd * (8 < on_b)}
Vblend9 blend9 0 {vdd * (9 < on_b)}
Vblend10 blend10 0 {vdd * (10 < on_b)}
Vblend11 blend11 0 {vdd * (11 < on_b)}
Vblend12 blend12 0 {vdd * (12 < on_b)}
Vblend13 blend13 0 {vdd * (13 < on_b)}
Vblend14 blend14 0 {vdd * (14 < on_b)}
Vblend15 blend15 0 {vdd * (15 < on_b)}

* the slave segment, its input stage the device under test, and its loads
Xslave dqs slave_enable s3 0 slave_out
+ sel_a0 sel_a1 sel_a2 sel_a3 sel_a4 sel_a5 sel_a6 sel_a7 sel_a8
+ sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 sel_b8
+ blend0 blend1 blend2 blend3 blend4 blend5 blend6 blend7 blend8 blend9 blend10 blend11 blend12
+ blend13 blend14 blend15 vdd 0 segment
Xslave_load slave_out vdd 0 0 slave_n vdd 0 input_stage
Xfb_load fb vdd slave_out 0 fb_n vdd 0 input_stage
.ends slave_path

* sources
Vdd vdd 0 {vdd}
Vclosed read_enable_closed 0 PWL(0 0 {open} 0 {open + enable_edge} {vdd})
Vopen read_enable_open 0 {vdd}

* the two cases
Xclosed read_enable_closed vdd slave_path
Xopen read_enable_open vdd slave_path

.control
set num_threads=1
save v(vdd) v(xclosed.dqs) v(xclosed.xslave.start) v(xopen.dqs) v(xopen.xslave.start)
tran 10p $&stop

* Delays from the input stage's input to the segment's start node at mid-supply; rise and fall
* name the output edge. Each edge must come from its own measure and lie within half a period
* of the input edge, or the run fails. Shifts are printed to 0.001 ps, so a shift of zero never
* reads as a figure without its prefix.
let half = v(vdd)[0] / 2
let steady_from = periods - 4
let last = periods - 1
let failures = 0
foreach case closed open
  let rise = vector(periods)
  let fall = vector(periods)
  let k = 0
  while k < periods
    let edge = k + 1
    let in_rise = -1
    let in_fall = -1
    let out_rise = -1
    let out_fall = -1
    meas tran in_rise when v(x{$case}.dqs)=$&half rise=$&edge
    meas tran in_fall when v(x{$case}.dqs)=$&half fall=$&edge
    if in_rise > 0
      meas tran out_fall when v(x{$case}.xslave.start)=$&half fall=1 td=$&in_rise
    end
    if in_fall > 0
      meas tran out_rise when v(x{$case}.xslave.start)=$&half rise=1 td=$&in_fall
    end
    let fall[k] = (out_fall - in_rise) * 1e12
    let rise[k] = (out_rise - in_fall) * 1e12
    if in_rise < 0 | in_fall < 0 | fall[k] <= 0 | rise[k] <= 0
      let failures = failures + 1
    end
    if fall[k] >= period * 0.5e12 | rise[k] >= period * 0.5e12
      let failures = failures + 1
    end
    let k = k + 1
  end
  let steady_rise = mean(rise[$&steady_from,$&last])
  let steady_fall = mean(fall[$&steady_from,$&last])
  let rise_shift = floor((rise[0] - steady_rise) * 1000 + 0.5) / 1000
  let fall_shift = floor((fall[0] - steady_fall) * 1000 + 0.5) / 1000
  echo "{$case}_rise_shift_ps = $&rise_shift"
  echo "{$case}_fall_shift_ps = $&fall_shift"
  echo "{$case}_rise_ps = $&steady_rise"
  echo "{$case}_fall_ps = $&steady_fall"
  let {$case}_rise_shift = rise_shift
  let {$case}_fall_shift = fall_shift
end

* the shift of largest magnitude, with its sign
let shifts = vector(4)
let shifts[0] = closed_rise_shift
let shifts[1] = closed_fall_shift
let shifts[2] = open_rise_shift
let shifts[3] = open_fall_shift
let worst = shifts[0]
let k = 1
while k < 4
  if abs(shifts[k]) > abs(worst)
    let worst = shifts[k]
  end
  let k = k + 1
end
if failures > 0
  echo "first_edge: $&failures edges not found or not paired with their input edge"
  quit 1
end
echo "shift_ps = $&worst"

* CPU of this ngspice process, read by its child shell; ngspice would eat the blanks around a bare =
shell python3 -c "import os; fields = open('/proc/${PPID}/stat').read().split(); print('cpu_min', '=', '%.3g' % ((int(fields[13]) + int(fields[14])) / os.sysconf('SC_CLK_TCK') / 60))"
.endc
.end
