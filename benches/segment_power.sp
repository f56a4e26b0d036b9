* wurtap segment power by cell

* includes
.include $ROOT/build/xschem/input_stage.spice
.include $ROOT/build/xschem/line_offset.spice
.include $ROOT/build/xschem/mirror_stage.spice
.include $ROOT/build/xschem/interpolator.spice
.include $ROOT/build/xschem/output_stage.spice

* options
.option method=trap bypass=1 klu

* parameters
.param vdd = 1.8
.param code = 73
.param period = 2.5n
.param edge = 50p
.param warm = 4
.param periods = 8
.param start = {warm * period}
.param stop = {(warm + periods) * period}
.csparam stop = {stop}
* code n = 16c + f as the logic's decoder drives it
.param coarse = {floor(code / 16)}
.param fine = {code - 16 * coarse}
.param stage_a = {floor((coarse + 1) / 2)}
.param stage_b = {floor(coarse / 2)}
.param on_b = {coarse - 2 * stage_b == 0 ? fine : 16 - fine}

* sources
Vdd vdd 0 {vdd}

* one 0 V source into each cell's supply; load is the next segment's input stage, next the off leg
* beside it and the input stage behind it, and drive the pre-drivers
Vinput vdd vdd_input 0
Voffset vdd vdd_offset 0
Va0 vdd vdd_a0 0
Va1 vdd vdd_a1 0
Va2 vdd vdd_a2 0
Va3 vdd vdd_a3 0
Va4 vdd vdd_a4 0
Va5 vdd vdd_a5 0
Va6 vdd vdd_a6 0
Va7 vdd vdd_a7 0
Va8 vdd vdd_a8 0
Vb0 vdd vdd_b0 0
Vb1 vdd vdd_b1 0
Vb2 vdd vdd_b2 0
Vb3 vdd vdd_b3 0
Vb4 vdd vdd_b4 0
Vb5 vdd vdd_b5 0
Vb6 vdd vdd_b6 0
Vb7 vdd vdd_b7 0
Vb8 vdd vdd_b8 0
Vblend vdd vdd_blend 0
Voutput vdd vdd_output 0
Vload vdd vdd_load 0
Vdrive vdd vdd_drive 0
Vnext vdd vdd_next 0

* clock and pre-drivers as in the line bench
Vsrc src 0 PULSE(0 {vdd} {period - edge} {edge} {edge} {period / 2 - edge} {period})
Rsrc src src_r 200
Xpre1 src_r pre1 vdd_drive 0 output_stage
Xpre2 pre1 pre2 vdd_drive 0 output_stage
Xdrive pre2 in vdd_drive 0 output_stage
Xdrive_alt 0 0 in 0 drive_alt vdd_drive 0 input_stage

