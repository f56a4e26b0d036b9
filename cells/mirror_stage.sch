v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mirror stage: forward, turnaround and return NAND2, one stage adds 2u} -200 -420 0 0 0.3 0.3 {}
T {sel is a thermometer: high at the turnaround stage and beyond, so stages past it park with ret high} -200 -390 0 0 0.2 0.2 {}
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
T {minimum, only ever static} -100 -170 0 0 0.2 0.2 {}

T {forward NAND: in and sel_n} 100 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -220 0 0 {name=MFP1 L=0.2 W=1.3 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -220 0 0 {name=l10 lab=in}
C {lab_pin.sym} 120 -250 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 120 -220 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 120 -190 0 0 {name=l13 lab=fwd}
C {sky130_fd_pr/pfet_01v8.sym} 220 -220 0 0 {name=MFP2 L=0.2 W=1.3 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 -220 0 0 {name=l14 lab=sel_n}
C {lab_pin.sym} 240 -250 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 240 -220 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 240 -190 0 0 {name=l17 lab=fwd}
C {sky130_fd_pr/nfet_01v8.sym} 100 -120 0 0 {name=MFN1 L=0.2 W=0.84 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -120 0 0 {name=l18 lab=in}
C {lab_pin.sym} 120 -150 0 0 {name=l19 lab=fwd}
C {lab_pin.sym} 120 -120 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 120 -90 0 0 {name=l21 lab=fwd_mid}
C {sky130_fd_pr/nfet_01v8.sym} 100 -20 0 0 {name=MFN2 L=0.2 W=0.84 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -20 0 0 {name=l22 lab=sel_n}
C {lab_pin.sym} 120 -50 0 0 {name=l23 lab=fwd_mid}
C {lab_pin.sym} 120 -20 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 120 10 0 0 {name=l25 lab=vss}
T {L 0.2 and plain Vt set u: at least 45 ps at ff, and less flicker noise and mismatch than minimum length} 280 -230 0 0 0.2 0.2 {}
T {pfet 1.3 against two 0.84 nfets in series gives equal rise and fall at every corner, so the step does not alternate} 280 -130 0 0 0.2 0.2 {}

T {turnaround NAND: in and sel, fast} 100 100 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 180 0 0 {name=MTP1 L=0.15 W=1.0 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 180 0 0 {name=l30 lab=in}
C {lab_pin.sym} 120 150 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 120 180 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} 120 210 0 0 {name=l33 lab=turn}
C {sky130_fd_pr/pfet_01v8.sym} 220 180 0 0 {name=MTP2 L=0.15 W=1.0 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 180 0 0 {name=l34 lab=sel}
C {lab_pin.sym} 240 150 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 240 180 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 240 210 0 0 {name=l37 lab=turn}
C {sky130_fd_pr/nfet_01v8.sym} 100 280 0 0 {name=MTN1 L=0.15 W=0.84 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 280 0 0 {name=l38 lab=in}
C {lab_pin.sym} 120 250 0 0 {name=l39 lab=turn}
C {lab_pin.sym} 120 280 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 120 310 0 0 {name=l41 lab=turn_mid}
C {sky130_fd_pr/nfet_01v8.sym} 100 380 0 0 {name=MTN2 L=0.15 W=0.84 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 380 0 0 {name=l42 lab=sel}
C {lab_pin.sym} 120 350 0 0 {name=l43 lab=turn_mid}
C {lab_pin.sym} 120 380 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 120 410 0 0 {name=l45 lab=vss}
T {minimum length: the turnaround is passed once on every path, so its speed only shortens the minimum delay} 280 170 0 0 0.2 0.2 {}

T {return NAND: ret_in and turn, sized as the forward NAND} 500 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -220 0 0 {name=MRP1 L=0.2 W=1.3 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -220 0 0 {name=l50 lab=ret_in}
C {lab_pin.sym} 520 -250 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 520 -220 0 0 {name=l52 lab=vdd}
C {lab_pin.sym} 520 -190 0 0 {name=l53 lab=ret}
C {sky130_fd_pr/pfet_01v8.sym} 620 -220 0 0 {name=MRP2 L=0.2 W=1.3 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 -220 0 0 {name=l54 lab=turn}
C {lab_pin.sym} 640 -250 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 640 -220 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} 640 -190 0 0 {name=l57 lab=ret}
C {sky130_fd_pr/nfet_01v8.sym} 500 -120 0 0 {name=MRN1 L=0.2 W=0.84 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -120 0 0 {name=l58 lab=ret_in}
C {lab_pin.sym} 520 -150 0 0 {name=l59 lab=ret}
C {lab_pin.sym} 520 -120 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 520 -90 0 0 {name=l61 lab=ret_mid}
C {sky130_fd_pr/nfet_01v8.sym} 500 -20 0 0 {name=MRN2 L=0.2 W=0.84 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -20 0 0 {name=l62 lab=turn}
C {lab_pin.sym} 520 -50 0 0 {name=l63 lab=ret_mid}
C {lab_pin.sym} 520 -20 0 0 {name=l64 lab=vss}
C {lab_pin.sym} 520 10 0 0 {name=l65 lab=vss}

T {estimated wire loads, 5 um stage pitch} 500 100 0 0 0.25 0.25 {}
C {capa.sym} 500 200 0 0 {name=CWF m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 500 170 0 0 {name=l70 lab=fwd}
C {lab_pin.sym} 500 230 0 0 {name=l71 lab=vss}
C {capa.sym} 620 200 0 0 {name=CWR m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 620 170 0 0 {name=l72 lab=ret}
C {lab_pin.sym} 620 230 0 0 {name=l73 lab=vss}
