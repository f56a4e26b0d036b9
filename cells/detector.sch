v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bang-bang phase detector} 0 -260 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 -180 0 0 {name=p1 lab=ref}
C {devices/ipin.sym} 0 -150 0 0 {name=p2 lab=fb}
C {devices/opin.sym} 0 -120 0 0 {name=p3 lab=early}
C {devices/iopin.sym} 0 -90 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 0 -60 0 0 {name=p5 lab=vss}
T {input buffers} 340 -240 0 0 0.3 0.3 {}
T {ref and fb see the same buffer and the same loads behind it.} 340 -277 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -180 0 0 {name=Mpbuf_ref L=0.15 W=2 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -210 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -180 0 0 {name=l2 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l3 sig_type=std_logic lab=ref_b}
C {devices/lab_pin.sym} 420 -180 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {same on ref and fb, fanout near three} 530 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -60 0 0 {name=Mnbuf_ref L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -90 0 1 {name=l5 sig_type=std_logic lab=ref_b}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l6 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -60 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 60 0 0 {name=Mpbuf_fb L=0.15 W=2 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 60 0 0 {name=l10 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 420 90 0 1 {name=l11 sig_type=std_logic lab=fb_b}
C {devices/lab_pin.sym} 420 60 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 180 0 0 {name=Mnbuf_fb L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 150 0 1 {name=l13 sig_type=std_logic lab=fb_b}
C {devices/lab_pin.sym} 380 180 0 0 {name=l14 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 420 210 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 180 0 1 {name=l16 sig_type=std_logic lab=vss}
T {clock buffer and copy} 1240 -240 0 0 0.3 0.3 {}
T {The latch clock load sits on a buffer of its own. fb drives an unused copy of it.} 1240 -277 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -180 0 0 {name=Mpck_ref L=0.15 W=4 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -210 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 -180 0 0 {name=l18 sig_type=std_logic lab=ref_b}
C {devices/lab_pin.sym} 1320 -150 0 1 {name=l19 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1320 -180 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {sized for the latch and flop clock load} 1430 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -60 0 0 {name=Mnck_ref L=0.15 W=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -90 0 1 {name=l21 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1280 -60 0 0 {name=l22 sig_type=std_logic lab=ref_b}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 -60 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 60 0 0 {name=Mpck_fb L=0.15 W=4 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 60 0 0 {name=l26 sig_type=std_logic lab=fb_b}
C {devices/lab_pin.sym} 1320 90 0 1 {name=l27 sig_type=std_logic lab=clk_dummy}
C {devices/lab_pin.sym} 1320 60 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {copy on fb} 1430 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 180 0 0 {name=Mnck_fb L=0.15 W=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 150 0 1 {name=l29 sig_type=std_logic lab=clk_dummy}
C {devices/lab_pin.sym} 1280 180 0 0 {name=l30 sig_type=std_logic lab=fb_b}
C {devices/lab_pin.sym} 1320 210 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 180 0 1 {name=l32 sig_type=std_logic lab=vss}
T {data buffers} 2140 -240 0 0 0.3 0.3 {}
T {The latch compares fb with ref sent through the same three stages, not with a complement or a fixed level.
At zero skew both latch inputs move together, so the flip stays at zero skew at every corner
and the clock timing sets only the gain. Three stages let the latch clock lead the data edges.} 2140 -321 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -180 0 0 {name=Mpd1_fb L=0.15 W=1.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -210 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2180 -180 0 0 {name=l34 sig_type=std_logic lab=fb_b}
C {devices/lab_pin.sym} 2220 -150 0 1 {name=l35 sig_type=std_logic lab=fb_d1}
C {devices/lab_pin.sym} 2220 -180 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {fb level into the latch} 2330 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -60 0 0 {name=Mnd1_fb L=0.15 W=0.75 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -90 0 1 {name=l37 sig_type=std_logic lab=fb_d1}
C {devices/lab_pin.sym} 2180 -60 0 0 {name=l38 sig_type=std_logic lab=fb_b}
C {devices/lab_pin.sym} 2220 -30 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 -60 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 60 0 0 {name=Mpd2_fb L=0.15 W=1.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 30 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2180 60 0 0 {name=l42 sig_type=std_logic lab=fb_d1}
C {devices/lab_pin.sym} 2220 90 0 1 {name=l43 sig_type=std_logic lab=fb_d2}
C {devices/lab_pin.sym} 2220 60 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 180 0 0 {name=Mnd2_fb L=0.15 W=0.75 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 150 0 1 {name=l45 sig_type=std_logic lab=fb_d2}
C {devices/lab_pin.sym} 2180 180 0 0 {name=l46 sig_type=std_logic lab=fb_d1}
C {devices/lab_pin.sym} 2220 210 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 180 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 300 0 0 {name=Mpd3_fb L=0.15 W=2 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 270 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2180 300 0 0 {name=l50 sig_type=std_logic lab=fb_d2}
C {devices/lab_pin.sym} 2220 330 0 1 {name=l51 sig_type=std_logic lab=in_fb}
C {devices/lab_pin.sym} 2220 300 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {drives the latch input} 2330 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 420 0 0 {name=Mnd3_fb L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 390 0 1 {name=l53 sig_type=std_logic lab=in_fb}
C {devices/lab_pin.sym} 2180 420 0 0 {name=l54 sig_type=std_logic lab=fb_d2}
C {devices/lab_pin.sym} 2220 450 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 420 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 540 0 0 {name=Mpd1_ref L=0.15 W=1.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 510 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2180 540 0 0 {name=l58 sig_type=std_logic lab=ref_b}
C {devices/lab_pin.sym} 2220 570 0 1 {name=l59 sig_type=std_logic lab=ref_d1}
C {devices/lab_pin.sym} 2220 540 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {ref edge as the reference, same stages} 2330 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 660 0 0 {name=Mnd1_ref L=0.15 W=0.75 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 630 0 1 {name=l61 sig_type=std_logic lab=ref_d1}
C {devices/lab_pin.sym} 2180 660 0 0 {name=l62 sig_type=std_logic lab=ref_b}
C {devices/lab_pin.sym} 2220 690 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 660 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 780 0 0 {name=Mpd2_ref L=0.15 W=1.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 750 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2180 780 0 0 {name=l66 sig_type=std_logic lab=ref_d1}
C {devices/lab_pin.sym} 2220 810 0 1 {name=l67 sig_type=std_logic lab=ref_d2}
C {devices/lab_pin.sym} 2220 780 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 900 0 0 {name=Mnd2_ref L=0.15 W=0.75 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 870 0 1 {name=l69 sig_type=std_logic lab=ref_d2}
C {devices/lab_pin.sym} 2180 900 0 0 {name=l70 sig_type=std_logic lab=ref_d1}
C {devices/lab_pin.sym} 2220 930 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 900 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1020 0 0 {name=Mpd3_ref L=0.15 W=2 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 990 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2180 1020 0 0 {name=l74 sig_type=std_logic lab=ref_d2}
C {devices/lab_pin.sym} 2220 1050 0 1 {name=l75 sig_type=std_logic lab=in_ref}
C {devices/lab_pin.sym} 2220 1020 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {drives the latch input} 2330 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1140 0 0 {name=Mnd3_ref L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 1110 0 1 {name=l77 sig_type=std_logic lab=in_ref}
C {devices/lab_pin.sym} 2180 1140 0 0 {name=l78 sig_type=std_logic lab=ref_d2}
C {devices/lab_pin.sym} 2220 1170 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 1140 0 1 {name=l80 sig_type=std_logic lab=vss}
T {StrongARM latch} 3040 -240 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3100 -180 0 0 {name=Mtail L=0.15 W=3 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3120 -210 0 1 {name=l81 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 3080 -180 0 0 {name=l82 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 3120 -150 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3120 -180 0 1 {name=l84 sig_type=std_logic lab=vss}
T {lvt and wide, fast start of evaluation} 3230 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3100 -60 0 0 {name=Minp L=0.3 W=1 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3120 -90 0 1 {name=l85 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 3080 -60 0 0 {name=l86 sig_type=std_logic lab=in_fb}
C {devices/lab_pin.sym} 3120 -30 0 1 {name=l87 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 3120 -60 0 1 {name=l88 sig_type=std_logic lab=vss}
T {twice minimum L for matching} 3230 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3100 60 0 0 {name=Minn L=0.3 W=1 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3120 30 0 1 {name=l89 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 3080 60 0 0 {name=l90 sig_type=std_logic lab=in_ref}
C {devices/lab_pin.sym} 3120 90 0 1 {name=l91 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 3120 60 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3100 180 0 0 {name=Mxnp L=0.15 W=1.5 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3120 150 0 1 {name=l93 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 3080 180 0 0 {name=l94 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 3120 210 0 1 {name=l95 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 3120 180 0 1 {name=l96 sig_type=std_logic lab=vss}
T {lvt, regeneration speed} 3230 165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3100 300 0 0 {name=Mxnn L=0.15 W=1.5 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3120 270 0 1 {name=l97 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 3080 300 0 0 {name=l98 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 3120 330 0 1 {name=l99 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 3120 300 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3100 420 0 0 {name=Mxpp L=0.15 W=1.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 390 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3080 420 0 0 {name=l102 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 3120 450 0 1 {name=l103 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 3120 420 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {as wide as the nfets} 3230 405 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 540 0 0 {name=Mxpn L=0.15 W=1.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 510 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3080 540 0 0 {name=l106 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 3120 570 0 1 {name=l107 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 3120 540 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3100 660 0 0 {name=Mrlp L=0.15 W=0.6 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 630 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3080 660 0 0 {name=l110 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 3120 690 0 1 {name=l111 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 3120 660 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {precharge, small for a light clock load} 3230 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 780 0 0 {name=Mrln L=0.15 W=0.6 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 750 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3080 780 0 0 {name=l114 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 3120 810 0 1 {name=l115 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 3120 780 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3100 900 0 0 {name=Mrxp L=0.15 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 870 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3080 900 0 0 {name=l118 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 3120 930 0 1 {name=l119 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 3120 900 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3100 1020 0 0 {name=Mrxn L=0.15 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 990 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3080 1020 0 0 {name=l122 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 3120 1050 0 1 {name=l123 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 3120 1020 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {regeneration after the inputs} 3940 -240 0 0 0.3 0.3 {}
T {A branch whose input falls during evaluation cannot pull its node further down.
A second nfet pair, switched on a little after the clock, finishes the decision without the inputs.} 3940 -299 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -180 0 0 {name=Mpkd1 L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 -210 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3980 -180 0 0 {name=l126 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 4020 -150 0 1 {name=l127 sig_type=std_logic lab=clk_late_b}
C {devices/lab_pin.sym} 4020 -180 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {delay, minimum} 4130 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 -60 0 0 {name=Mnkd1 L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 -90 0 1 {name=l129 sig_type=std_logic lab=clk_late_b}
C {devices/lab_pin.sym} 3980 -60 0 0 {name=l130 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 4020 -30 0 1 {name=l131 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4020 -60 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4000 60 0 0 {name=Mpkd2 L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 30 0 1 {name=l133 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3980 60 0 0 {name=l134 sig_type=std_logic lab=clk_late_b}
C {devices/lab_pin.sym} 4020 90 0 1 {name=l135 sig_type=std_logic lab=clk_late}
C {devices/lab_pin.sym} 4020 60 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4000 180 0 0 {name=Mnkd2 L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 150 0 1 {name=l137 sig_type=std_logic lab=clk_late}
C {devices/lab_pin.sym} 3980 180 0 0 {name=l138 sig_type=std_logic lab=clk_late_b}
C {devices/lab_pin.sym} 4020 210 0 1 {name=l139 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4020 180 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4000 300 0 0 {name=Mkp L=0.15 W=0.84 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4020 270 0 1 {name=l141 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 3980 300 0 0 {name=l142 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 4020 330 0 1 {name=l143 sig_type=std_logic lab=kp}
C {devices/lab_pin.sym} 4020 300 0 1 {name=l144 sig_type=std_logic lab=vss}
T {lvt, smaller than the upper pair, it only finishes the decision} 4130 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4000 420 0 0 {name=Mkp_foot L=0.15 W=0.84 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4020 390 0 1 {name=l145 sig_type=std_logic lab=kp}
C {devices/lab_pin.sym} 3980 420 0 0 {name=l146 sig_type=std_logic lab=clk_late}
C {devices/lab_pin.sym} 4020 450 0 1 {name=l147 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4020 420 0 1 {name=l148 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4000 540 0 0 {name=Mkn L=0.15 W=0.84 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4020 510 0 1 {name=l149 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 3980 540 0 0 {name=l150 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 4020 570 0 1 {name=l151 sig_type=std_logic lab=kn}
C {devices/lab_pin.sym} 4020 540 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4000 660 0 0 {name=Mkn_foot L=0.15 W=0.84 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4020 630 0 1 {name=l153 sig_type=std_logic lab=kn}
C {devices/lab_pin.sym} 3980 660 0 0 {name=l154 sig_type=std_logic lab=clk_late}
C {devices/lab_pin.sym} 4020 690 0 1 {name=l155 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4020 660 0 1 {name=l156 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4000 780 0 0 {name=Mrkp L=0.15 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 750 0 1 {name=l157 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3980 780 0 0 {name=l158 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 4020 810 0 1 {name=l159 sig_type=std_logic lab=kp}
C {devices/lab_pin.sym} 4020 780 0 1 {name=l160 sig_type=std_logic lab=vdd}
T {precharge, removes memory of the last decision} 4130 765 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 900 0 0 {name=Mrkn L=0.15 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 870 0 1 {name=l161 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3980 900 0 0 {name=l162 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 4020 930 0 1 {name=l163 sig_type=std_logic lab=kn}
C {devices/lab_pin.sym} 4020 900 0 1 {name=l164 sig_type=std_logic lab=vdd}
T {latch clock load copy} 4840 -240 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4900 -180 0 0 {name=Mtail_dummy L=0.15 W=3 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4920 -210 0 1 {name=l165 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4880 -180 0 0 {name=l166 sig_type=std_logic lab=clk_dummy}
C {devices/lab_pin.sym} 4920 -150 0 1 {name=l167 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4920 -180 0 1 {name=l168 sig_type=std_logic lab=vss}
T {gate load copies, same sizes} 5030 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4900 -60 0 0 {name=Mpre_dummy0 L=0.15 W=0.6 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4920 -90 0 1 {name=l169 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4880 -60 0 0 {name=l170 sig_type=std_logic lab=clk_dummy}
C {devices/lab_pin.sym} 4920 -30 0 1 {name=l171 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4920 -60 0 1 {name=l172 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4900 60 0 0 {name=Mpre_dummy1 L=0.15 W=0.6 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4920 30 0 1 {name=l173 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4880 60 0 0 {name=l174 sig_type=std_logic lab=clk_dummy}
C {devices/lab_pin.sym} 4920 90 0 1 {name=l175 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4920 60 0 1 {name=l176 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4900 180 0 0 {name=Mpre_dummy2 L=0.15 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4920 150 0 1 {name=l177 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4880 180 0 0 {name=l178 sig_type=std_logic lab=clk_dummy}
C {devices/lab_pin.sym} 4920 210 0 1 {name=l179 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4920 180 0 1 {name=l180 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4900 300 0 0 {name=Mpre_dummy3 L=0.15 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4920 270 0 1 {name=l181 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4880 300 0 0 {name=l182 sig_type=std_logic lab=clk_dummy}
C {devices/lab_pin.sym} 4920 330 0 1 {name=l183 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4920 300 0 1 {name=l184 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4900 420 0 0 {name=Mpre_dummy4 L=0.15 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4920 390 0 1 {name=l185 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4880 420 0 0 {name=l186 sig_type=std_logic lab=clk_dummy}
C {devices/lab_pin.sym} 4920 450 0 1 {name=l187 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4920 420 0 1 {name=l188 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4900 540 0 0 {name=Mpre_dummy5 L=0.15 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4920 510 0 1 {name=l189 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4880 540 0 0 {name=l190 sig_type=std_logic lab=clk_dummy}
C {devices/lab_pin.sym} 4920 570 0 1 {name=l191 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4920 540 0 1 {name=l192 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4900 660 0 0 {name=Mpfck_dummy L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4920 630 0 1 {name=l193 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4880 660 0 0 {name=l194 sig_type=std_logic lab=clk_dummy}
C {devices/lab_pin.sym} 4920 690 0 1 {name=l195 sig_type=std_logic lab=fck_dummy}
C {devices/lab_pin.sym} 4920 660 0 1 {name=l196 sig_type=std_logic lab=vdd}
T {flop clock inverter copy} 5030 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4900 780 0 0 {name=Mnfck_dummy L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4920 750 0 1 {name=l197 sig_type=std_logic lab=fck_dummy}
C {devices/lab_pin.sym} 4880 780 0 0 {name=l198 sig_type=std_logic lab=clk_dummy}
C {devices/lab_pin.sym} 4920 810 0 1 {name=l199 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4920 780 0 1 {name=l200 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4900 900 0 0 {name=Mpkd1_dummy L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4920 870 0 1 {name=l201 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4880 900 0 0 {name=l202 sig_type=std_logic lab=clk_dummy}
C {devices/lab_pin.sym} 4920 930 0 1 {name=l203 sig_type=std_logic lab=clk_late_dummy}
C {devices/lab_pin.sym} 4920 900 0 1 {name=l204 sig_type=std_logic lab=vdd}
T {delay inverter copy} 5030 885 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4900 1020 0 0 {name=Mnkd1_dummy L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4920 990 0 1 {name=l205 sig_type=std_logic lab=clk_late_dummy}
C {devices/lab_pin.sym} 4880 1020 0 0 {name=l206 sig_type=std_logic lab=clk_dummy}
C {devices/lab_pin.sym} 4920 1050 0 1 {name=l207 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4920 1020 0 1 {name=l208 sig_type=std_logic lab=vss}
T {SR latch} 5740 -240 0 0 0.3 0.3 {}
T {Inverters give lp and ln the same load after every precharge.
A NAND latch on lp and ln loaded them by its state and biased the next decision.} 5740 -299 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5800 -180 0 0 {name=Mphp L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5820 -210 0 1 {name=l209 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5780 -180 0 0 {name=l210 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 5820 -150 0 1 {name=l211 sig_type=std_logic lab=set_fb}
C {devices/lab_pin.sym} 5820 -180 0 1 {name=l212 sig_type=std_logic lab=vdd}
T {minimum, light load on the latch} 5930 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5800 -60 0 0 {name=Mnhp L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5820 -90 0 1 {name=l213 sig_type=std_logic lab=set_fb}
C {devices/lab_pin.sym} 5780 -60 0 0 {name=l214 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 5820 -30 0 1 {name=l215 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5820 -60 0 1 {name=l216 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5800 60 0 0 {name=Mphn L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5820 30 0 1 {name=l217 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5780 60 0 0 {name=l218 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 5820 90 0 1 {name=l219 sig_type=std_logic lab=set_ref}
C {devices/lab_pin.sym} 5820 60 0 1 {name=l220 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5800 180 0 0 {name=Mnhn L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5820 150 0 1 {name=l221 sig_type=std_logic lab=set_ref}
C {devices/lab_pin.sym} 5780 180 0 0 {name=l222 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 5820 210 0 1 {name=l223 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5820 180 0 1 {name=l224 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5800 300 0 0 {name=Msp1 L=0.15 W=1.26 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5820 270 0 1 {name=l225 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5780 300 0 0 {name=l226 sig_type=std_logic lab=set_ref}
C {devices/lab_pin.sym} 5820 330 0 1 {name=l227 sig_type=std_logic lab=sq}
C {devices/lab_pin.sym} 5820 300 0 1 {name=l228 sig_type=std_logic lab=vdd}
T {NOR pair, series pfets three times wider} 5930 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5800 420 0 0 {name=Msp2 L=0.15 W=1.26 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5820 390 0 1 {name=l229 sig_type=std_logic lab=sq}
C {devices/lab_pin.sym} 5780 420 0 0 {name=l230 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 5820 450 0 1 {name=l231 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 5820 420 0 1 {name=l232 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5800 540 0 0 {name=Msn1 L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5820 510 0 1 {name=l233 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 5780 540 0 0 {name=l234 sig_type=std_logic lab=set_ref}
C {devices/lab_pin.sym} 5820 570 0 1 {name=l235 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5820 540 0 1 {name=l236 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5800 660 0 0 {name=Msn2 L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5820 630 0 1 {name=l237 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 5780 660 0 0 {name=l238 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 5820 690 0 1 {name=l239 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5820 660 0 1 {name=l240 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5800 780 0 0 {name=Msp3 L=0.15 W=1.26 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5820 750 0 1 {name=l241 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5780 780 0 0 {name=l242 sig_type=std_logic lab=set_fb}
C {devices/lab_pin.sym} 5820 810 0 1 {name=l243 sig_type=std_logic lab=sqb}
C {devices/lab_pin.sym} 5820 780 0 1 {name=l244 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 5800 900 0 0 {name=Msp4 L=0.15 W=1.26 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5820 870 0 1 {name=l245 sig_type=std_logic lab=sqb}
C {devices/lab_pin.sym} 5780 900 0 0 {name=l246 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 5820 930 0 1 {name=l247 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 5820 900 0 1 {name=l248 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5800 1020 0 0 {name=Msn3 L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5820 990 0 1 {name=l249 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 5780 1020 0 0 {name=l250 sig_type=std_logic lab=set_fb}
C {devices/lab_pin.sym} 5820 1050 0 1 {name=l251 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5820 1020 0 1 {name=l252 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5800 1140 0 0 {name=Msn4 L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5820 1110 0 1 {name=l253 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 5780 1140 0 0 {name=l254 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 5820 1170 0 1 {name=l255 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5820 1140 0 1 {name=l256 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5800 1260 0 0 {name=Mqb_dummy_p L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5820 1230 0 1 {name=l257 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5780 1260 0 0 {name=l258 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 5820 1290 0 1 {name=l259 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5820 1260 0 1 {name=l260 sig_type=std_logic lab=vdd}
T {matches the flop input on q} 5930 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5800 1380 0 0 {name=Mqb_dummy_n L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5820 1350 0 1 {name=l261 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5780 1380 0 0 {name=l262 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 5820 1410 0 1 {name=l263 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5820 1380 0 1 {name=l264 sig_type=std_logic lab=vss}
T {retiming flop, rising ref edge} 6640 -240 0 0 0.3 0.3 {}
T {Static master-slave flop on the ref edge that fires the latch (the strobe clock's falling edge), so early
changes half a period away from the divider's edge. It takes the last decision while the latch makes the next,
and the latch's delay beyond the flop clock inverters is the hold margin.} 6640 -321 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6700 -180 0 0 {name=Mpfck L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6720 -210 0 1 {name=l265 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 6680 -180 0 0 {name=l266 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 6720 -150 0 1 {name=l267 sig_type=std_logic lab=fck_b}
C {devices/lab_pin.sym} 6720 -180 0 1 {name=l268 sig_type=std_logic lab=vdd}
T {local flop clock, minimum} 6830 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6700 -60 0 0 {name=Mnfck L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6720 -90 0 1 {name=l269 sig_type=std_logic lab=fck_b}
C {devices/lab_pin.sym} 6680 -60 0 0 {name=l270 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 6720 -30 0 1 {name=l271 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 6720 -60 0 1 {name=l272 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 6700 60 0 0 {name=Mpfck2 L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6720 30 0 1 {name=l273 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 6680 60 0 0 {name=l274 sig_type=std_logic lab=fck_b}
C {devices/lab_pin.sym} 6720 90 0 1 {name=l275 sig_type=std_logic lab=fck}
C {devices/lab_pin.sym} 6720 60 0 1 {name=l276 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 6700 180 0 0 {name=Mnfck2 L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6720 150 0 1 {name=l277 sig_type=std_logic lab=fck}
C {devices/lab_pin.sym} 6680 180 0 0 {name=l278 sig_type=std_logic lab=fck_b}
C {devices/lab_pin.sym} 6720 210 0 1 {name=l279 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 6720 180 0 1 {name=l280 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 6700 300 0 0 {name=Mpm_a L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6720 270 0 1 {name=l281 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 6680 300 0 0 {name=l282 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 6720 330 0 1 {name=l283 sig_type=std_logic lab=m_ps}
C {devices/lab_pin.sym} 6720 300 0 1 {name=l284 sig_type=std_logic lab=vdd}
T {master, open while ref is low, minimum} 6830 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6700 420 0 0 {name=Mpm_c L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6720 390 0 1 {name=l285 sig_type=std_logic lab=m_ps}
C {devices/lab_pin.sym} 6680 420 0 0 {name=l286 sig_type=std_logic lab=fck}
C {devices/lab_pin.sym} 6720 450 0 1 {name=l287 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 6720 420 0 1 {name=l288 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 6700 540 0 0 {name=Mnm_c L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6720 510 0 1 {name=l289 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 6680 540 0 0 {name=l290 sig_type=std_logic lab=fck_b}
C {devices/lab_pin.sym} 6720 570 0 1 {name=l291 sig_type=std_logic lab=m_ns}
C {devices/lab_pin.sym} 6720 540 0 1 {name=l292 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 6700 660 0 0 {name=Mnm_a L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6720 630 0 1 {name=l293 sig_type=std_logic lab=m_ns}
C {devices/lab_pin.sym} 6680 660 0 0 {name=l294 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 6720 690 0 1 {name=l295 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 6720 660 0 1 {name=l296 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 6700 780 0 0 {name=Mpm2 L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6720 750 0 1 {name=l297 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 6680 780 0 0 {name=l298 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 6720 810 0 1 {name=l299 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 6720 780 0 1 {name=l300 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 6700 900 0 0 {name=Mnm2 L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6720 870 0 1 {name=l301 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 6680 900 0 0 {name=l302 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 6720 930 0 1 {name=l303 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 6720 900 0 1 {name=l304 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 6700 1020 0 0 {name=Mpmk_a L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6720 990 0 1 {name=l305 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 6680 1020 0 0 {name=l306 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 6720 1050 0 1 {name=l307 sig_type=std_logic lab=mk_ps}
C {devices/lab_pin.sym} 6720 1020 0 1 {name=l308 sig_type=std_logic lab=vdd}
T {master keeper} 6830 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6700 1140 0 0 {name=Mpmk_c L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6720 1110 0 1 {name=l309 sig_type=std_logic lab=mk_ps}
C {devices/lab_pin.sym} 6680 1140 0 0 {name=l310 sig_type=std_logic lab=fck_b}
C {devices/lab_pin.sym} 6720 1170 0 1 {name=l311 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 6720 1140 0 1 {name=l312 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 6700 1260 0 0 {name=Mnmk_c L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6720 1230 0 1 {name=l313 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 6680 1260 0 0 {name=l314 sig_type=std_logic lab=fck}
C {devices/lab_pin.sym} 6720 1290 0 1 {name=l315 sig_type=std_logic lab=mk_ns}
C {devices/lab_pin.sym} 6720 1260 0 1 {name=l316 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 6700 1380 0 0 {name=Mnmk_a L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6720 1350 0 1 {name=l317 sig_type=std_logic lab=mk_ns}
C {devices/lab_pin.sym} 6680 1380 0 0 {name=l318 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 6720 1410 0 1 {name=l319 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 6720 1380 0 1 {name=l320 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 6700 1500 0 0 {name=Mps_a L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6720 1470 0 1 {name=l321 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 6680 1500 0 0 {name=l322 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 6720 1530 0 1 {name=l323 sig_type=std_logic lab=s_ps}
C {devices/lab_pin.sym} 6720 1500 0 1 {name=l324 sig_type=std_logic lab=vdd}
T {slave, open while ref is high} 6830 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6700 1620 0 0 {name=Mps_c L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6720 1590 0 1 {name=l325 sig_type=std_logic lab=s_ps}
C {devices/lab_pin.sym} 6680 1620 0 0 {name=l326 sig_type=std_logic lab=fck_b}
C {devices/lab_pin.sym} 6720 1650 0 1 {name=l327 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 6720 1620 0 1 {name=l328 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 6700 1740 0 0 {name=Mns_c L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6720 1710 0 1 {name=l329 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 6680 1740 0 0 {name=l330 sig_type=std_logic lab=fck}
C {devices/lab_pin.sym} 6720 1770 0 1 {name=l331 sig_type=std_logic lab=s_ns}
C {devices/lab_pin.sym} 6720 1740 0 1 {name=l332 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 6700 1860 0 0 {name=Mns_a L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6720 1830 0 1 {name=l333 sig_type=std_logic lab=s_ns}
C {devices/lab_pin.sym} 6680 1860 0 0 {name=l334 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 6720 1890 0 1 {name=l335 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 6720 1860 0 1 {name=l336 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 6700 1980 0 0 {name=Mps2 L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6720 1950 0 1 {name=l337 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 6680 1980 0 0 {name=l338 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 6720 2010 0 1 {name=l339 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 6720 1980 0 1 {name=l340 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 6700 2100 0 0 {name=Mns2 L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6720 2070 0 1 {name=l341 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 6680 2100 0 0 {name=l342 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 6720 2130 0 1 {name=l343 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 6720 2100 0 1 {name=l344 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 6700 2220 0 0 {name=Mpsk_a L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6720 2190 0 1 {name=l345 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 6680 2220 0 0 {name=l346 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 6720 2250 0 1 {name=l347 sig_type=std_logic lab=sk_ps}
C {devices/lab_pin.sym} 6720 2220 0 1 {name=l348 sig_type=std_logic lab=vdd}
T {slave keeper} 6830 2205 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6700 2340 0 0 {name=Mpsk_c L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6720 2310 0 1 {name=l349 sig_type=std_logic lab=sk_ps}
C {devices/lab_pin.sym} 6680 2340 0 0 {name=l350 sig_type=std_logic lab=fck}
C {devices/lab_pin.sym} 6720 2370 0 1 {name=l351 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 6720 2340 0 1 {name=l352 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 6700 2460 0 0 {name=Mnsk_c L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6720 2430 0 1 {name=l353 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 6680 2460 0 0 {name=l354 sig_type=std_logic lab=fck_b}
C {devices/lab_pin.sym} 6720 2490 0 1 {name=l355 sig_type=std_logic lab=sk_ns}
C {devices/lab_pin.sym} 6720 2460 0 1 {name=l356 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 6700 2580 0 0 {name=Mnsk_a L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6720 2550 0 1 {name=l357 sig_type=std_logic lab=sk_ns}
C {devices/lab_pin.sym} 6680 2580 0 0 {name=l358 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 6720 2610 0 1 {name=l359 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 6720 2580 0 1 {name=l360 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 6700 2700 0 0 {name=Mpout L=0.15 W=1.3 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6720 2670 0 1 {name=l361 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 6680 2700 0 0 {name=l362 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 6720 2730 0 1 {name=l363 sig_type=std_logic lab=early}
C {devices/lab_pin.sym} 6720 2700 0 1 {name=l364 sig_type=std_logic lab=vdd}
T {drives the route to the logic} 6830 2685 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6700 2820 0 0 {name=Mnout L=0.15 W=0.65 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6720 2790 0 1 {name=l365 sig_type=std_logic lab=early}
C {devices/lab_pin.sym} 6680 2820 0 0 {name=l366 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 6720 2850 0 1 {name=l367 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 6720 2820 0 1 {name=l368 sig_type=std_logic lab=vss}
T {wire loads, estimates} 7540 -240 0 0 0.3 0.3 {}
C {devices/capa.sym} 7600 -180 0 0 {name=Cw_ref_b m=1 value=2f}
C {devices/lab_pin.sym} 7600 -210 0 1 {name=l369 sig_type=std_logic lab=ref_b}
C {devices/lab_pin.sym} 7600 -150 0 1 {name=l370 sig_type=std_logic lab=vss}
T {estimated wire, buffer to the clock and data stages} 7730 -195 0 0 0.2 0.2 {}
C {devices/capa.sym} 7600 -60 0 0 {name=Cw_fb_b m=1 value=2f}
C {devices/lab_pin.sym} 7600 -90 0 1 {name=l371 sig_type=std_logic lab=fb_b}
C {devices/lab_pin.sym} 7600 -30 0 1 {name=l372 sig_type=std_logic lab=vss}
C {devices/capa.sym} 7600 60 0 0 {name=Cw_clk m=1 value=3f}
C {devices/lab_pin.sym} 7600 30 0 1 {name=l373 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 7600 90 0 1 {name=l374 sig_type=std_logic lab=vss}
T {estimated wire, clock across the latch and flop} 7730 45 0 0 0.2 0.2 {}
C {devices/capa.sym} 7600 180 0 0 {name=Cw_clk_dummy m=1 value=3f}
C {devices/lab_pin.sym} 7600 150 0 1 {name=l375 sig_type=std_logic lab=clk_dummy}
C {devices/lab_pin.sym} 7600 210 0 1 {name=l376 sig_type=std_logic lab=vss}
C {devices/capa.sym} 7600 300 0 0 {name=Cw_in_fb m=1 value=1.5f}
C {devices/lab_pin.sym} 7600 270 0 1 {name=l377 sig_type=std_logic lab=in_fb}
C {devices/lab_pin.sym} 7600 330 0 1 {name=l378 sig_type=std_logic lab=vss}
T {estimated wire, data into the latch} 7730 285 0 0 0.2 0.2 {}
C {devices/capa.sym} 7600 420 0 0 {name=Cw_in_ref m=1 value=1.5f}
C {devices/lab_pin.sym} 7600 390 0 1 {name=l379 sig_type=std_logic lab=in_ref}
C {devices/lab_pin.sym} 7600 450 0 1 {name=l380 sig_type=std_logic lab=vss}
C {devices/capa.sym} 7600 540 0 0 {name=Cw_lp m=1 value=1f}
C {devices/lab_pin.sym} 7600 510 0 1 {name=l381 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 7600 570 0 1 {name=l382 sig_type=std_logic lab=vss}
T {estimated wire, latch to SR latch} 7730 525 0 0 0.2 0.2 {}
C {devices/capa.sym} 7600 660 0 0 {name=Cw_ln m=1 value=1f}
C {devices/lab_pin.sym} 7600 630 0 1 {name=l383 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 7600 690 0 1 {name=l384 sig_type=std_logic lab=vss}
C {devices/capa.sym} 7600 780 0 0 {name=Cw_q m=1 value=2f}
C {devices/lab_pin.sym} 7600 750 0 1 {name=l385 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 7600 810 0 1 {name=l386 sig_type=std_logic lab=vss}
T {estimated wire, SR latch to flop} 7730 765 0 0 0.2 0.2 {}
