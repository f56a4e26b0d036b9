v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {16-slice phase interpolator: blend[k] high puts slice k on line b, all slices drive one node} -300 -520 0 0 0.3 0.3 {}
C {ipin.sym} -500 -400 0 0 {name=p1 lab=a}
C {ipin.sym} -500 -360 0 0 {name=p2 lab=b}
C {ipin.sym} -500 -320 0 0 {name=p3 lab=blend[15:0]}
C {opin.sym} -500 -280 0 0 {name=p4 lab=out}
C {iopin.sym} -500 -240 0 0 {name=p5 lab=vdd}
C {iopin.sym} -500 -200 0 0 {name=p6 lab=vss}

T {line buffers: each drives 16 slice inputs and 20 um of wire} -300 -440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -260 -360 0 0 {name=MAP L=0.15 W=4.4 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -360 0 0 {name=l1 lab=a}
C {lab_pin.sym} -240 -390 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -240 -360 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -240 -330 0 0 {name=l4 lab=a_buf}
C {sky130_fd_pr/nfet_01v8.sym} -260 -260 0 0 {name=MAN L=0.15 W=2.0 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -260 0 0 {name=l5 lab=a}
C {lab_pin.sym} -240 -290 0 0 {name=l6 lab=a_buf}
C {lab_pin.sym} -240 -260 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -240 -230 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -60 -360 0 0 {name=MBP L=0.15 W=4.4 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -360 0 0 {name=l9 lab=b}
C {lab_pin.sym} -40 -390 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} -40 -360 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} -40 -330 0 0 {name=l12 lab=b_buf}
C {sky130_fd_pr/nfet_01v8.sym} -60 -260 0 0 {name=MBN L=0.15 W=2.0 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -260 0 0 {name=l13 lab=b}
C {lab_pin.sym} -40 -290 0 0 {name=l14 lab=b_buf}
C {lab_pin.sym} -40 -260 0 0 {name=l15 lab=vss}
C {lab_pin.sym} -40 -230 0 0 {name=l16 lab=vss}
T {plain Vt on both sides so rise and fall track over temperature, pfet sized for equal edges at tt} 20 -300 0 0 0.2 0.2 {}

T {blend inverters, static} 300 -440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 -360 0 0 {name=MKP[15:0] L=0.15 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -360 0 0 {name=l20 lab=blend[15:0]}
C {lab_pin.sym} 360 -390 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 360 -360 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 360 -330 0 0 {name=l23 lab=blend_n[15:0]}
C {sky130_fd_pr/nfet_01v8.sym} 340 -260 0 0 {name=MKN[15:0] L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -260 0 0 {name=l24 lab=blend[15:0]}
C {lab_pin.sym} 360 -290 0 0 {name=l25 lab=blend_n[15:0]}
C {lab_pin.sym} 360 -260 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 360 -230 0 0 {name=l27 lab=vss}

T {slice on line a: enabled while blend is low} -300 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -260 -20 0 0 {name=MSAP1[15:0] L=0.15 W=1.6 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -20 0 0 {name=l30 lab=a_buf}
C {lab_pin.sym} -240 -50 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} -240 -20 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} -240 10 0 0 {name=l33 lab=pa[15:0]}
C {sky130_fd_pr/pfet_01v8.sym} -260 80 0 0 {name=MSAP2[15:0] L=0.15 W=1.6 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 80 0 0 {name=l34 lab=blend[15:0]}
C {lab_pin.sym} -240 50 0 0 {name=l35 lab=pa[15:0]}
C {lab_pin.sym} -240 80 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} -240 110 0 0 {name=l37 lab=out}
C {sky130_fd_pr/nfet_01v8.sym} -260 180 0 0 {name=MSAN2[15:0] L=0.15 W=0.64 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 180 0 0 {name=l38 lab=blend_n[15:0]}
C {lab_pin.sym} -240 150 0 0 {name=l39 lab=out}
C {lab_pin.sym} -240 180 0 0 {name=l40 lab=vss}
C {lab_pin.sym} -240 210 0 0 {name=l41 lab=na[15:0]}
C {sky130_fd_pr/nfet_01v8.sym} -260 280 0 0 {name=MSAN1[15:0] L=0.15 W=0.64 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 280 0 0 {name=l42 lab=a_buf}
C {lab_pin.sym} -240 250 0 0 {name=l43 lab=na[15:0]}
C {lab_pin.sym} -240 280 0 0 {name=l44 lab=vss}
C {lab_pin.sym} -240 310 0 0 {name=l45 lab=vss}
T {enable devices next to the output, so a disabled slice's input does not couple into it} -200 360 0 0 0.2 0.2 {}
T {small slices: the summing node is slow against the line spacing u, which keeps the fine steps even} -200 390 0 0 0.2 0.2 {}

T {slice on line b: enabled while blend is high} 200 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 -20 0 0 {name=MSBP1[15:0] L=0.15 W=1.6 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -20 0 0 {name=l50 lab=b_buf}
C {lab_pin.sym} 260 -50 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 260 -20 0 0 {name=l52 lab=vdd}
C {lab_pin.sym} 260 10 0 0 {name=l53 lab=pb[15:0]}
C {sky130_fd_pr/pfet_01v8.sym} 240 80 0 0 {name=MSBP2[15:0] L=0.15 W=1.6 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 80 0 0 {name=l54 lab=blend_n[15:0]}
C {lab_pin.sym} 260 50 0 0 {name=l55 lab=pb[15:0]}
C {lab_pin.sym} 260 80 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} 260 110 0 0 {name=l57 lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 240 180 0 0 {name=MSBN2[15:0] L=0.15 W=0.64 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 180 0 0 {name=l58 lab=blend[15:0]}
C {lab_pin.sym} 260 150 0 0 {name=l59 lab=out}
C {lab_pin.sym} 260 180 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 260 210 0 0 {name=l61 lab=nb[15:0]}
C {sky130_fd_pr/nfet_01v8.sym} 240 280 0 0 {name=MSBN1[15:0] L=0.15 W=0.64 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 280 0 0 {name=l62 lab=b_buf}
C {lab_pin.sym} 260 250 0 0 {name=l63 lab=nb[15:0]}
C {lab_pin.sym} 260 280 0 0 {name=l64 lab=vss}
C {lab_pin.sym} 260 310 0 0 {name=l65 lab=vss}

T {estimated wire loads: 20 um across the slices} 500 -100 0 0 0.25 0.25 {}
C {capa.sym} 520 0 0 0 {name=CWA m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 520 -30 0 0 {name=l70 lab=a_buf}
C {lab_pin.sym} 520 30 0 0 {name=l71 lab=vss}
C {capa.sym} 620 0 0 0 {name=CWB m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 620 -30 0 0 {name=l72 lab=b_buf}
C {lab_pin.sym} 620 30 0 0 {name=l73 lab=vss}
C {capa.sym} 720 0 0 0 {name=CWO m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 720 -30 0 0 {name=l74 lab=out}
C {lab_pin.sym} 720 30 0 0 {name=l75 lab=vss}
