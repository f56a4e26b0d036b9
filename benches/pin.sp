* wurtap strobe pads to dqs_delayed with every segment at each code of the loop's pair

* includes
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include ../spice/segment.spice
.include ../spice/master_line.spice
.include ../spice/wurtap_top.spice

* options
.option method=trap klu

* parameters
.param code = 73
.param code_high = 74
.param vdd = 1.8
.param vddq = 1.1
.param period = 2.5n
.param periods = 4
.param single = 0
.param pad_r = 40
.param pad_c = 0.5p
.param pad_edge = 75p
* The strobe runs an eighth of a period after the clock, so their edges never coincide. The run
* ends one period after the last falling strobe edge, which the slowest path leaves well within.
.param first = {period / 2 + period / 8}
.param stop = {first + (periods + 0.5) * period}
.csparam stop = {stop}
.csparam code_high = {code_high}
* code n = 16c + f as the logic's decoder drives it; line B's share of the slices runs down on odd
* coarse codes
.param coarse = {floor(code / 16)}
.param fine = {code - 16 * coarse}
.param stage_a = {floor((coarse + 1) / 2)}
.param stage_b = {floor(coarse / 2)}
.param on_b = {coarse - 2 * stage_b == 0 ? fine : 16 - fine}
* dqs_c is the complement of dqs_t, or with single = 1 a reference at vddq/2 behind the same pad,
* as a DQ receiver sees it
.param dqs_c_high = {vddq * (1 - single / 2)}
.param dqs_c_low = {vddq * single / 2}

* sources
Vdd vdd 0 {vdd}

* clock pads, free-running
Vck_t ck_t_src 0 PULSE(0 {vddq} {period / 2} {pad_edge} {pad_edge} {period / 2 - pad_edge} {period})
Vck_c ck_c_src 0 PULSE({vddq} 0 {period / 2} {pad_edge} {pad_edge} {period / 2 - pad_edge} {period})
Rck_t ck_t_src ck_t {pad_r}
Cck_t ck_t 0 {pad_c}
Rck_c ck_c_src ck_c {pad_r}
Cck_c ck_c 0 {pad_c}

* strobe pads, a burst of periods cycles from the operating point
Vdqs_t dqs_t_src 0 PULSE(0 {vddq} {first} {pad_edge} {pad_edge} {period / 2 - pad_edge} {period} {periods})
Vdqs_c dqs_c_src 0 PULSE({dqs_c_high} {dqs_c_low} {first} {pad_edge} {pad_edge} {period / 2 - pad_edge} {period}
+ {periods})
Rdqs_t dqs_t_src dqs_t {pad_r}
Cdqs_t dqs_t 0 {pad_c}
Rdqs_c dqs_c_src dqs_c {pad_r}
Cdqs_c dqs_c 0 {pad_c}

* code bus, master and slave alike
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

* device under test, line and read enabled, slave in its own place
Xdut ck_t ck_c dqs_t dqs_c vdd vdd clk early dqs_delayed
+ sel_a0 sel_a1 sel_a2 sel_a3 sel_a4 sel_a5 sel_a6 sel_a7 sel_a8 sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5
+ sel_b6 sel_b7 sel_b8 blend0 blend1 blend2 blend3 blend4 blend5 blend6 blend7 blend8 blend9 blend10
+ blend11 blend12 blend13 blend14 blend15
+ sel_a0 sel_a1 sel_a2 sel_a3 sel_a4 sel_a5 sel_a6 sel_a7 sel_a8 sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5
+ sel_b6 sel_b7 sel_b8 blend0 blend1 blend2 blend3 blend4 blend5 blend6 blend7 blend8 blend9 blend10
+ blend11 blend12 blend13 blend14 blend15
+ 0 vdd 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd wurtap_top
Cload dqs_delayed 0 100f

* probes: the pads, each block's output along the slave path, the pin and the bus
.save v(dqs_t) v(dqs_c) v(xdut.dqs) v(xdut.xslave.start) v(xdut.xslave.sum) v(xdut.slave_out)
.save v(xdut.slave_n) v(dqs_delayed) v(xdut.xslave.ra0) v(xdut.xslave.rb0)
.save v(sel_a0) v(sel_a1) v(sel_a2) v(sel_a3) v(sel_a4) v(sel_a5) v(sel_a6) v(sel_a7) v(sel_a8)
.save v(sel_b0) v(sel_b1) v(sel_b2) v(sel_b3) v(sel_b4) v(sel_b5) v(sel_b6) v(sel_b7) v(sel_b8)
.save v(blend0) v(blend1) v(blend2) v(blend3) v(blend4) v(blend5) v(blend6) v(blend7)
.save v(blend8) v(blend9) v(blend10) v(blend11) v(blend12) v(blend13) v(blend14) v(blend15)

.control
set num_threads=1

* the pair's lower code from the operating point
tran 10p $&stop
wrdata pin_low.data v(dqs_t) v(dqs_c) v(xdut.dqs) v(xdut.xslave.start) v(xdut.xslave.sum) v(xdut.slave_out) v(xdut.slave_n) v(dqs_delayed) v(xdut.xslave.ra0) v(xdut.xslave.rb0)
echo "bus at the low code"
print v(sel_a0)[0] v(sel_a1)[0] v(sel_a2)[0] v(sel_a3)[0] v(sel_a4)[0] v(sel_a5)[0] v(sel_a6)[0]
print v(sel_a7)[0] v(sel_a8)[0] v(sel_b0)[0] v(sel_b1)[0] v(sel_b2)[0] v(sel_b3)[0] v(sel_b4)[0]
print v(sel_b5)[0] v(sel_b6)[0] v(sel_b7)[0] v(sel_b8)[0] v(blend0)[0] v(blend1)[0] v(blend2)[0]
print v(blend3)[0] v(blend4)[0] v(blend5)[0] v(blend6)[0] v(blend7)[0] v(blend8)[0] v(blend9)[0]
print v(blend10)[0] v(blend11)[0] v(blend12)[0] v(blend13)[0] v(blend14)[0] v(blend15)[0]

* then its higher code, again from the operating point; reset keeps the parsed circuit
alterparam code = $&code_high
reset
tran 10p $&stop
wrdata pin_high.data v(dqs_t) v(dqs_c) v(xdut.dqs) v(xdut.xslave.start) v(xdut.xslave.sum) v(xdut.slave_out) v(xdut.slave_n) v(dqs_delayed) v(xdut.xslave.ra0) v(xdut.xslave.rb0)
echo "bus at the high code"
print v(sel_a0)[0] v(sel_a1)[0] v(sel_a2)[0] v(sel_a3)[0] v(sel_a4)[0] v(sel_a5)[0] v(sel_a6)[0]
print v(sel_a7)[0] v(sel_a8)[0] v(sel_b0)[0] v(sel_b1)[0] v(sel_b2)[0] v(sel_b3)[0] v(sel_b4)[0]
print v(sel_b5)[0] v(sel_b6)[0] v(sel_b7)[0] v(sel_b8)[0] v(blend0)[0] v(blend1)[0] v(blend2)[0]
print v(blend3)[0] v(blend4)[0] v(blend5)[0] v(blend6)[0] v(blend7)[0] v(blend8)[0] v(blend9)[0]
print v(blend10)[0] v(blend11)[0] v(blend12)[0] v(blend13)[0] v(blend14)[0] v(blend15)[0]
.endc
.end
