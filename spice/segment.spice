* wurtap delay segment and its small gates

* Plain-Vt devices on both sides in every gate, so the ratio of rise to fall moves little
* between the hot slow corner and the cold fast one.

.subckt input_stage in enable out vdd vss
* enable is the strobe gate in the slave and tied high in the master
XP1 out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.0 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2 out enable vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.0 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN1 out in mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN2 mid enable vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends input_stage

.subckt line_offset in out vdd vss
* two inverters of about u/2 each: an even count keeps line B's polarity equal to line A's
XP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=2.0 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN1 mid in vss vss sky130_fd_pr__nfet_01v8 L=0.18 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=3.0 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XN2 out mid vss vss sky130_fd_pr__nfet_01v8 L=0.18 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
.ends line_offset

.subckt output_stage in out vdd vss
XP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XN1 mid in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4.8 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
XN2 out mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.6 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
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
