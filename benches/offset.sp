* wurtap line offset bench

.include $ROOT/spice/segment.spice
.include $ROOT/build/xschem/input_stage.spice
.include $ROOT/build/xschem/output_stage.spice
.include $ROOT/build/xschem/mirror_stage.spice
.include $ROOT/build/xschem/line_offset.spice
.include $ROOT/build/xschem/interpolator.spice

.option method=trap bypass=1 klu

.param vdd=1.8
.param period=2n edge=50p

Vdd vdd 0 {vdd}
Vsrc src 0 PULSE(0 {vdd} {period - edge} {edge} {edge} {period / 2 - edge} {period})

* One segment held at one code, driven and loaded as in the line bench. The bus is tied to the
* rails here, since it never moves.
.subckt held_segment src in out vdd params: stage_a=0 stage_b=0 on_b=0
Rsrc src src_r 200
Xpre1 src_r pre1 vdd 0 output_stage
Xpre2 pre1 pre2 vdd 0 output_stage
Xdrive pre2 in vdd 0 output_stage
Xdrive_alt 0 0 in 0 drive_alt vdd 0 input_stage
Xdut in vdd 0 0 out
+ sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sa8
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8
+ blend blend blend blend blend blend blend blend blend blend blend blend blend blend blend blend
+ vdd 0 segment
Xload out vdd 0 0 load vdd 0 input_stage
Xload_alt 0 0 out 0 load_alt vdd 0 input_stage
Xnext load vdd 0 0 next vdd 0 input_stage

* thermometer selects, high from the turnaround stage on
Vsa0 sa0 0 {vdd * (stage_a <= 0)}
Vsa1 sa1 0 {vdd * (stage_a <= 1)}
Vsa2 sa2 0 {vdd * (stage_a <= 2)}
Vsa3 sa3 0 {vdd * (stage_a <= 3)}
Vsa4 sa4 0 {vdd * (stage_a <= 4)}
Vsa5 sa5 0 {vdd * (stage_a <= 5)}
Vsa6 sa6 0 {vdd * (stage_a <= 6)}
Vsa7 sa7 0 {vdd * (stage_a <= 7)}
Vsa8 sa8 0 {vdd * (stage_a <= 8)}
Vsb0 sb0 0 {vdd * (stage_b <= 0)}
Vsb1 sb1 0 {vdd * (stage_b <= 1)}
Vsb2 sb2 0 {vdd * (stage_b <= 2)}
Vsb3 sb3 0 {vdd * (stage_b <= 3)}
Vsb4 sb4 0 {vdd * (stage_b <= 4)}
Vsb5 sb5 0 {vdd * (stage_b <= 5)}
Vsb6 sb6 0 {vdd * (stage_b <= 6)}
Vsb7 sb7 0 {vdd * (stage_b <= 7)}
Vsb8 sb8 0 {vdd * (stage_b <= 8)}
Vblend blend 0 {vdd * on_b}
.ends held_segment

* Line A at stages 0 to 8, every slice on a. These are codes 0, 32, ..., 224 and, past the last
* code, stage 8, which only serves the mean double step.
Xheld_a0 src in_a0 out_a0 vdd held_segment stage_a=0 stage_b=0 on_b=0
Xheld_a1 src in_a1 out_a1 vdd held_segment stage_a=1 stage_b=1 on_b=0
Xheld_a2 src in_a2 out_a2 vdd held_segment stage_a=2 stage_b=2 on_b=0
Xheld_a3 src in_a3 out_a3 vdd held_segment stage_a=3 stage_b=3 on_b=0
Xheld_a4 src in_a4 out_a4 vdd held_segment stage_a=4 stage_b=4 on_b=0
Xheld_a5 src in_a5 out_a5 vdd held_segment stage_a=5 stage_b=5 on_b=0
Xheld_a6 src in_a6 out_a6 vdd held_segment stage_a=6 stage_b=6 on_b=0
Xheld_a7 src in_a7 out_a7 vdd held_segment stage_a=7 stage_b=7 on_b=0
Xheld_a8 src in_a8 out_a8 vdd held_segment stage_a=8 stage_b=8 on_b=0

