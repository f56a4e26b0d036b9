* wurtap slave segment delay against its own supply at one code

* includes
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include ../spice/segment.spice

* options
.option method=trap bypass=1 klu

* parameters
.param code = 73
.param vdd = 1.8
.param period = 2.5n
.param step_mv = 45
.param sign = 0
.param edge = 50p
* Only the segment's own supply moves, vdd + sign * step_mv; its driver, its bus and its load stay
* at vdd, as a slave whose supply is disturbed between two updates. Each case measures the edges
* of its fourth and fifth periods.
.param stop = {5.5 * period}
.csparam stop = {stop}
.csparam period = {period}
.param coarse = {floor(code / 16)}
.param fine = {code - 16 * coarse}
.param stage_a = {floor((coarse + 1) / 2)}
.param stage_b = {floor(coarse / 2)}
.param on_b = {coarse - 2 * stage_b == 0 ? fine : 16 - fine}

* sources
Vdd vdd 0 {vdd}
Vsegment vdd_segment 0 {vdd + sign * step_mv * 1m}

* driver as in the line bench
Vsrc src 0 PULSE(0 {vdd} {period / 4} {edge} {edge} {period / 2 - edge} {period})
Rsrc src src_r 200
Xpre1 src_r pre1 vdd 0 output_stage
Xpre2 pre1 pre2 vdd 0 output_stage
Xdrive pre2 in vdd 0 output_stage
Xdrive_alt 0 0 in 0 drive_alt vdd 0 input_stage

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

* device under test on its own supply, loaded by the next segment's input stage and a second leg
Xdut in vdd 0 0 out
+ sel_a0 sel_a1 sel_a2 sel_a3 sel_a4 sel_a5 sel_a6 sel_a7 sel_a8
+ sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 sel_b8
+ blend0 blend1 blend2 blend3 blend4 blend5 blend6 blend7 blend8 blend9 blend10 blend11 blend12 blend13 blend14 blend15
+ vdd_segment 0 segment
Xload out vdd 0 0 load vdd 0 input_stage
Xload_alt 0 0 out 0 load_alt vdd 0 input_stage
Xnext load vdd 0 0 next vdd 0 input_stage

* probes
.save v(in) v(out) v(vdd)

* control
* A rising input edge leaves as a falling output edge; rise and fall name the input edge. Both are
* crossed at half of vdd, the level that the next stage sees.
.control
set num_threads=1
foreach case minus nominal plus
  strcmp minus $case minus
  strcmp plus $case plus
  alterparam sign = 0
  if $minus = 0
    alterparam sign = -1
  end
  if $plus = 0
    alterparam sign = 1
  end
  reset
  tran 10p $&stop
  let half = v(vdd)[0] / 2
  let rise = 0
  let fall = 0
  foreach edge 4 5
    let in_rise = -1
    let in_fall = -1
    let out_rise = -1
    let out_fall = -1
    meas tran in_rise when v(in)=$&half rise=$edge
    meas tran in_fall when v(in)=$&half fall=$edge
    if in_rise > 0
      meas tran out_fall when v(out)=$&half fall=1 td=$&in_rise
    end
    if in_fall > 0
      meas tran out_rise when v(out)=$&half rise=1 td=$&in_fall
    end
    if in_rise < 0 | in_fall < 0 | out_rise < in_fall | out_fall < in_rise
      echo "supply: an edge of the $case case was not found"
      quit 1
    end
    let rise = rise + (out_fall - in_rise) / 2
    let fall = fall + (out_rise - in_fall) / 2
  end
  let rise_ps = rise * 1e12
  let fall_ps = fall * 1e12
  echo "rise_ps_{$case} = $&rise_ps"
  echo "fall_ps_{$case} = $&fall_ps"
end

* CPU of this ngspice process, read by its child shell; ngspice would eat the blanks around a bare =
shell python3 -c "import os; fields = open('/proc/${PPID}/stat').read().split(); print('cpu_min', '=', '%.3g' % ((int(fields[13]) + int(fields[14])) / os.sysconf('SC_CLK_TCK') / 60))"
.endc
.end
