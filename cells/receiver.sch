v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -500 0 0 {name=p1 lab=in_t}
C {devices/ipin.sym} -400 -470 0 0 {name=p2 lab=in_c}
C {devices/opin.sym} -300 -500 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -300 -470 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 -440 0 0 {name=p5 lab=vss}
T {Self-biased pair} 0 -560 0 0 0.3 0.3 {}
T {Mtail_p is an lvt pfet. With in_t high, bias sits one lvt} 0 -530 0 0 0.2 0.2 {}
T {threshold above ground, where a plain pfet tail is nearly} 0 -510 0 0 0.2 0.2 {}
T {off at ss and -40 C and makes the rising edge 260 ps late.} 0 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=Mtail_p L=0.35 W=12 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l7 lab=bias}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l8 lab=ps}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l9 lab=vdd}
T {lvt, feeds the rising edge when cold} 90 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -240 0 0 {name=Mpair_pt L=0.15 W=6 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l10 lab=ps}
C {devices/lab_pin.sym} -20 -240 0 0 {name=l11 lab=in_t}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l12 lab=bias}
C {devices/lab_pin.sym} 20 -240 0 1 {name=l13 lab=vdd}
T {1.5 times the n pair, holds in_t load} 90 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -240 0 0 {name=Mpair_pc L=0.15 W=4.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l14 lab=ps}
C {devices/lab_pin.sym} 380 -240 0 0 {name=l15 lab=in_c}
C {devices/lab_pin.sym} 420 -210 0 1 {name=l16 lab=amp}
C {devices/lab_pin.sym} 420 -240 0 1 {name=l17 lab=vdd}
T {narrower than Mpair_pt, offset} 490 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -80 0 0 {name=Mpair_nt L=0.15 W=4 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l18 lab=bias}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l19 lab=in_t}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l20 lab=ns}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l21 lab=vss}
T {lvt, common mode is only vddq/2} 90 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -80 0 0 {name=Mpair_nc L=0.15 W=5.2 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -110 0 1 {name=l22 lab=amp}
C {devices/lab_pin.sym} 380 -80 0 0 {name=l23 lab=in_c}
C {devices/lab_pin.sym} 420 -50 0 1 {name=l24 lab=ns}
C {devices/lab_pin.sym} 420 -80 0 1 {name=l25 lab=vss}
T {lvt, wider than Mpair_nt, offset} 490 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 80 0 0 {name=Mbias_hold L=0.5 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 50 0 1 {name=l88 lab=bias}
C {devices/lab_pin.sym} 380 80 0 0 {name=l89 lab=in_c}
C {devices/lab_pin.sym} 420 110 0 1 {name=l90 lab=vss}
C {devices/lab_pin.sym} 420 80 0 1 {name=l91 lab=vss}
T {L = 0.5 um, 0.2 ps of drift left at ss for 8 uW at tt} 490 70 0 0 0.2 0.2 {}
T {Bias hold} 0 180 0 0 0.3 0.3 {}
T {With in_t low nothing else pulls bias down, so it crept up on the tail's leakage for as long as the} 0 210 0 0 0.2 0.2 {}
T {strobe idled, and the first rising edge of a burst came 8 ps late at slow and cold. Mbias_hold,} 0 230 0 0 0.2 0.2 {}
T {on while in_c is high, gives bias a level of its own, which it reaches within a half period.} 0 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 80 0 0 {name=Mtail_n L=0.15 W=8 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 50 0 1 {name=l26 lab=ns}
C {devices/lab_pin.sym} -20 80 0 0 {name=l27 lab=bias}
C {devices/lab_pin.sym} 20 110 0 1 {name=l28 lab=vss}
C {devices/lab_pin.sym} 20 80 0 1 {name=l29 lab=vss}
T {lvt, bias sits low with in_t high} 90 70 0 0 0.2 0.2 {}
T {Built-in offset} 800 -560 0 0 0.3 0.3 {}
T {The in_c half is skewed, wider n and narrower p, so the pair rests low on} 800 -530 0 0 0.2 0.2 {}
T {equal inputs. The sink keeps the skew where one half of the pair is cut off.} 800 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -400 0 0 {name=Moffset L=1.2 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -430 0 1 {name=l30 lab=amp}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l32 lab=vss}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l33 lab=vss}
T {weak sink on amp, set against the lvt tail} 890 -410 0 0 0.2 0.2 {}
T {Squelch on both pads} 800 -280 0 0 0.3 0.3 {}
T {With both pads near 0 V the n pair is off and the p half pulls amp} 800 -240 0 0 0.2 0.2 {}
T {up to the tail source, which no small offset can overcome.} 800 -220 0 0 0.2 0.2 {}
T {det is a NOR of the pads with its threshold near 0.8 V, so the NAND holds out low while both pads} 800 -200 0 0 0.2 0.2 {}
T {sit below it, floating at 0 V or at vddq/2. While either pad is driven high det stays high, so it} 800 -180 0 0 0.2 0.2 {}
T {does not move between an idle strobe and a burst. On in_t alone it fell in every idle, and the first} 800 -160 0 0 0.2 0.2 {}
T {rising edge of a burst then raced det through the NAND.} 800 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -80 0 0 {name=Msquelch_tn L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -110 0 1 {name=l34 lab=detb}
C {devices/lab_pin.sym} 780 -80 0 0 {name=l35 lab=in_t}
C {devices/lab_pin.sym} 820 -50 0 1 {name=l36 lab=vss}
C {devices/lab_pin.sym} 820 -80 0 1 {name=l37 lab=vss}
T {plain and narrow, sets the threshold with the p pair} 890 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 80 0 0 {name=Msquelch_tp L=0.15 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 50 0 1 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 780 80 0 0 {name=l39 lab=in_t}
C {devices/lab_pin.sym} 820 110 0 1 {name=l40 lab=pullup}
C {devices/lab_pin.sym} 820 80 0 1 {name=l41 lab=vdd}
T {in series with Msquelch_cp, so a driven pad leaves one of them nearly off} 890 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 240 0 0 {name=Msquelch_cp L=0.15 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 210 0 1 {name=l80 lab=pullup}
C {devices/lab_pin.sym} 780 240 0 0 {name=l81 lab=in_c}
C {devices/lab_pin.sym} 820 270 0 1 {name=l82 lab=detb}
C {devices/lab_pin.sym} 820 240 0 1 {name=l83 lab=vdd}
T {short, det falls within 0.5 ns of both pads passing the threshold,} 890 230 0 0 0.2 0.2 {}
T {ahead of amp rising when the pads are released towards 0 V} 890 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=Msquelch_cn L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 1 {name=l84 lab=detb}
C {devices/lab_pin.sym} 780 400 0 0 {name=l85 lab=in_c}
C {devices/lab_pin.sym} 820 430 0 1 {name=l86 lab=vss}
C {devices/lab_pin.sym} 820 400 0 1 {name=l87 lab=vss}
T {as Msquelch_tn} 890 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -80 0 0 {name=Msquelch_bn L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -110 0 1 {name=l42 lab=det}
C {devices/lab_pin.sym} 1180 -80 0 0 {name=l43 lab=detb}
C {devices/lab_pin.sym} 1220 -50 0 1 {name=l44 lab=vss}
C {devices/lab_pin.sym} 1220 -80 0 1 {name=l45 lab=vss}
T {minimum, det is static through a burst} 1290 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 80 0 0 {name=Msquelch_bp L=0.15 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 50 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 1180 80 0 0 {name=l47 lab=detb}
C {devices/lab_pin.sym} 1220 110 0 1 {name=l48 lab=det}
C {devices/lab_pin.sym} 1220 80 0 1 {name=l49 lab=vdd}
T {minimum, rises once in the preamble} 1290 70 0 0 0.2 0.2 {}
T {Output stage} 1600 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -400 0 0 {name=Mnand_pa L=0.15 W=1.7 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -430 0 1 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l51 lab=amp}
C {devices/lab_pin.sym} 1620 -370 0 1 {name=l52 lab=x}
C {devices/lab_pin.sym} 1620 -400 0 1 {name=l53 lab=vdd}
T {narrow, equal rise and fall delay} 1690 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -240 0 0 {name=Mnand_pd L=0.15 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -270 0 1 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 1580 -240 0 0 {name=l55 lab=det}
C {devices/lab_pin.sym} 1620 -210 0 1 {name=l56 lab=x}
C {devices/lab_pin.sym} 1620 -240 0 1 {name=l57 lab=vdd}
T {holds x while squelched} 1690 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -80 0 0 {name=Mnand_na L=0.15 W=4 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -110 0 1 {name=l58 lab=x}
C {devices/lab_pin.sym} 1580 -80 0 0 {name=l59 lab=amp}
C {devices/lab_pin.sym} 1620 -50 0 1 {name=l60 lab=xm}
C {devices/lab_pin.sym} 1620 -80 0 1 {name=l61 lab=vss}
T {two in series} 1690 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 80 0 0 {name=Mnand_nd L=0.15 W=4 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 50 0 1 {name=l62 lab=xm}
C {devices/lab_pin.sym} 1580 80 0 0 {name=l63 lab=det}
C {devices/lab_pin.sym} 1620 110 0 1 {name=l64 lab=vss}
C {devices/lab_pin.sym} 1620 80 0 1 {name=l65 lab=vss}
T {two in series} 1690 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -400 0 0 {name=Mout_p L=0.15 W=8 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -430 0 1 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 1980 -400 0 0 {name=l67 lab=x}
C {devices/lab_pin.sym} 2020 -370 0 1 {name=l68 lab=out}
C {devices/lab_pin.sym} 2020 -400 0 1 {name=l69 lab=vdd}
T {drives segment input, ref, divider, wire} 2090 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -240 0 0 {name=Mout_n L=0.15 W=4 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -270 0 1 {name=l70 lab=out}
C {devices/lab_pin.sym} 1980 -240 0 0 {name=l71 lab=x}
C {devices/lab_pin.sym} 2020 -210 0 1 {name=l72 lab=vss}
C {devices/lab_pin.sym} 2020 -240 0 1 {name=l73 lab=vss}
T {half of Mout_p} 2090 -250 0 0 0.2 0.2 {}
T {Estimated wire loads} 2000 -80 0 0 0.3 0.3 {}
C {devices/capa.sym} 2000 40 0 0 {name=Cwire_bias m=1 value=2f}
C {devices/lab_pin.sym} 2000 10 0 1 {name=l74 lab=bias}
C {devices/lab_pin.sym} 2000 70 0 1 {name=l75 lab=vss}
T {estimated wire load, bias to both tails} 2030 30 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 160 0 0 {name=Cwire_amp m=1 value=1f}
C {devices/lab_pin.sym} 2000 130 0 1 {name=l76 lab=amp}
C {devices/lab_pin.sym} 2000 190 0 1 {name=l77 lab=vss}
T {estimated wire load} 2030 150 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 280 0 0 {name=Cwire_det m=1 value=2f}
C {devices/lab_pin.sym} 2000 250 0 1 {name=l78 lab=det}
C {devices/lab_pin.sym} 2000 310 0 1 {name=l79 lab=vss}
T {estimated wire load, squelch to NAND} 2030 270 0 0 0.2 0.2 {}
