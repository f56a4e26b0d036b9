v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Divide by four} 0 -260 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 -180 0 0 {name=p1 lab=in}
C {devices/opin.sym} 0 -150 0 0 {name=p2 lab=out}
C {devices/iopin.sym} 0 -120 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} 0 -90 0 0 {name=p4 lab=vss}
T {input buffer} 340 -240 0 0 0.3 0.3 {}
T {The TSPC clock load changes with the divider state.
The buffer shows the receiver the same small load every cycle.} 340 -299 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -180 0 0 {name=Mpib1 L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -210 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -180 0 0 {name=l2 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l3 sig_type=std_logic lab=in_b}
C {devices/lab_pin.sym} 420 -180 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {small input load} 530 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -60 0 0 {name=Mnib1 L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -90 0 1 {name=l5 sig_type=std_logic lab=in_b}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l6 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -60 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 60 0 0 {name=Mpib2 L=0.15 W=1.68 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 60 0 0 {name=l10 sig_type=std_logic lab=in_b}
C {devices/lab_pin.sym} 420 90 0 1 {name=l11 sig_type=std_logic lab=clk1}
C {devices/lab_pin.sym} 420 60 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {drives the first stage clock} 530 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 180 0 0 {name=Mnib2 L=0.15 W=0.84 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 150 0 1 {name=l13 sig_type=std_logic lab=clk1}
C {devices/lab_pin.sym} 380 180 0 0 {name=l14 sig_type=std_logic lab=in_b}
C {devices/lab_pin.sym} 420 210 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 180 0 1 {name=l16 sig_type=std_logic lab=vss}
T {TSPC stage 1} 1240 -240 0 0 0.3 0.3 {}
T {Rising-edge TSPC flop, its inverted output fed back to D.
q1_b floats while the clock is low and is restored every cycle.} 1240 -299 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -180 0 0 {name=Mp1_d L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -210 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 -180 0 0 {name=l18 sig_type=std_logic lab=q1_b}
C {devices/lab_pin.sym} 1320 -150 0 1 {name=l19 sig_type=std_logic lab=s1_a}
C {devices/lab_pin.sym} 1320 -180 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {divide by two at the input rate, near minimum} 1430 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -60 0 0 {name=Mp1_ck1 L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -90 0 1 {name=l21 sig_type=std_logic lab=s1_a}
C {devices/lab_pin.sym} 1280 -60 0 0 {name=l22 sig_type=std_logic lab=clk1}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l23 sig_type=std_logic lab=s1_x}
C {devices/lab_pin.sym} 1320 -60 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 60 0 0 {name=Mn1_d L=0.15 W=0.65 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l25 sig_type=std_logic lab=s1_x}
C {devices/lab_pin.sym} 1280 60 0 0 {name=l26 sig_type=std_logic lab=q1_b}
C {devices/lab_pin.sym} 1320 90 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 60 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 180 0 0 {name=Mp1_ck2 L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 150 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 180 0 0 {name=l30 sig_type=std_logic lab=clk1}
C {devices/lab_pin.sym} 1320 210 0 1 {name=l31 sig_type=std_logic lab=s1_y}
C {devices/lab_pin.sym} 1320 180 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {precharge while the clock is low} 1430 165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 300 0 0 {name=Mn1_x L=0.15 W=0.65 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 270 0 1 {name=l33 sig_type=std_logic lab=s1_y}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l34 sig_type=std_logic lab=s1_x}
C {devices/lab_pin.sym} 1320 330 0 1 {name=l35 sig_type=std_logic lab=s1_b}
C {devices/lab_pin.sym} 1320 300 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 420 0 0 {name=Mn1_ck2 L=0.15 W=0.65 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 390 0 1 {name=l37 sig_type=std_logic lab=s1_b}
C {devices/lab_pin.sym} 1280 420 0 0 {name=l38 sig_type=std_logic lab=clk1}
C {devices/lab_pin.sym} 1320 450 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 420 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 540 0 0 {name=Mp1_y L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 510 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 540 0 0 {name=l42 sig_type=std_logic lab=s1_y}
C {devices/lab_pin.sym} 1320 570 0 1 {name=l43 sig_type=std_logic lab=q1_b}
C {devices/lab_pin.sym} 1320 540 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 660 0 0 {name=Mn1_ck3 L=0.15 W=0.65 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 630 0 1 {name=l45 sig_type=std_logic lab=q1_b}
C {devices/lab_pin.sym} 1280 660 0 0 {name=l46 sig_type=std_logic lab=clk1}
C {devices/lab_pin.sym} 1320 690 0 1 {name=l47 sig_type=std_logic lab=s1_c}
C {devices/lab_pin.sym} 1320 660 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 780 0 0 {name=Mn1_y L=0.15 W=0.65 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 750 0 1 {name=l49 sig_type=std_logic lab=s1_c}
C {devices/lab_pin.sym} 1280 780 0 0 {name=l50 sig_type=std_logic lab=s1_y}
C {devices/lab_pin.sym} 1320 810 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 780 0 1 {name=l52 sig_type=std_logic lab=vss}
T {buffer between stages} 2140 -240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -180 0 0 {name=Mpmb1 L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -210 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2180 -180 0 0 {name=l54 sig_type=std_logic lab=q1_b}
C {devices/lab_pin.sym} 2220 -150 0 1 {name=l55 sig_type=std_logic lab=clk2_b}
C {devices/lab_pin.sym} 2220 -180 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {minimum, keeps the second stage clock off q1_b} 2330 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -60 0 0 {name=Mnmb1 L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -90 0 1 {name=l57 sig_type=std_logic lab=clk2_b}
C {devices/lab_pin.sym} 2180 -60 0 0 {name=l58 sig_type=std_logic lab=q1_b}
C {devices/lab_pin.sym} 2220 -30 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 -60 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 60 0 0 {name=Mpmb2 L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 30 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2180 60 0 0 {name=l62 sig_type=std_logic lab=clk2_b}
C {devices/lab_pin.sym} 2220 90 0 1 {name=l63 sig_type=std_logic lab=clk2}
C {devices/lab_pin.sym} 2220 60 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 180 0 0 {name=Mnmb2 L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 150 0 1 {name=l65 sig_type=std_logic lab=clk2}
C {devices/lab_pin.sym} 2180 180 0 0 {name=l66 sig_type=std_logic lab=clk2_b}
C {devices/lab_pin.sym} 2220 210 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 180 0 1 {name=l68 sig_type=std_logic lab=vss}
T {TSPC stage 2} 3040 -240 0 0 0.3 0.3 {}
T {Rising-edge TSPC flop, its inverted output fed back to D.
q2_b floats while the clock is low and is restored every cycle.} 3040 -299 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -180 0 0 {name=Mp2_d L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 -210 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3080 -180 0 0 {name=l70 sig_type=std_logic lab=q2_b}
C {devices/lab_pin.sym} 3120 -150 0 1 {name=l71 sig_type=std_logic lab=s2_a}
C {devices/lab_pin.sym} 3120 -180 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {second divide by two, near minimum} 3230 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -60 0 0 {name=Mp2_ck1 L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 -90 0 1 {name=l73 sig_type=std_logic lab=s2_a}
C {devices/lab_pin.sym} 3080 -60 0 0 {name=l74 sig_type=std_logic lab=clk2}
C {devices/lab_pin.sym} 3120 -30 0 1 {name=l75 sig_type=std_logic lab=s2_x}
C {devices/lab_pin.sym} 3120 -60 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3100 60 0 0 {name=Mn2_d L=0.15 W=0.65 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 30 0 1 {name=l77 sig_type=std_logic lab=s2_x}
C {devices/lab_pin.sym} 3080 60 0 0 {name=l78 sig_type=std_logic lab=q2_b}
C {devices/lab_pin.sym} 3120 90 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3120 60 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3100 180 0 0 {name=Mp2_ck2 L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 150 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3080 180 0 0 {name=l82 sig_type=std_logic lab=clk2}
C {devices/lab_pin.sym} 3120 210 0 1 {name=l83 sig_type=std_logic lab=s2_y}
C {devices/lab_pin.sym} 3120 180 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {precharge while the clock is low} 3230 165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 300 0 0 {name=Mn2_x L=0.15 W=0.65 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 270 0 1 {name=l85 sig_type=std_logic lab=s2_y}
C {devices/lab_pin.sym} 3080 300 0 0 {name=l86 sig_type=std_logic lab=s2_x}
C {devices/lab_pin.sym} 3120 330 0 1 {name=l87 sig_type=std_logic lab=s2_b}
C {devices/lab_pin.sym} 3120 300 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3100 420 0 0 {name=Mn2_ck2 L=0.15 W=0.65 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 390 0 1 {name=l89 sig_type=std_logic lab=s2_b}
C {devices/lab_pin.sym} 3080 420 0 0 {name=l90 sig_type=std_logic lab=clk2}
C {devices/lab_pin.sym} 3120 450 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3120 420 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3100 540 0 0 {name=Mp2_y L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 510 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3080 540 0 0 {name=l94 sig_type=std_logic lab=s2_y}
C {devices/lab_pin.sym} 3120 570 0 1 {name=l95 sig_type=std_logic lab=q2_b}
C {devices/lab_pin.sym} 3120 540 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3100 660 0 0 {name=Mn2_ck3 L=0.15 W=0.65 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 630 0 1 {name=l97 sig_type=std_logic lab=q2_b}
C {devices/lab_pin.sym} 3080 660 0 0 {name=l98 sig_type=std_logic lab=clk2}
C {devices/lab_pin.sym} 3120 690 0 1 {name=l99 sig_type=std_logic lab=s2_c}
C {devices/lab_pin.sym} 3120 660 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3100 780 0 0 {name=Mn2_y L=0.15 W=0.65 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 750 0 1 {name=l101 sig_type=std_logic lab=s2_c}
C {devices/lab_pin.sym} 3080 780 0 0 {name=l102 sig_type=std_logic lab=s2_y}
C {devices/lab_pin.sym} 3120 810 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3120 780 0 1 {name=l104 sig_type=std_logic lab=vss}
T {output buffer} 3940 -240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -180 0 0 {name=Mpob1 L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 -210 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3980 -180 0 0 {name=l106 sig_type=std_logic lab=q2_b}
C {devices/lab_pin.sym} 4020 -150 0 1 {name=l107 sig_type=std_logic lab=out_b}
C {devices/lab_pin.sym} 4020 -180 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {light load on q2_b} 4130 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 -60 0 0 {name=Mnob1 L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 -90 0 1 {name=l109 sig_type=std_logic lab=out_b}
C {devices/lab_pin.sym} 3980 -60 0 0 {name=l110 sig_type=std_logic lab=q2_b}
C {devices/lab_pin.sym} 4020 -30 0 1 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4020 -60 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4000 60 0 0 {name=Mpob2 L=0.15 W=3 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 30 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3980 60 0 0 {name=l114 sig_type=std_logic lab=out_b}
C {devices/lab_pin.sym} 4020 90 0 1 {name=l115 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 4020 60 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {drives the logic clock input and tree} 4130 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 180 0 0 {name=Mnob2 L=0.15 W=1.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 150 0 1 {name=l117 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 3980 180 0 0 {name=l118 sig_type=std_logic lab=out_b}
C {devices/lab_pin.sym} 4020 210 0 1 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4020 180 0 1 {name=l120 sig_type=std_logic lab=vss}
T {wire loads, estimates} 4840 -240 0 0 0.3 0.3 {}
C {devices/capa.sym} 4900 -180 0 0 {name=Cw_clk1 m=1 value=2f}
C {devices/lab_pin.sym} 4900 -210 0 1 {name=l121 sig_type=std_logic lab=clk1}
C {devices/lab_pin.sym} 4900 -150 0 1 {name=l122 sig_type=std_logic lab=vss}
T {estimated wire, first stage clock} 5030 -195 0 0 0.2 0.2 {}
C {devices/capa.sym} 4900 -60 0 0 {name=Cw_clk2 m=1 value=2f}
C {devices/lab_pin.sym} 4900 -90 0 1 {name=l123 sig_type=std_logic lab=clk2}
C {devices/lab_pin.sym} 4900 -30 0 1 {name=l124 sig_type=std_logic lab=vss}
T {estimated wire, second stage clock} 5030 -75 0 0 0.2 0.2 {}
C {devices/capa.sym} 4900 60 0 0 {name=Cw_q2_b m=1 value=2f}
C {devices/lab_pin.sym} 4900 30 0 1 {name=l125 sig_type=std_logic lab=q2_b}
C {devices/lab_pin.sym} 4900 90 0 1 {name=l126 sig_type=std_logic lab=vss}
T {estimated wire, to the output buffer} 5030 45 0 0 0.2 0.2 {}
C {devices/capa.sym} 4900 180 0 0 {name=Cw_out_b m=1 value=2f}
C {devices/lab_pin.sym} 4900 150 0 1 {name=l127 sig_type=std_logic lab=out_b}
C {devices/lab_pin.sym} 4900 210 0 1 {name=l128 sig_type=std_logic lab=vss}
T {estimated wire, inside the output buffer} 5030 165 0 0 0.2 0.2 {}
