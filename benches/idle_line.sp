* wurtap idle line bench: line A moved alone in one segment, (4, 16) to (5, 0)

* includes
.include $ROOT/spice/segment.spice
.include $ROOT/build/xschem/input_stage.spice
.include $ROOT/build/xschem/output_stage.spice
.include $ROOT/build/xschem/mirror_stage.spice
.include $ROOT/build/xschem/line_offset.spice
.include $ROOT/build/xschem/interpolator.spice

* options
.option method=trap bypass=1 klu

* parameters
* Every slice is on line B, turned at stage 2, in both states. Line A is turned at stage 2, one
* coarse step ahead of B, until sel_a2 falls 150 ps after the source edge at 10 ns, and then at
* stage 3, one coarse step behind B. The edges of the first state are measured in the period
* from 8 ns, and those of the second in the period from 16 ns, three periods after the move.
.param vdd=1.8
.param period=2n edge=50p bus_edge=60p
.param move={5 * period + 150p}
.param before={4 * period} after={8 * period}

* sources
Vdd vdd 0 {vdd}
Vsrc src 0 PULSE(0 {vdd} {period - edge} {edge} {edge} {period / 2 - edge} {period})
Rsrc src src_r 200
Xpre1 src_r pre1 vdd 0 output_stage
Xpre2 pre1 pre2 vdd 0 output_stage
Xdrive pre2 in vdd 0 output_stage
Xdrive_alt 0 0 in 0 drive_alt vdd 0 input_stage

* the bus as the logic drives it, each line through about 1 kohm
Vlow d_low 0 0
Vhigh d_high 0 {vdd}
Vsel_a2 d_sel_a2 0 PWL(0 {vdd} {move} {vdd} {move + bus_edge} 0)
Rsel_a0 d_low sel_a0 1k
Rsel_a1 d_low sel_a1 1k
Rsel_a2 d_sel_a2 sel_a2 1k
Rsel_a3 d_high sel_a3 1k
Rsel_a4 d_high sel_a4 1k
Rsel_a5 d_high sel_a5 1k
Rsel_a6 d_high sel_a6 1k
Rsel_a7 d_high sel_a7 1k
Rsel_a8 d_high sel_a8 1k
Rsel_b0 d_low sel_b0 1k
Rsel_b1 d_low sel_b1 1k
Rsel_b2 d_high sel_b2 1k
Rsel_b3 d_high sel_b3 1k
Rsel_b4 d_high sel_b4 1k
Rsel_b5 d_high sel_b5 1k
Rsel_b6 d_high sel_b6 1k
Rsel_b7 d_high sel_b7 1k
Rsel_b8 d_high sel_b8 1k
Rblend0 d_high blend0 1k
Rblend1 d_high blend1 1k
Rblend2 d_high blend2 1k
Rblend3 d_high blend3 1k
Rblend4 d_high blend4 1k
Rblend5 d_high blend5 1k
Rblend6 d_high blend6 1k
Rblend7 d_high blend7 1k
Rblend8 d_high blend8 1k
Rblend9 d_high blend9 1k
Rblend10 d_high blend10 1k
Rblend11 d_high blend11 1k
Rblend12 d_high blend12 1k
Rblend13 d_high blend13 1k
Rblend14 d_high blend14 1k
Rblend15 d_high blend15 1k

* device under test, loaded by the next segment's input stage as in the line bench
Xdut in vdd 0 0 out
+ sel_a0 sel_a1 sel_a2 sel_a3 sel_a4 sel_a5 sel_a6 sel_a7 sel_a8
+ sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 sel_b8
+ blend0 blend1 blend2 blend3 blend4 blend5 blend6 blend7 blend8 blend9 blend10 blend11 blend12 blend13 blend14 blend15
+ vdd 0 segment
Xload out vdd 0 0 load vdd 0 input_stage
Xload_alt 0 0 out 0 load_alt vdd 0 input_stage
Xnext load vdd 0 0 next vdd 0 input_stage

* probes
* The pre-drivers invert, so in falls just after each rising source edge and rises just after each
* falling one, and a rising input edge leaves as a falling output edge. Each state's falling
* input edge is the one after 8 ns (16 ns) and its rising edge the one after 9 ns (17 ns), and each
* output edge is looked for only after its input edge has entered, while the output edge before
* it has long left.
.save v(in) v(out) v(vdd)
.csparam stop = {after + 1.5 * period}
.csparam before = {before}
.csparam after = {after}
.csparam period = {period}

* control
* The measurements are control commands, since ngspice evaluates .meas lines a second time at the
* end of a batch run, and a param measurement fails there.
.control
set num_threads=1
tran 10p $&stop
let half = v(vdd)[0] / 2
let quarter = period / 4

* each state's falling input edge after its start less a quarter period, its rising one after a
* quarter; a failed meas keeps its old value, so the old ones go first and a miss is an error
let falling = before - quarter
let rising = before + quarter
meas tran in_fall when v(in)=$&half fall=1 td=$&falling
meas tran out_rise when v(out)=$&half rise=1 td=$&in_fall
meas tran in_rise when v(in)=$&half rise=1 td=$&rising
meas tran out_fall when v(out)=$&half fall=1 td=$&in_rise
let rise_before = out_fall - in_rise
let fall_before = out_rise - in_fall
unlet in_fall out_rise in_rise out_fall
let falling = after - quarter
let rising = after + quarter
meas tran in_fall when v(in)=$&half fall=1 td=$&falling
meas tran out_rise when v(out)=$&half rise=1 td=$&in_fall
meas tran in_rise when v(in)=$&half rise=1 td=$&rising
meas tran out_fall when v(out)=$&half fall=1 td=$&in_rise
let rise_after = out_fall - in_rise
let fall_after = out_rise - in_fall
let rise_delay_ps = rise_before * 1e12
let fall_delay_ps = fall_before * 1e12
let rise_shift_ps = (rise_after - rise_before) * 1e12
let fall_shift_ps = (fall_after - fall_before) * 1e12
echo "rise_delay_ps = $&rise_delay_ps"
echo "fall_delay_ps = $&fall_delay_ps"
echo "rise_shift_ps = $&rise_shift_ps"
echo "fall_shift_ps = $&fall_shift_ps"

* CPU of this ngspice process, read by its child shell; ngspice would eat the blanks around a bare =
shell python3 -c "import os; fields = open('/proc/${PPID}/stat').read().split(); print('cpu_min', '=', '%.3g' % ((int(fields[13]) + int(fields[14])) / os.sysconf('SC_CLK_TCK') / 60))"
.endc
.end
