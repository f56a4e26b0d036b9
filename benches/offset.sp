* wurtap line offset bench

.include $ROOT/spice/segment.spice
.include $ROOT/build/xschem/input_stage.spice
.include $ROOT/build/xschem/output_stage.spice
.include $ROOT/build/xschem/mirror_stage.spice
.include $ROOT/build/xschem/line_offset.spice
.include $ROOT/build/xschem/interpolator.spice

.option method=trap bypass=1 klu

* Coarse codes 0, 16, ..., 240 and, one past the last code, line A at stage 8 for the mean double
* step: seventeen states of two periods each. A state starts 0.4 ns after a falling input edge,
* so its first rising and falling input edges enter after the bus has settled and leave before
* the next state, even at stage 8 at ss.
.param vdd=1.8
.param period=2n edge=50p bus_edge=60p
.param hold={2 * period} warm={2 * period + 0.4n}

.tran 10p {warm + 17 * hold}

Vdd vdd 0 {vdd}
Vsrc src 0 PULSE(0 {vdd} {period - edge} {edge} {edge} {period / 2 - edge} {period})

* state timing, read back in the control block
Vhold hold 0 {hold}
Vwarm warm 0 {warm}

* The bus as the logic drives it, each line through about 1 kohm. Line A's select j falls as
* state 2j + 1 starts and line B's as state 2j + 2 starts, and the blend is on b in odd states.
Vsa0 d_sa0 0 PULSE({vdd} 0 {warm + 1 * hold} {bus_edge} {bus_edge} 1 2)
Rsa0 d_sa0 sel_a0 1k
Vsa1 d_sa1 0 PULSE({vdd} 0 {warm + 3 * hold} {bus_edge} {bus_edge} 1 2)
Rsa1 d_sa1 sel_a1 1k
Vsa2 d_sa2 0 PULSE({vdd} 0 {warm + 5 * hold} {bus_edge} {bus_edge} 1 2)
Rsa2 d_sa2 sel_a2 1k
Vsa3 d_sa3 0 PULSE({vdd} 0 {warm + 7 * hold} {bus_edge} {bus_edge} 1 2)
Rsa3 d_sa3 sel_a3 1k
Vsa4 d_sa4 0 PULSE({vdd} 0 {warm + 9 * hold} {bus_edge} {bus_edge} 1 2)
Rsa4 d_sa4 sel_a4 1k
Vsa5 d_sa5 0 PULSE({vdd} 0 {warm + 11 * hold} {bus_edge} {bus_edge} 1 2)
Rsa5 d_sa5 sel_a5 1k
Vsa6 d_sa6 0 PULSE({vdd} 0 {warm + 13 * hold} {bus_edge} {bus_edge} 1 2)
Rsa6 d_sa6 sel_a6 1k
Vsa7 d_sa7 0 PULSE({vdd} 0 {warm + 15 * hold} {bus_edge} {bus_edge} 1 2)
Rsa7 d_sa7 sel_a7 1k
Vsa8 d_sa8 0 {vdd}
Rsa8 d_sa8 sel_a8 1k
Vsb0 d_sb0 0 PULSE({vdd} 0 {warm + 2 * hold} {bus_edge} {bus_edge} 1 2)
Rsb0 d_sb0 sel_b0 1k
Vsb1 d_sb1 0 PULSE({vdd} 0 {warm + 4 * hold} {bus_edge} {bus_edge} 1 2)
Rsb1 d_sb1 sel_b1 1k
Vsb2 d_sb2 0 PULSE({vdd} 0 {warm + 6 * hold} {bus_edge} {bus_edge} 1 2)
Rsb2 d_sb2 sel_b2 1k
Vsb3 d_sb3 0 PULSE({vdd} 0 {warm + 8 * hold} {bus_edge} {bus_edge} 1 2)
Rsb3 d_sb3 sel_b3 1k
Vsb4 d_sb4 0 PULSE({vdd} 0 {warm + 10 * hold} {bus_edge} {bus_edge} 1 2)
Rsb4 d_sb4 sel_b4 1k
Vsb5 d_sb5 0 PULSE({vdd} 0 {warm + 12 * hold} {bus_edge} {bus_edge} 1 2)
Rsb5 d_sb5 sel_b5 1k
Vsb6 d_sb6 0 PULSE({vdd} 0 {warm + 14 * hold} {bus_edge} {bus_edge} 1 2)
Rsb6 d_sb6 sel_b6 1k
Vsb7 d_sb7 0 PULSE({vdd} 0 {warm + 16 * hold} {bus_edge} {bus_edge} 1 2)
Rsb7 d_sb7 sel_b7 1k
Vsb8 d_sb8 0 {vdd}
Rsb8 d_sb8 sel_b8 1k
Vblend d_blend 0 PULSE(0 {vdd} {warm + hold} {bus_edge} {bus_edge} {hold - bus_edge} {2 * hold})
Rblend0 d_blend blend0 1k
Rblend1 d_blend blend1 1k
Rblend2 d_blend blend2 1k
Rblend3 d_blend blend3 1k
Rblend4 d_blend blend4 1k
Rblend5 d_blend blend5 1k
Rblend6 d_blend blend6 1k
Rblend7 d_blend blend7 1k
Rblend8 d_blend blend8 1k
Rblend9 d_blend blend9 1k
Rblend10 d_blend blend10 1k
Rblend11 d_blend blend11 1k
Rblend12 d_blend blend12 1k
Rblend13 d_blend blend13 1k
Rblend14 d_blend blend14 1k
Rblend15 d_blend blend15 1k