* code bus, static levels through the logic's 1 kohm driver
Vsel_a0 d_sel_a0 0 {vdd * (0 >= stage_a)}
Vsel_a1 d_sel_a1 0 {vdd * (1 >= stage_a)}
Vsel_a2 d_sel_a2 0 {vdd * (2 >= stage_a)}
Vsel_a3 d_sel_a3 0 {vdd * (3 >= stage_a)}
Vsel_a4 d_sel_a4 0 {vdd * (4 >= stage_a)}
Vsel_a5 d_sel_a5 0 {vdd * (5 >= stage_a)}
Vsel_a6 d_sel_a6 0 {vdd * (6 >= stage_a)}
Vsel_a7 d_sel_a7 0 {vdd * (7 >= stage_a)}
Vsel_a8 d_sel_a8 0 {vdd * (8 >= stage_a)}
Vsel_b0 d_sel_b0 0 {vdd * (0 >= stage_b)}
Vsel_b1 d_sel_b1 0 {vdd * (1 >= stage_b)}
Vsel_b2 d_sel_b2 0 {vdd * (2 >= stage_b)}
Vsel_b3 d_sel_b3 0 {vdd * (3 >= stage_b)}
Vsel_b4 d_sel_b4 0 {vdd * (4 >= stage_b)}
Vsel_b5 d_sel_b5 0 {vdd * (5 >= stage_b)}
Vsel_b6 d_sel_b6 0 {vdd * (6 >= stage_b)}
Vsel_b7 d_sel_b7 0 {vdd * (7 >= stage_b)}
Vsel_b8 d_sel_b8 0 {vdd * (8 >= stage_b)}
Vblend0 d_blend0 0 {vdd * (0 < on_b)}
Vblend1 d_blend1 0 {vdd * (1 < on_b)}
Vblend2 d_blend2 0 {vdd * (2 < on_b)}
Vblend3 d_blend3 0 {vdd * (3 < on_b)}
Vblend4 d_blend4 0 {vdd * (4 < on_b)}
Vblend5 d_blend5 0 {vdd * (5 < on_b)}
Vblend6 d_blend6 0 {vdd * (6 < on_b)}
Vblend7 d_blend7 0 {vdd * (7 < on_b)}
Vblend8 d_blend8 0 {vdd * (8 < on_b)}
Vblend9 d_blend9 0 {vdd * (9 < on_b)}
Vblend10 d_blend10 0 {vdd * (10 < on_b)}
Vblend11 d_blend11 0 {vdd * (11 < on_b)}
Vblend12 d_blend12 0 {vdd * (12 < on_b)}
Vblend13 d_blend13 0 {vdd * (13 < on_b)}
Vblend14 d_blend14 0 {vdd * (14 < on_b)}
Vblend15 d_blend15 0 {vdd * (15 < on_b)}
Rsel_a0 d_sel_a0 sel_a0 1k
Rsel_a1 d_sel_a1 sel_a1 1k
Rsel_a2 d_sel_a2 sel_a2 1k
Rsel_a3 d_sel_a3 sel_a3 1k
Rsel_a4 d_sel_a4 sel_a4 1k
Rsel_a5 d_sel_a5 sel_a5 1k
Rsel_a6 d_sel_a6 sel_a6 1k
Rsel_a7 d_sel_a7 sel_a7 1k
Rsel_a8 d_sel_a8 sel_a8 1k
Rsel_b0 d_sel_b0 sel_b0 1k
Rsel_b1 d_sel_b1 sel_b1 1k
Rsel_b2 d_sel_b2 sel_b2 1k
Rsel_b3 d_sel_b3 sel_b3 1k
Rsel_b4 d_sel_b4 sel_b4 1k
Rsel_b5 d_sel_b5 sel_b5 1k
Rsel_b6 d_sel_b6 sel_b6 1k
Rsel_b7 d_sel_b7 sel_b7 1k
Rsel_b8 d_sel_b8 sel_b8 1k
Rblend0 d_blend0 blend0 1k
Rblend1 d_blend1 blend1 1k
Rblend2 d_blend2 blend2 1k
Rblend3 d_blend3 blend3 1k
Rblend4 d_blend4 blend4 1k
Rblend5 d_blend5 blend5 1k
Rblend6 d_blend6 blend6 1k
Rblend7 d_blend7 blend7 1k
Rblend8 d_blend8 blend8 1k
Rblend9 d_blend9 blend9 1k
Rblend10 d_blend10 blend10 1k
Rblend11 d_blend11 blend11 1k
Rblend12 d_blend12 blend12 1k
Rblend13 d_blend13 blend13 1k
Rblend14 d_blend14 blend14 1k
Rblend15 d_blend15 blend15 1k

