* wurtap delay segment

* One segment: input stage, mirror lines A and B, interpolator, output stage. It inverts, so
* the master alternates edge polarity and locks to the mean of rise and fall delay. The input
* stage's second leg (alt, alt_enable) is used only by the slave, which takes segment 3's output
* there during a characterization sweep.
.subckt segment in enable alt alt_enable out
+ sel_a0 sel_a1 sel_a2 sel_a3 sel_a4 sel_a5 sel_a6 sel_a7 sel_a8
+ sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 sel_b8
+ blend0 blend1 blend2 blend3 blend4 blend5 blend6 blend7 blend8 blend9 blend10 blend11 blend12 blend13 blend14 blend15
+ vdd vss
Xinput in enable alt alt_enable start vdd vss input_stage
Xoffset start start_b vdd vss line_offset

* line A
XA0 start fa0 ra1 ra0 sel_a0 vdd vss mirror_stage
XA1 fa0 fa1 ra2 ra1 sel_a1 vdd vss mirror_stage
XA2 fa1 fa2 ra3 ra2 sel_a2 vdd vss mirror_stage
XA3 fa2 fa3 ra4 ra3 sel_a3 vdd vss mirror_stage
XA4 fa3 fa4 ra5 ra4 sel_a4 vdd vss mirror_stage
XA5 fa4 fa5 ra6 ra5 sel_a5 vdd vss mirror_stage
XA6 fa5 fa6 ra7 ra6 sel_a6 vdd vss mirror_stage
XA7 fa6 fa7 ra8 ra7 sel_a7 vdd vss mirror_stage
XA8 fa7 fa8 vdd ra8 sel_a8 vdd vss mirror_stage

* line B, one coarse step u behind line A
XB0 start_b fb0 rb1 rb0 sel_b0 vdd vss mirror_stage
XB1 fb0 fb1 rb2 rb1 sel_b1 vdd vss mirror_stage
XB2 fb1 fb2 rb3 rb2 sel_b2 vdd vss mirror_stage
XB3 fb2 fb3 rb4 rb3 sel_b3 vdd vss mirror_stage
XB4 fb3 fb4 rb5 rb4 sel_b4 vdd vss mirror_stage
XB5 fb4 fb5 rb6 rb5 sel_b5 vdd vss mirror_stage
XB6 fb5 fb6 rb7 rb6 sel_b6 vdd vss mirror_stage
XB7 fb6 fb7 rb8 rb7 sel_b7 vdd vss mirror_stage
XB8 fb7 fb8 vdd rb8 sel_b8 vdd vss mirror_stage

Xblend ra0 rb0 blend15 blend14 blend13 blend12 blend11 blend10 blend9 blend8 blend7 blend6 blend5 blend4
+ blend3 blend2 blend1 blend0 sum vdd vss interpolator
Xoutput sum out vdd vss output_stage

* estimated wire loads: input stage to both lines, output stage to the next segment
Cstart start vss 2f
Cout out vss 5f
.ends segment
