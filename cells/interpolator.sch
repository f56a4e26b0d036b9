v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {16-slice phase interpolator: blend[k] high puts slice k on line b, all slices drive one node} -300 -560 0 0 0.3 0.3 {}
T {no line buffers: the return NAND of each line's stage 0 drives its 16 slices, two gates fewer on the minimum-delay path} -300 -520 0 0 0.2 0.2 {}
C {ipin.sym} -500 -400 0 0 {name=p1 lab=a}
C {ipin.sym} -500 -360 0 0 {name=p2 lab=b}
C {ipin.sym} -500 -320 0 0 {name=p3 lab=blend[15:0]}
C {opin.sym} -500 -280 0 0 {name=p4 lab=out}
C {iopin.sym} -500 -240 0 0 {name=p5 lab=vdd}
C {iopin.sym} -500 -200 0 0 {name=p6 lab=vss}

T {blend inverters, static} 300 -440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 -360 0 0 {name=MK[15:0]P L=0.15 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -360 0 0 {name=l1 lab=blend[15:0]}
C {lab_pin.sym} 360 -390 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 360 -360 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 360 -330 0 0 {name=l4 lab=blend_n[15:0]}
C {sky130_fd_pr/nfet_01v8.sym} 340 -260 0 0 {name=MK[15:0]N L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -260 0 0 {name=l5 lab=blend[15:0]}
C {lab_pin.sym} 360 -290 0 0 {name=l6 lab=blend_n[15:0]}
C {lab_pin.sym} 360 -260 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 360 -230 0 0 {name=l8 lab=vss}
T {minimum, only ever static} 440 -350 0 0 0.2 0.2 {}

T {slice on line a: enabled while blend is low} -300 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -260 -20 0 0 {name=MSAP1[15:0] L=0.15 W=1.55 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -20 0 0 {name=l9 lab=a}
C {lab_pin.sym} -240 -50 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} -240 -20 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} -240 10 0 0 {name=l12 lab=pa[15:0]}
C {sky130_fd_pr/pfet_01v8.sym} -260 80 0 0 {name=MSAP2[15:0] L=0.15 W=1.55 nf=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 80 0 0 {name=l13 lab=blend[15:0]}
C {lab_pin.sym} -240 50 0 0 {name=l14 lab=pa[15:0]}
C {lab_pin.sym} -240 80 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} -240 110 0 0 {name=l16 lab=out}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -260 180 0 0 {name=MSAN2[15:0] L=0.15 W=0.6 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -280 180 0 0 {name=l17 lab=blend_n[15:0]}
C {lab_pin.sym} -240 150 0 0 {name=l18 lab=out}
C {lab_pin.sym} -240 180 0 0 {name=l19 lab=vss}
C {lab_pin.sym} -240 210 0 0 {name=l20 lab=na[15:0]}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -260 280 0 0 {name=MSAN1[15:0] L=0.15 W=0.6 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -280 280 0 0 {name=l21 lab=a}
C {lab_pin.sym} -240 250 0 0 {name=l22 lab=na[15:0]}
C {lab_pin.sym} -240 280 0 0 {name=l23 lab=vss}
C {lab_pin.sym} -240 310 0 0 {name=l24 lab=vss}

T {slice on line b: enabled while blend is high} 200 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 -20 0 0 {name=MSBP1[15:0] L=0.15 W=1.55 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -20 0 0 {name=l25 lab=b}
C {lab_pin.sym} 260 -50 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 260 -20 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 260 10 0 0 {name=l28 lab=pb[15:0]}
C {sky130_fd_pr/pfet_01v8.sym} 240 80 0 0 {name=MSBP2[15:0] L=0.15 W=1.55 nf=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 80 0 0 {name=l29 lab=blend_n[15:0]}
C {lab_pin.sym} 260 50 0 0 {name=l30 lab=pb[15:0]}
C {lab_pin.sym} 260 80 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 260 110 0 0 {name=l32 lab=out}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 180 0 0 {name=MSBN2[15:0] L=0.15 W=0.6 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 180 0 0 {name=l33 lab=blend[15:0]}
C {lab_pin.sym} 260 150 0 0 {name=l34 lab=out}
C {lab_pin.sym} 260 180 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 260 210 0 0 {name=l36 lab=nb[15:0]}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 280 0 0 {name=MSBN1[15:0] L=0.15 W=0.6 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 280 0 0 {name=l37 lab=b}
C {lab_pin.sym} 260 250 0 0 {name=l38 lab=nb[15:0]}
C {lab_pin.sym} 260 280 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 260 310 0 0 {name=l40 lab=vss}

T {enable devices next to the output, so a disabled slice's input does not couple into it} -200 360 0 0 0.2 0.2 {}
T {1.55 um pfets, set with the rest of the segment for equal rise and fall; the enable pfet at nf=2 puts half its drain area on out} -200 390 0 0 0.2 0.2 {}
T {0.6 um lvt nfets: 0.42 um ones moved the rise-fall balance of out by 40 ps between ss and ff} -200 420 0 0 0.2 0.2 {}
T {small slices: the summing node is slow against the line spacing u, which keeps the fine steps even} -200 450 0 0 0.2 0.2 {}

T {estimated wire loads: 20 um across the slices} 500 -100 0 0 0.25 0.25 {}
C {capa.sym} 520 0 0 0 {name=CWA m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 520 -30 0 0 {name=l41 lab=a}
C {lab_pin.sym} 520 30 0 0 {name=l42 lab=vss}
C {capa.sym} 620 0 0 0 {name=CWB m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 620 -30 0 0 {name=l43 lab=b}
C {lab_pin.sym} 620 30 0 0 {name=l44 lab=vss}
C {capa.sym} 720 0 0 0 {name=CWO m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 720 -30 0 0 {name=l45 lab=out}
C {lab_pin.sym} 720 30 0 0 {name=l46 lab=vss}