* clock and pre-drivers as in the line bench
Rsrc src src_r 200
Xpre1 src_r pre1 vdd 0 output_stage
Xpre2 pre1 pre2 vdd 0 output_stage
Xdrive pre2 in vdd 0 output_stage
Xdrive_alt 0 0 in 0 drive_alt vdd 0 input_stage

* one segment
Xdut in vdd 0 0 out
+ sel_a0 sel_a1 sel_a2 sel_a3 sel_a4 sel_a5 sel_a6 sel_a7 sel_a8
+ sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 sel_b8
+ blend0 blend1 blend2 blend3 blend4 blend5 blend6 blend7 blend8 blend9 blend10 blend11 blend12 blend13 blend14 blend15
+ vdd 0 segment

* the next segment's input stage, itself loaded by one more, and a second leg that is off
Xload out vdd 0 0 load vdd 0 input_stage
Xload_alt 0 0 out 0 load_alt vdd 0 input_stage
Xnext load vdd 0 0 next vdd 0 input_stage

.control
set num_threads=1
save v(in) v(out) v(vdd) v(hold) v(warm) v(xdut.start) v(xdut.start_b)
run
let half = v(vdd)[0] / 2
let hold = v(hold)[0]
let warm = v(warm)[0]

* delays of the first rising and the first falling input edge of each state; the segment
* inverts, and the offset cell does not
let rise = vector(17)
let fall = vector(17)
let k = 0
while k < 17
  let start = warm + k * hold
  meas tran in_rise when v(in)=$&half rise=1 td=$&start
  meas tran out_fall when v(out)=$&half fall=1 td=$&in_rise
  meas tran in_fall when v(in)=$&half fall=1 td=$&start
  meas tran out_rise when v(out)=$&half rise=1 td=$&in_fall
  let rise[k] = out_fall - in_rise
  let fall[k] = out_rise - in_fall
  let k = k + 1
end
let start = warm
meas tran start_fall when v(xdut.start)=$&half fall=1 td=$&start
meas tran start_b_fall when v(xdut.start_b)=$&half fall=1 td=$&start_fall
meas tran start_rise when v(xdut.start)=$&half rise=1 td=$&start
meas tran start_b_rise when v(xdut.start_b)=$&half rise=1 td=$&start_rise

* u from the eight double steps of line A, even states 0 to 16; an even count, so the
* turnaround polarity cancels
let u_rise = (rise[16] - rise[0]) / 16
let u_fall = (fall[16] - fall[0]) / 16

* Offset of line B at each of its stages, odd state less the even state before it, against u.
* The worst of all eight is judged, since each is one odd coarse step of the code range and
* stage 0 differs from the rest.
let offset_rise = vector(8)
let offset_fall = vector(8)
let j = 0
while j < 8
  let offset_rise[j] = rise[2 * j + 1] - rise[2 * j]
  let offset_fall[j] = fall[2 * j + 1] - fall[2 * j]
  let j = j + 1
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
let cell_rise_ps = (start_b_fall - start_fall) * 1e12
let cell_fall_ps = (start_b_rise - start_rise) * 1e12
let min_delay_ps = rise[0] * 1e12
if fall[0] > rise[0]
  let min_delay_ps = fall[0] * 1e12
end
print u_rise_ps u_fall_ps offset_rise_ps offset_fall_ps
print offset_rise_spread_ps offset_fall_spread_ps cell_rise_ps cell_fall_ps min_delay_ps
print ratio_error

* CPU of this ngspice process, read by its child shell; ngspice would eat the blanks around a bare =
shell python3 -c "import os; fields = open('/proc/${PPID}/stat').read().split(); print('cpu_min', '=', '%.3g' % ((int(fields[13]) + int(fields[14])) / os.sysconf('SC_CLK_TCK') / 60))"
.endc
.end