* device under test: the cells of spice/segment.spice laid out flat, each on its own supply, so a
* change to that netlist must be made here too
Xinput in vdd 0 0 start vdd_input 0 input_stage
Xoffset start start_b vdd_offset 0 line_offset
XA0 start fa0 ra1 ra0 sel_a0 vdd_a0 0 mirror_stage
XA1 fa0 fa1 ra2 ra1 sel_a1 vdd_a1 0 mirror_stage
XA2 fa1 fa2 ra3 ra2 sel_a2 vdd_a2 0 mirror_stage
XA3 fa2 fa3 ra4 ra3 sel_a3 vdd_a3 0 mirror_stage
XA4 fa3 fa4 ra5 ra4 sel_a4 vdd_a4 0 mirror_stage
XA5 fa4 fa5 ra6 ra5 sel_a5 vdd_a5 0 mirror_stage
XA6 fa5 fa6 ra7 ra6 sel_a6 vdd_a6 0 mirror_stage
XA7 fa6 fa7 ra8 ra7 sel_a7 vdd_a7 0 mirror_stage
XA8 fa7 fa8 vdd ra8 sel_a8 vdd_a8 0 mirror_stage
XB0 start_b fb0 rb1 rb0 sel_b0 vdd_b0 0 mirror_stage
XB1 fb0 fb1 rb2 rb1 sel_b1 vdd_b1 0 mirror_stage
XB2 fb1 fb2 rb3 rb2 sel_b2 vdd_b2 0 mirror_stage
XB3 fb2 fb3 rb4 rb3 sel_b3 vdd_b3 0 mirror_stage
XB4 fb3 fb4 rb5 rb4 sel_b4 vdd_b4 0 mirror_stage
XB5 fb4 fb5 rb6 rb5 sel_b5 vdd_b5 0 mirror_stage
XB6 fb5 fb6 rb7 rb6 sel_b6 vdd_b6 0 mirror_stage
XB7 fb6 fb7 rb8 rb7 sel_b7 vdd_b7 0 mirror_stage
XB8 fb7 fb8 vdd rb8 sel_b8 vdd_b8 0 mirror_stage
Xblend ra0 rb0 blend15 blend14 blend13 blend12 blend11 blend10 blend9 blend8 blend7 blend6 blend5 blend4
+ blend3 blend2 blend1 blend0 sum vdd_blend 0 interpolator
Xoutput sum out vdd_output 0 output_stage
Cstart start 0 2f
Cout out 0 5f

* the next segment's input stage, itself loaded by one more, and a second leg that is off
Xload out vdd 0 0 load vdd_load 0 input_stage
Xload_alt 0 0 out 0 load_alt vdd_next 0 input_stage
Xnext load vdd 0 0 next vdd_next 0 input_stage

* probes: each supply's power in uW as a voltage
Binput p_input 0 V = 1e6 * {vdd} * i(vinput)
Boffset p_offset 0 V = 1e6 * {vdd} * i(voffset)
Ba0 p_a0 0 V = 1e6 * {vdd} * i(va0)
Ba1 p_a1 0 V = 1e6 * {vdd} * i(va1)
Ba2 p_a2 0 V = 1e6 * {vdd} * i(va2)
Ba3 p_a3 0 V = 1e6 * {vdd} * i(va3)
Ba4 p_a4 0 V = 1e6 * {vdd} * i(va4)
Ba5 p_a5 0 V = 1e6 * {vdd} * i(va5)
Ba6 p_a6 0 V = 1e6 * {vdd} * i(va6)
Ba7 p_a7 0 V = 1e6 * {vdd} * i(va7)
Ba8 p_a8 0 V = 1e6 * {vdd} * i(va8)
Bb0 p_b0 0 V = 1e6 * {vdd} * i(vb0)
Bb1 p_b1 0 V = 1e6 * {vdd} * i(vb1)
Bb2 p_b2 0 V = 1e6 * {vdd} * i(vb2)
Bb3 p_b3 0 V = 1e6 * {vdd} * i(vb3)
Bb4 p_b4 0 V = 1e6 * {vdd} * i(vb4)
Bb5 p_b5 0 V = 1e6 * {vdd} * i(vb5)
Bb6 p_b6 0 V = 1e6 * {vdd} * i(vb6)
Bb7 p_b7 0 V = 1e6 * {vdd} * i(vb7)
Bb8 p_b8 0 V = 1e6 * {vdd} * i(vb8)
Binterpolator p_interpolator 0 V = 1e6 * {vdd} * i(vblend)
Boutput p_output 0 V = 1e6 * {vdd} * i(voutput)
Bload p_load 0 V = 1e6 * {vdd} * i(vload)
Bdrive p_drive 0 V = 1e6 * {vdd} * i(vdrive)
Bnext p_next 0 V = 1e6 * {vdd} * i(vnext)
Bline_a p_line_a 0 V = v(p_a0) + v(p_a1) + v(p_a2) + v(p_a3) + v(p_a4) + v(p_a5) + v(p_a6) + v(p_a7) + v(p_a8)
Bline_b p_line_b 0 V = v(p_b0) + v(p_b1) + v(p_b2) + v(p_b3) + v(p_b4) + v(p_b5) + v(p_b6) + v(p_b7) + v(p_b8)
Bsegment p_segment 0 V = v(p_input) + v(p_offset) + v(p_line_a) + v(p_line_b) + v(p_interpolator) + v(p_output)
.save v(in) v(out)
.save v(p_input) v(p_offset) v(p_a0) v(p_a1) v(p_a2) v(p_a3) v(p_a4) v(p_a5) v(p_a6) v(p_a7)
.save v(p_a8) v(p_b0) v(p_b1) v(p_b2) v(p_b3) v(p_b4) v(p_b5) v(p_b6) v(p_b7) v(p_b8)
.save v(p_interpolator) v(p_output) v(p_load) v(p_drive) v(p_next) v(p_line_a) v(p_line_b) v(p_segment)

