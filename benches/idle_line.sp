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
.save v(in) v(out)
.meas tran fall_before trig v(in) val={vdd / 2} fall=1 td={before - period / 4}
+ targ v(out) val={vdd / 2} rise=1 td={before}
.meas tran rise_before trig v(in) val={vdd / 2} rise=1 td={before + period / 4}
+ targ v(out) val={vdd / 2} fall=1 td={before + period / 2}
.meas tran fall_after trig v(in) val={vdd / 2} fall=1 td={after - period / 4}
+ targ v(out) val={vdd / 2} rise=1 td={after}
.meas tran rise_after trig v(in) val={vdd / 2} rise=1 td={after + period / 4}
+ targ v(out) val={vdd / 2} fall=1 td={after + period / 2}
.meas tran rise_delay_ps param='rise_before * 1e12'
.meas tran fall_delay_ps param='fall_before * 1e12'
.meas tran rise_shift_ps param='(rise_after - rise_before) * 1e12'
.meas tran fall_shift_ps param='(fall_after - fall_before) * 1e12'

* control
* Batch mode runs the transient after the control block. A run command there would evaluate the
* measurements twice, and the second time every param measurement fails.
.tran 10p {after + 1.5 * period}
.control
set num_threads=1
.endc
.end
