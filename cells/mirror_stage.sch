v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mirror stage: forward, turnaround and return NAND2, one stage adds 2u} -200 -460 0 0 0.3 0.3 {}
T {sel is a thermometer: high at the turnaround stage and beyond, so stages past it park with ret high} -200 -420 0 0 0.2 0.2 {}
T {every NAND is a plain pfet at 0.15 um over lvt nfets: one device pair throughout, so rise and fall drift alike from ss to ff} -200 -390 0 0 0.2 0.2 {}
T {widths of all the segment's gates were set together for equal rising and falling segment delay, not gate by gate} -200 -360 0 0 0.2 0.2 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=in}
C {opin.sym} -400 -260 0 0 {name=p2 lab=fwd}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=ret_in}
C {opin.sym} -400 -180 0 0 {name=p4 lab=ret}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=sel}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=vss}

T {select inverter, static} -200 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -160 -220 0 0 {name=MSP L=0.15 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -220 0 0 {name=l1 lab=sel}
C {lab_pin.sym} -140 -250 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -140 -220 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -140 -190 0 0 {name=l4 lab=sel_n}
C {sky130_fd_pr/nfet_01v8.sym} -160 -120 0 0 {name=MSN L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -120 0 0 {name=l5 lab=sel}
C {lab_pin.sym} -140 -150 0 0 {name=l6 lab=sel_n}
C {lab_pin.sym} -140 -120 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -140 -90 0 0 {name=l8 lab=vss}
T {minimum, only ever static} -60 -210 0 0 0.2 0.2 {}

T {forward NAND: in and sel_n} 100 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -260 0 0 {name=MFP1 L=0.15 W=1.13 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -260 0 0 {name=l9 lab=in}
C {lab_pin.sym} 120 -290 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 120 -260 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 120 -230 0 0 {name=l12 lab=fwd}
C {sky130_fd_pr/pfet_01v8.sym} 220 -260 0 0 {name=MFP2 L=0.15 W=1.13 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 -260 0 0 {name=l13 lab=sel_n}
C {lab_pin.sym} 240 -290 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 240 -260 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 240 -230 0 0 {name=l16 lab=fwd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -160 0 0 {name=MFN1 L=0.15 W=0.77 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 -160 0 0 {name=l17 lab=in}
C {lab_pin.sym} 120 -190 0 0 {name=l18 lab=fwd}
C {lab_pin.sym} 120 -160 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 120 -130 0 0 {name=l20 lab=fwd_mid}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -60 0 0 {name=MFN2 L=0.15 W=0.77 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 -60 0 0 {name=l21 lab=sel_n}
C {lab_pin.sym} 120 -90 0 0 {name=l22 lab=fwd_mid}
C {lab_pin.sym} 120 -60 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 120 -30 0 0 {name=l24 lab=vss}
T {1.13 / 0.77 um: small, so it loads the previous stage and the input stage lightly} 400 -250 0 0 0.2 0.2 {}
T {with the ret_in load it sets u. Its nfet width sets the swing of rise less fall between even and odd stage counts} 400 -210 0 0 0.2 0.2 {}

T {turnaround NAND: in and sel} 100 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 140 0 0 {name=MTP1 L=0.15 W=1.99 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 140 0 0 {name=l25 lab=in}
C {lab_pin.sym} 120 110 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 120 140 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 120 170 0 0 {name=l28 lab=turn}
C {sky130_fd_pr/pfet_01v8.sym} 220 140 0 0 {name=MTP2 L=0.15 W=1.99 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 140 0 0 {name=l29 lab=sel}
C {lab_pin.sym} 240 110 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 240 140 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 240 170 0 0 {name=l32 lab=turn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 240 0 0 {name=MTN1 L=0.15 W=1.02 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 240 0 0 {name=l33 lab=in}
C {lab_pin.sym} 120 210 0 0 {name=l34 lab=turn}
C {lab_pin.sym} 120 240 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 120 270 0 0 {name=l36 lab=turn_mid}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 340 0 0 {name=MTN2 L=0.15 W=1.43 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 340 0 0 {name=l37 lab=sel}
C {lab_pin.sym} 120 310 0 0 {name=l38 lab=turn_mid}
C {lab_pin.sym} 120 340 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 120 370 0 0 {name=l40 lab=vss}
T {in switches the nfet next to turn and sel holds the rail nfet on, so turn_mid stays at vss while the strobe idles} 400 150 0 0 0.2 0.2 {}
T {1.99 / 1.02 um, sized with the return NAND at five corners. The rail nfet, at 1.43 um, speeds the fall of turn} 400 190 0 0 0.2 0.2 {}
T {until rise less fall of the segment is the same at even and odd turnaround stages, at tt, ss and ff alike} 400 230 0 0 0.2 0.2 {}

T {return NAND: ret_in and turn} 700 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -260 0 0 {name=MRP1 L=0.15 W=7.27 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 -260 0 0 {name=l41 lab=ret_in}
C {lab_pin.sym} 720 -290 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 720 -260 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 720 -230 0 0 {name=l44 lab=ret}
C {sky130_fd_pr/pfet_01v8.sym} 820 -260 0 0 {name=MRP2 L=0.15 W=7.27 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -260 0 0 {name=l45 lab=turn}
C {lab_pin.sym} 840 -290 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 840 -260 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 840 -230 0 0 {name=l48 lab=ret}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -160 0 0 {name=MRN1 L=0.15 W=2.83 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 -160 0 0 {name=l49 lab=ret_in}
C {lab_pin.sym} 720 -190 0 0 {name=l50 lab=ret}
C {lab_pin.sym} 720 -160 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 720 -130 0 0 {name=l52 lab=ret_mid}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -60 0 0 {name=MRN2 L=0.15 W=2.83 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 -60 0 0 {name=l53 lab=turn}
C {lab_pin.sym} 720 -90 0 0 {name=l54 lab=ret_mid}
C {lab_pin.sym} 720 -60 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 720 -30 0 0 {name=l56 lab=vss}
T {7.27 / 2.83 um: at stage 0 it drives the 16 slices of its line in the interpolator directly} 1000 -250 0 0 0.2 0.2 {}

T {gate load on ret_in} 700 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 140 0 0 {name=MDP L=0.15 W=4.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 140 0 0 {name=l57 lab=ret_in}
C {lab_pin.sym} 720 110 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 720 140 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 720 170 0 0 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 240 0 0 {name=MDN L=0.15 W=1.8 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 240 0 0 {name=l61 lab=ret_in}
C {lab_pin.sym} 720 210 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 720 240 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 720 270 0 0 {name=l64 lab=vss}
T {4.15 / 1.8 um of gate on the return chain slows each return NAND and sets u (45 ps at ff)} 800 150 0 0 0.2 0.2 {}
T {it hangs on ret_in, so stage 0's return output, which sets the minimum delay, does not carry it} 800 190 0 0 0.2 0.2 {}
T {drain and source on the rails, so only ret_in moves: as an inverter it cost 32 uW a segment at tt, code 73. The pfet is 0.55 um wider for the Miller charge it lost} 800 230 0 0 0.2 0.2 {}

T {wire loads of the drawn stage, 6.2 um pitch, from its extraction} 1500 -340 0 0 0.25 0.25 {}
C {capa.sym} 1500 -240 0 0 {name=CWF m=1 value=2.6f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1500 -270 0 0 {name=l65 lab=fwd}
C {lab_pin.sym} 1500 -210 0 0 {name=l66 lab=vss}
C {capa.sym} 1620 -240 0 0 {name=CWR m=1 value=4.3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1620 -270 0 0 {name=l67 lab=ret}
C {lab_pin.sym} 1620 -210 0 0 {name=l68 lab=vss}
C {capa.sym} 1740 -240 0 0 {name=CWT m=1 value=3.3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1740 -270 0 0 {name=l69 lab=turn}
C {lab_pin.sym} 1740 -210 0 0 {name=l70 lab=vss}
