v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=in}
C {devices/opin.sym} -300 -300 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -300 -270 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -300 -240 0 0 {name=p4 lab=vss}
T {Line B offset: two inverters, one coarse step u together} 0 -460 0 0 0.3 0.3 {}
T {an even count keeps line B's polarity equal to line A's} 0 -430 0 0 0.2 0.2 {}
T {Line A's stage 0 takes the input stage's slow edge and line B's stage 0 the sharper edge of this cell, so line B wins back part of the cell delay.} 0 -400 0 0 0.2 0.2 {}
T {That part is largest at ss, where the input stage's edge is slowest against u. Each edge of the offset therefore rests on a narrow lvt nfet,} 0 -380 0 0 0.2 0.2 {}
T {whose edge slows at ss as much, and the pfets are wide, since their edges move the other way from ss to ff.} 0 -360 0 0 0.2 0.2 {}
T {Sized on the extracted layouts of this cell and the mirror stage at tt, ss and ff.} 0 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -240 0 0 {name=MP1 L=0.15 W=3.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -240 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l3 lab=mid}
C {devices/lab_pin.sym} 20 -240 0 1 {name=l4 lab=vdd}
T {rising segment input: a quick pull-up, so MN2 carries this edge; 4.3 um on start with MN1} 90 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -80 0 0 {name=MN1 L=0.15 W=0.82 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l5 lab=mid}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l8 lab=vss}
T {falling segment input: sets its offset, which 0.1 um moves by about 7 % of u} 90 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -240 0 0 {name=MP2 L=0.15 W=3.4 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 380 -240 0 0 {name=l10 lab=mid}
C {devices/lab_pin.sym} 420 -210 0 1 {name=l11 lab=out}
C {devices/lab_pin.sym} 420 -240 0 1 {name=l12 lab=vdd}
T {falling segment input: a quick pull-up, so MN1 carries this edge} 490 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -80 0 0 {name=MN2 L=0.15 W=0.88 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -110 0 1 {name=l13 lab=out}
C {devices/lab_pin.sym} 380 -80 0 0 {name=l14 lab=mid}
C {devices/lab_pin.sym} 420 -50 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 420 -80 0 1 {name=l16 lab=vss}
T {rising segment input: sets its offset, which 0.1 um moves by about 5 % of u} 490 -90 0 0 0.2 0.2 {}
