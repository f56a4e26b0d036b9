v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -400 -270 0 0 {name=p2 lab=enable}
C {devices/ipin.sym} -400 -240 0 0 {name=p3 lab=alt}
C {devices/ipin.sym} -400 -210 0 0 {name=p4 lab=alt_enable}
C {devices/opin.sym} -300 -300 0 0 {name=p5 lab=out}
C {devices/iopin.sym} -300 -270 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 -240 0 0 {name=p7 lab=vss}
T {Input stage: two clocked inverters on one output, out = not((in and enable) or (alt and alt_enable))} 0 -620 0 0 0.3 0.3 {}
T {enable is the strobe gate in the slave and tied high in the master. The second leg is off except in a sweep,} 0 -590 0 0 0.2 0.2 {}
T {where the slave takes segment 3's output on alt and fb's copy takes the slave's output. At most one leg is on.} 0 -570 0 0 0.2 0.2 {}
T {Each leg's enable devices sit at out, so an off leg cuts its data device and inner node off from out and its} 0 -550 0 0 0.2 0.2 {}
T {input may toggle without moving the other leg's delay. In an AOI22 tried first, the off leg's input} 0 -530 0 0 0.2 0.2 {}
T {moved the rising output by 15 ps at tt with 10 fF on out.} 0 -510 0 0 0.2 0.2 {}
T {The enable devices sit at out, and a leg's inner nodes are never left to float. In the on leg MNT1 ties x1 to y1,} 800 -560 0 0 0.2 0.2 {}
T {which MN1 takes to ground, and MPT1 takes y1 up to out's level, so with the input still high or low neither node} 800 -540 0 0 0.2 0.2 {}
T {drifts and the first edge of a burst has the steady delay. In the off leg MPH1 holds x1 at vdd. Tying x1 to} 800 -520 0 0 0.2 0.2 {}
T {ground through the input instead sped the fall and slowed the rise, 12 to 26 ps of segment rise less fall.} 800 -500 0 0 0.2 0.2 {}
T {enable inverters} 0 -470 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MPE1 L=0.15 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 lab=enable}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l3 lab=enable_n}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdd}
T {minimum, static between reads} 90 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -280 0 0 {name=MNE1 L=0.15 W=0.42 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -310 0 1 {name=l5 lab=enable_n}
C {devices/lab_pin.sym} -20 -280 0 0 {name=l6 lab=enable}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l8 lab=vss}
T {minimum} 90 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=MPE2 L=0.15 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -430 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l10 lab=alt_enable}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l11 lab=alt_enable_n}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l12 lab=vdd}
T {minimum, static} 890 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -280 0 0 {name=MNE2 L=0.15 W=0.42 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -310 0 1 {name=l13 lab=alt_enable_n}
C {devices/lab_pin.sym} 780 -280 0 0 {name=l14 lab=alt_enable}
C {devices/lab_pin.sym} 820 -250 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 820 -280 0 1 {name=l16 lab=vss}
T {minimum} 890 -290 0 0 0.2 0.2 {}
T {first leg} 0 -170 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MP1 L=0.15 W=5.91 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l18 lab=in}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l19 lab=x1}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l20 lab=vdd}
T {5.91 um, narrower with the output stage's pfet: the ff to ss spread of rise less fall tracks plain pfet width} 90 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 20 0 0 {name=MP2 L=0.15 W=6.9 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l21 lab=x1}
C {devices/lab_pin.sym} -20 20 0 0 {name=l22 lab=enable_n}
C {devices/lab_pin.sym} 20 50 0 1 {name=l23 lab=out}
C {devices/lab_pin.sym} 20 20 0 1 {name=l24 lab=vdd}
T {at out, wider than MP1 to keep the stack fast} 90 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 140 0 0 {name=MN2 L=0.15 W=2.1 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 110 0 1 {name=l25 lab=out}
C {devices/lab_pin.sym} -20 140 0 0 {name=l26 lab=enable}
C {devices/lab_pin.sym} 20 170 0 1 {name=l27 lab=y1}
C {devices/lab_pin.sym} 20 140 0 1 {name=l28 lab=vss}
T {at out, as MP2} 90 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 260 0 0 {name=MN1 L=0.15 W=1.89 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l29 lab=y1}
C {devices/lab_pin.sym} -20 260 0 0 {name=l30 lab=in}
C {devices/lab_pin.sym} 20 290 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 20 260 0 1 {name=l32 lab=vss}
T {lvt for the fixed path's speed, 1.89 um from the five-corner fit} 90 250 0 0 0.2 0.2 {}
T {second leg} 800 -170 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=MP3 L=0.15 W=5.91 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l34 lab=alt}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l35 lab=x2}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l36 lab=vdd}
T {equal to MP1, so a selected leg has the first leg's delay} 890 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 20 0 0 {name=MP4 L=0.15 W=6.9 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -10 0 1 {name=l37 lab=x2}
C {devices/lab_pin.sym} 780 20 0 0 {name=l38 lab=alt_enable_n}
C {devices/lab_pin.sym} 820 50 0 1 {name=l39 lab=out}
C {devices/lab_pin.sym} 820 20 0 1 {name=l40 lab=vdd}
T {equal to MP2} 890 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 140 0 0 {name=MN4 L=0.15 W=2.1 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 110 0 1 {name=l41 lab=out}
C {devices/lab_pin.sym} 780 140 0 0 {name=l42 lab=alt_enable}
C {devices/lab_pin.sym} 820 170 0 1 {name=l43 lab=y2}
C {devices/lab_pin.sym} 820 140 0 1 {name=l44 lab=vss}
T {equal to MN2} 890 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 260 0 0 {name=MN3 L=0.15 W=1.89 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 230 0 1 {name=l45 lab=y2}
C {devices/lab_pin.sym} 780 260 0 0 {name=l46 lab=alt}
C {devices/lab_pin.sym} 820 290 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 820 260 0 1 {name=l48 lab=vss}
T {equal to MN1} 890 250 0 0 0.2 0.2 {}
T {rest high with both legs off} 1600 -170 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -100 0 0 {name=MPR1 L=0.15 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -130 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l50 lab=rest_n}
C {devices/lab_pin.sym} 1620 -70 0 1 {name=l51 lab=out}
C {devices/lab_pin.sym} 1620 -100 0 1 {name=l52 lab=vdd}
T {minimum, holds a static level; one drain on out whichever leg is on, and no inner node} 1690 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -100 0 0 {name=MPR2 L=0.15 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -130 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1980 -100 0 0 {name=l54 lab=enable_n}
C {devices/lab_pin.sym} 2020 -70 0 1 {name=l55 lab=rest_n}
C {devices/lab_pin.sym} 2020 -100 0 1 {name=l56 lab=vdd}
T {NAND of the enable inverses, minimum, static} 2090 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 20 0 0 {name=MPR3 L=0.15 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -10 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1980 20 0 0 {name=l58 lab=alt_enable_n}
C {devices/lab_pin.sym} 2020 50 0 1 {name=l59 lab=rest_n}
C {devices/lab_pin.sym} 2020 20 0 1 {name=l60 lab=vdd}
T {minimum} 2090 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 140 0 0 {name=MNR1 L=0.15 W=0.42 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 110 0 1 {name=l61 lab=rest_n}
C {devices/lab_pin.sym} 1980 140 0 0 {name=l62 lab=enable_n}
C {devices/lab_pin.sym} 2020 170 0 1 {name=l63 lab=rest_m}
C {devices/lab_pin.sym} 2020 140 0 1 {name=l64 lab=vss}
T {minimum} 2090 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 260 0 0 {name=MNR2 L=0.15 W=0.42 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 230 0 1 {name=l65 lab=rest_m}
C {devices/lab_pin.sym} 1980 260 0 0 {name=l66 lab=alt_enable_n}
C {devices/lab_pin.sym} 2020 290 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 2020 260 0 1 {name=l68 lab=vss}
T {minimum} 2090 250 0 0 0.2 0.2 {}
T {partners of the enable nfets} 400 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 140 0 0 {name=MPT1 L=0.15 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 110 0 1 {name=l69 lab=y1}
C {devices/lab_pin.sym} 380 140 0 0 {name=l70 lab=enable_n}
C {devices/lab_pin.sym} 420 170 0 1 {name=l71 lab=out}
C {devices/lab_pin.sym} 420 140 0 1 {name=l72 lab=vdd}
T {beside MN2, lifts y1 the last threshold up to out; minimum, adds little to out} 490 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 140 0 0 {name=MPT2 L=0.15 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 110 0 1 {name=l77 lab=y2}
C {devices/lab_pin.sym} 1180 140 0 0 {name=l78 lab=alt_enable_n}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l79 lab=out}
C {devices/lab_pin.sym} 1220 140 0 1 {name=l80 lab=vdd}
T {equal to MPT1} 1290 130 0 0 0.2 0.2 {}
T {ties and holders of x1 and x2} 400 -170 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 260 0 0 {name=MNT1 L=0.15 W=0.42 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 230 0 1 {name=l81 lab=x1}
C {devices/lab_pin.sym} 380 260 0 0 {name=l82 lab=enable}
C {devices/lab_pin.sym} 420 290 0 1 {name=l83 lab=y1}
C {devices/lab_pin.sym} 420 260 0 1 {name=l84 lab=vss}
T {minimum; at 0.22 um long it lowered the segment's rise less fall by 1.0 to 1.7 ps, most at slow and cold} 490 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 260 0 0 {name=MNT2 L=0.15 W=0.42 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l85 lab=x2}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l86 lab=alt_enable}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l87 lab=y2}
C {devices/lab_pin.sym} 1220 260 0 1 {name=l88 lab=vss}
T {equal to MNT1} 1290 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=MPH1 L=0.15 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l90 lab=enable}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l91 lab=x1}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l92 lab=vdd}
T {minimum, holds a static level; shares MNT1's gate column} 490 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=MPH2 L=0.15 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l94 lab=alt_enable}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l95 lab=x2}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=l96 lab=vdd}
T {equal to MPH1} 1290 -110 0 0 0.2 0.2 {}
