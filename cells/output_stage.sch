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
T {Output stage: one inverter} 0 -400 0 0 0.3 0.3 {}
T {the interpolator has no line buffers, so a single inversion here keeps the segment inverting} 0 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -240 0 0 {name=MP1 L=0.15 W=12.0 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -240 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l3 lab=out}
C {devices/lab_pin.sym} 20 -240 0 1 {name=l4 lab=vdd}
T {12.0 um, widened with MN1 to raise rise less fall at slow and cold, where the plain pfets are slowest} 90 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -80 0 0 {name=MN1 L=0.15 W=6.56 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l5 lab=out}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l8 lab=vss}
T {6.56 um for the second leg it drives too, widened with MP1 to hold fast and hot down, where the lvt nfets are slowest, and by 7 % more on the drawn cell, whose lighter drain lifted rise less fall at fast and hot, low supply to 15.2 ps} 90 -90 0 0 0.2 0.2 {}
