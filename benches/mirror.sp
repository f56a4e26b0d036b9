* wurtap mirror bench: line A of one segment turned at each of its nine stages

.include $ROOT/spice/segment.spice
.include $ROOT/build/xschem/mirror_stage.spice
.include $ROOT/build/xschem/input_stage.spice
.include $ROOT/build/xschem/line_offset.spice
.include $ROOT/build/xschem/interpolator.spice
.include $ROOT/build/xschem/output_stage.spice

.option method=trap bypass=1 klu

.param vdd=1.8

Vdd vdd 0 {vdd}

* clock and pre-drivers as in the line bench, 2 ns period
Vsrc src 0 PULSE(0 {vdd} 2n 50p 50p 0.95n 2n)
Rsrc src src_r 200
Xpre1 src_r pre1 vdd 0 output_stage
Xpre2 pre1 pre2 vdd 0 output_stage
Xdrive pre2 in vdd 0 output_stage
Xdrive_alt 0 0 in 0 drive_alt vdd 0 input_stage

* select thermometer: turnaround position k holds three periods from 6k ns, changing just after an
* input edge, and its last period is measured
Vsel0 d_sel0 0 PWL(0 {vdd} 7.15n {vdd} 7.21n 0)
Vsel1 d_sel1 0 PWL(0 {vdd} 13.15n {vdd} 13.21n 0)
Vsel2 d_sel2 0 PWL(0 {vdd} 19.15n {vdd} 19.21n 0)
Vsel3 d_sel3 0 PWL(0 {vdd} 25.15n {vdd} 25.21n 0)
Vsel4 d_sel4 0 PWL(0 {vdd} 31.15n {vdd} 31.21n 0)
Vsel5 d_sel5 0 PWL(0 {vdd} 37.15n {vdd} 37.21n 0)
Vsel6 d_sel6 0 PWL(0 {vdd} 43.15n {vdd} 43.21n 0)
Vsel7 d_sel7 0 PWL(0 {vdd} 49.15n {vdd} 49.21n 0)
Vsel8 d_sel8 0 {vdd}
Rsel0 d_sel0 sel0 1k
Rsel1 d_sel1 sel1 1k
Rsel2 d_sel2 sel2 1k
Rsel3 d_sel3 sel3 1k
Rsel4 d_sel4 sel4 1k
Rsel5 d_sel5 sel5 1k
Rsel6 d_sel6 sel6 1k
Rsel7 d_sel7 sel7 1k
Rsel8 d_sel8 sel8 1k

* both lines turned at the same stage with every slice on line A, as at code 32k
Xdut in vdd 0 0 out
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd 0 segment

* the next segment's input stage, itself loaded by one more, and a second leg that is off
Xload out vdd 0 0 load vdd 0 input_stage
Xload_alt 0 0 out 0 load_alt vdd 0 input_stage
Xnext load vdd 0 0 next vdd 0 input_stage

.control
set num_threads=1
save v(in) v(out) v(vdd)
tran 10p 55n

* delays of the falling and rising input edge in the last period of each position
let half = v(vdd)[0] / 2
let rise = vector(9)
let fall = vector(9)
let skew = vector(9)
let k = 0
while k < 9
  let edge = 4n + 6n * k
  meas tran in_fall when v(in)=$&half fall=1 td=$&edge
  meas tran out_rise when v(out)=$&half rise=1 td=$&in_fall
  meas tran in_rise when v(in)=$&half rise=1 td=$&edge
  meas tran out_fall when v(out)=$&half fall=1 td=$&in_rise
  let rise[k] = (out_fall - in_rise) * 1e12
  let fall[k] = (out_rise - in_fall) * 1e12
  let skew[k] = rise[k] - fall[k]
  let rise_k = rise[k]
  let fall_k = fall[k]
  let skew_k = skew[k]
  set position = "$&k"
  echo "rise{$position}_ps = $&rise_k"
  echo "fall{$position}_ps = $&fall_k"
  echo "skew{$position}_ps = $&skew_k"
  let k = k + 1
end

* u: each position adds one forward and one return NAND, two u
let coarse_step = (rise[8] + fall[8] - rise[0] - fall[0]) / 2 / 16
let skew_swing = vecmax(skew) - vecmin(skew)
echo "coarse_step_ps = $&coarse_step"
echo "skew_swing_ps = $&skew_swing"

* CPU of this ngspice process, read by its child shell; ngspice would eat the blanks around a bare =
shell python3 -c "import os; fields = open('/proc/${PPID}/stat').read().split(); print('cpu_min', '=', '%.3g' % ((int(fields[13]) + int(fields[14])) / os.sysconf('SC_CLK_TCK') / 60))"
.endc
.end
