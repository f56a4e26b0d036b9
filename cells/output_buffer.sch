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
T {Input stage} 0 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=Mfirst_p L=0.15 W=2.4 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l7 lab=mid}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l8 lab=vdd}
T {input under 5 fF} 90 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -40 0 0 {name=Mfirst_n L=0.15 W=1.2 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l9 lab=mid}
C {devices/lab_pin.sym} -20 -40 0 0 {name=l10 lab=in}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 -40 0 1 {name=l12 lab=vss}
T {input under 5 fF
wide, with Mlast_n, for the split at slow and cold} 90 -50 0 0 0.2 0.2 {}
T {Load driver} 400 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=Mlast_p L=0.15 W=15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l14 lab=mid}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l15 lab=out}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l16 lab=vdd}
T {100 fF edge under 80 ps at tt} 490 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -40 0 0 {name=Mlast_n L=0.15 W=7.2 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l17 lab=out}
C {devices/lab_pin.sym} 380 -40 0 0 {name=l18 lab=mid}
C {devices/lab_pin.sym} 420 -10 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 420 -40 0 1 {name=l20 lab=vss}
T {wider nfets pull rise less fall down
more at ss than at ff} 490 -50 0 0 0.2 0.2 {}
