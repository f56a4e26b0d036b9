* wurtap analog top level

.subckt wurtap_top ck_t ck_c dqs_t dqs_c line_enable read_enable clk early dqs_delayed sel_a0
+ sel_a1 sel_a2 sel_a3 sel_a4 sel_a5 sel_a6 sel_a7 sel_a8 sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5
+ sel_b6 sel_b7 sel_b8 blend0 blend1 blend2 blend3 blend4 blend5 blend6 blend7 blend8 blend9 blend10
+ blend11 blend12 blend13 blend14 blend15 slave_sel_a0 slave_sel_a1 slave_sel_a2 slave_sel_a3
+ slave_sel_a4 slave_sel_a5 slave_sel_a6 slave_sel_a7 slave_sel_a8 slave_sel_b0 slave_sel_b1
+ slave_sel_b2 slave_sel_b3 slave_sel_b4 slave_sel_b5 slave_sel_b6 slave_sel_b7 slave_sel_b8
+ slave_blend0 slave_blend1 slave_blend2 slave_blend3 slave_blend4 slave_blend5 slave_blend6
+ slave_blend7 slave_blend8 slave_blend9 slave_blend10 slave_blend11 slave_blend12 slave_blend13
+ slave_blend14 slave_blend15 detector_select_slave vdd vss
+ vdd_segment1 vdd_segment2 vdd_segment3 vdd_segment4 vdd_slave vdd_rx_ck vdd_rx_dqs vdd_detector
+ vdd_detector_inputs vdd_divider vdd_strobe_dummy vdd_slave_load vdd_output_buffer

* Each block has a supply pin of its own, so that a bench can read each block's power. Other benches
* tie them all to vdd. vdd itself feeds the enable gates and the master line's dummy legs, and ties
* inputs high.

* select inverse; the select is a static level from the logic, so any inverter will do
Xselect detector_select_slave select_n vdd vss output_stage

* The select overrides the read enable, so the slave's two input legs never drive at once, even
* when a PHY leaves read_enable high through a sweep.
Xread_gate read_enable select_n vss vss read_enable_n vdd vss input_stage
Xread_enable read_enable_n slave_enable vdd vss output_stage

* receivers
Xrx_ck ck_t ck_c ck vdd_rx_ck vss receiver
Xrx_dqs dqs_t dqs_c dqs vdd_rx_dqs vss receiver

* master line and its reference
Xmaster ck line_enable fb s3 sel_a0 sel_a1 sel_a2 sel_a3 sel_a4 sel_a5 sel_a6 sel_a7 sel_a8 sel_b0
+ sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 sel_b8 blend0 blend1 blend2 blend3 blend4 blend5
+ blend6 blend7 blend8 blend9 blend10 blend11 blend12 blend13 blend14 blend15 vdd vss
+ vdd_segment1 vdd_segment2 vdd_segment3 vdd_segment4 master_line

* Both detector inputs come through a copy of the segment input stage, so the loop sets the four
* segments, input to output, to one period. With detector_select_slave high, fb's copy takes the
* slave's output on its second leg instead, and the slave stands in segment 4's place.
Xref ck vdd vss vss ref_n vdd_detector_inputs vss input_stage
Xfb_load fb select_n slave_out detector_select_slave fb_n vdd_detector_inputs vss input_stage
Xfb_alt vss vss fb vss fb_alt vdd_detector_inputs vss input_stage
Xdetector ref_n fb_n early vdd_detector vss detector
Xdivider ck clk vdd_divider vss divider

* slave: its input stage is the strobe gate and, in a sweep, takes segment 3's output on its second
* leg; its loads are the input stage behind it and fb's second leg
Xslave dqs slave_enable s3 detector_select_slave slave_out slave_sel_a0 slave_sel_a1 slave_sel_a2
+ slave_sel_a3 slave_sel_a4 slave_sel_a5 slave_sel_a6 slave_sel_a7 slave_sel_a8 slave_sel_b0 slave_sel_b1 slave_sel_b2
+ slave_sel_b3 slave_sel_b4 slave_sel_b5 slave_sel_b6 slave_sel_b7 slave_sel_b8 slave_blend0
+ slave_blend1 slave_blend2 slave_blend3 slave_blend4 slave_blend5 slave_blend6 slave_blend7
+ slave_blend8 slave_blend9 slave_blend10 slave_blend11 slave_blend12 slave_blend13 slave_blend14
+ slave_blend15 vdd_slave vss segment
Xslave_load slave_out vdd vss vss slave_n vdd_slave_load vss input_stage
Xout slave_n dqs_delayed vdd_output_buffer vss output_buffer

* The strobe receiver carries the same loads as the clock receiver, so both segment inputs
* see the same edge.
Xdqs_ref dqs vdd vss vss dqs_ref_n vdd_strobe_dummy vss input_stage
Xdqs_div dqs dqs_div vdd_strobe_dummy vss divider

* estimated wire loads: receiver outputs to their three loads, 40 um each
Cck ck vss 6f
Cdqs dqs vss 6f
.ends wurtap_top