* line B at stages 0 to 7, every slice on b, line A one stage further (codes 16, 48, ..., 240)
Xheld_b0 src in_b0 out_b0 vdd held_segment stage_a=1 stage_b=0 on_b=1
Xheld_b1 src in_b1 out_b1 vdd held_segment stage_a=2 stage_b=1 on_b=1
Xheld_b2 src in_b2 out_b2 vdd held_segment stage_a=3 stage_b=2 on_b=1
Xheld_b3 src in_b3 out_b3 vdd held_segment stage_a=4 stage_b=3 on_b=1
Xheld_b4 src in_b4 out_b4 vdd held_segment stage_a=5 stage_b=4 on_b=1
Xheld_b5 src in_b5 out_b5 vdd held_segment stage_a=6 stage_b=5 on_b=1
Xheld_b6 src in_b6 out_b6 vdd held_segment stage_a=7 stage_b=6 on_b=1
Xheld_b7 src in_b7 out_b7 vdd held_segment stage_a=8 stage_b=7 on_b=1

.control
set num_threads=1
save v(vdd) v(in_a0) v(out_a0) v(in_a1) v(out_a1) v(in_a2) v(out_a2) v(in_a3) v(out_a3) v(in_a4) v(out_a4)
+ v(in_a5) v(out_a5) v(in_a6) v(out_a6) v(in_a7) v(out_a7) v(in_a8) v(out_a8)
+ v(in_b0) v(out_b0) v(in_b1) v(out_b1) v(in_b2) v(out_b2) v(in_b3) v(out_b3)
+ v(in_b4) v(out_b4) v(in_b5) v(out_b5) v(in_b6) v(out_b6) v(in_b7) v(out_b7)
+ v(xheld_b0.xdut.start) v(xheld_b0.xdut.start_b)
tran 10p 7.5n
let half = v(vdd)[0] / 2

* Second edge of each sense at node in: rising near 5.05 ns and falling near 4.05 ns. Each
* window opens as the source edge starts, so the operating point's first edges are never
* counted. The segment inverts, and the offset cell does not.
foreach copy a0 a1 a2 a3 a4 a5 a6 a7 a8 b0 b1 b2 b3 b4 b5 b6 b7
  meas tran rise_$copy trig v(in_$copy) val=$&half td=4.9n rise=1 targ v(out_$copy) val=$&half td=4.95n fall=1
  meas tran fall_$copy trig v(in_$copy) val=$&half td=3.9n fall=1 targ v(out_$copy) val=$&half td=3.95n rise=1
end
meas tran cell_rise trig v(xheld_b0.xdut.start) val=$&half td=4.9n fall=1 targ v(xheld_b0.xdut.start_b) val=$&half td=4.95n fall=1
meas tran cell_fall trig v(xheld_b0.xdut.start) val=$&half td=3.9n rise=1 targ v(xheld_b0.xdut.start_b) val=$&half td=3.95n rise=1

* u from the eight double steps of line A; an even count, so the turnaround polarity cancels
let u_rise = (rise_a8 - rise_a0) / 16
let u_fall = (fall_a8 - fall_a0) / 16

* Offset of line B at each of its stages, against u. The worst of all eight is judged, since
* each is one odd coarse step of the code range and stage 0 differs from the rest.
let offset_rise = vector(8)
let offset_fall = vector(8)
foreach stage 0 1 2 3 4 5 6 7
  let offset_rise[$stage] = rise_b$stage - rise_a$stage
  let offset_fall[$stage] = fall_b$stage - fall_a$stage
end
let error_rise = abs(offset_rise / u_rise - 1)
let error_fall = abs(offset_fall / u_fall - 1)
let ratio_error = vecmax(error_rise)
if vecmax(error_fall) > ratio_error
  let ratio_error = vecmax(error_fall)
end

let u_rise_ps = u_rise * 1e12
let u_fall_ps = u_fall * 1e12
let offset_rise_ps = mean(offset_rise) * 1e12
let offset_fall_ps = mean(offset_fall) * 1e12
let offset_rise_spread_ps = (vecmax(offset_rise) - vecmin(offset_rise)) * 1e12
let offset_fall_spread_ps = (vecmax(offset_fall) - vecmin(offset_fall)) * 1e12
let cell_rise_ps = cell_rise * 1e12
let cell_fall_ps = cell_fall * 1e12
print u_rise_ps u_fall_ps offset_rise_ps offset_fall_ps
print offset_rise_spread_ps offset_fall_spread_ps cell_rise_ps cell_fall_ps
print ratio_error

* CPU of this ngspice process, read by its child shell; ngspice would eat the blanks around a bare =
shell python3 -c "import os; fields = open('/proc/${PPID}/stat').read().split(); print('cpu_min', '=', '%.3g' % ((int(fields[13]) + int(fields[14])) / os.sysconf('SC_CLK_TCK') / 60))"
.endc
