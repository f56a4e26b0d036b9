* wurtap delay segment and its small gates

* Every gate pairs a plain pfet at 0.15 um with lvt nfets, as the leaf cells do. The lvt nfets
* give the minimum-delay path its speed, and with one device pair throughout, rise and fall drift
* apart alike in every gate between ss and ff, so the drift cancels along the path.

.subckt input_stage in enable out vdd vss
* enable is the strobe gate in the slave and tied high in the master
* pfet width set with the rest of the segment for equal rising and falling segment delay
XP1 out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.9 nf=1 ad=0.841 as=0.841 pd=6.38 ps=6.38 nrd=0.1 nrs=0.1
XP2 out enable vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.9 nf=1 ad=0.841 as=0.841 pd=6.38 ps=6.38 nrd=0.1 nrs=0.1
XN1 out in mid vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.19333 nrs=0.19333
XN2 mid enable vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.19333 nrs=0.19333
.ends input_stage

.subckt line_offset in out vdd vss
* two inverters, one coarse step u together: an even count keeps line B's polarity equal to line A's
* small first inverter, so the input stage sees little of line B
XP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 nrd=0.18125 nrs=0.18125
XN1 mid in vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.48333 nrs=0.48333
* second inverter drives stage 0 of line B
XP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.6 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 nrd=0.11154 nrs=0.11154
XN2 out mid vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
.ends line_offset

.subckt output_stage in out vdd vss
* One inverter: the interpolator has no line buffers, so a single inversion here keeps the
* segment inverting. Its pfet is narrower than equal edges at tt would ask, which trims the
* rise-fall difference the rest of the path leaves.
XP1 out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.82 nf=1 ad=0.5278 as=0.5278 pd=4.22 ps=4.22 nrd=0.15934 nrs=0.15934
XN1 out in vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.34524 nrs=0.34524
.ends output_stage

* One segment: input stage, mirror lines A and B, interpolator, output stage. It inverts, so
* the master alternates edge polarity and locks to the mean of rise and fall delay.
.subckt segment in enable out
+ sel_a0 sel_a1 sel_a2 sel_a3 sel_a4 sel_a5 sel_a6 sel_a7 sel_a8
+ sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 sel_b8
+ blend0 blend1 blend2 blend3 blend4 blend5 blend6 blend7 blend8 blend9 blend10 blend11 blend12 blend13 blend14 blend15
+ vdd vss
Xinput in enable start vdd vss input_stage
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