* control
.control
set num_threads=1
tran 10p $&stop

* CPU of this ngspice process, read by its child shell; ngspice would eat the blanks around a bare =
shell python3 -c "import os; fields = open('/proc/${PPID}/stat').read().split(); print('cpu_min', '=', '%.3g' % ((int(fields[13]) + int(fields[14])) / os.sysconf('SC_CLK_TCK') / 60))"
.endc

* measurements: each supply averaged over whole periods after the warm periods
.meas tran input_uw avg v(p_input) from={start} to={stop}
.meas tran offset_uw avg v(p_offset) from={start} to={stop}
.meas tran a0_uw avg v(p_a0) from={start} to={stop}
.meas tran a1_uw avg v(p_a1) from={start} to={stop}
.meas tran a2_uw avg v(p_a2) from={start} to={stop}
.meas tran a3_uw avg v(p_a3) from={start} to={stop}
.meas tran a4_uw avg v(p_a4) from={start} to={stop}
.meas tran a5_uw avg v(p_a5) from={start} to={stop}
.meas tran a6_uw avg v(p_a6) from={start} to={stop}
.meas tran a7_uw avg v(p_a7) from={start} to={stop}
.meas tran a8_uw avg v(p_a8) from={start} to={stop}
.meas tran b0_uw avg v(p_b0) from={start} to={stop}
.meas tran b1_uw avg v(p_b1) from={start} to={stop}
.meas tran b2_uw avg v(p_b2) from={start} to={stop}
.meas tran b3_uw avg v(p_b3) from={start} to={stop}
.meas tran b4_uw avg v(p_b4) from={start} to={stop}
.meas tran b5_uw avg v(p_b5) from={start} to={stop}
.meas tran b6_uw avg v(p_b6) from={start} to={stop}
.meas tran b7_uw avg v(p_b7) from={start} to={stop}
.meas tran b8_uw avg v(p_b8) from={start} to={stop}
.meas tran interpolator_uw avg v(p_interpolator) from={start} to={stop}
.meas tran output_uw avg v(p_output) from={start} to={stop}
.meas tran load_uw avg v(p_load) from={start} to={stop}
.meas tran drive_uw avg v(p_drive) from={start} to={stop}
.meas tran next_uw avg v(p_next) from={start} to={stop}
.meas tran line_a_uw avg v(p_line_a) from={start} to={stop}
.meas tran line_b_uw avg v(p_line_b) from={start} to={stop}
.meas tran segment_uw avg v(p_segment) from={start} to={stop}

* delay at the code after the warm periods, to compare with the line bench's step table
.meas tran rise_s trig v(in) val={vdd / 2} rise=1 td={start} targ v(out) val={vdd / 2} fall=1 td={start}
.meas tran fall_s trig v(in) val={vdd / 2} fall=1 td={start} targ v(out) val={vdd / 2} rise=1 td={start}
.end
