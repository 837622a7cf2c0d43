v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -580 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 -560 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -600 -540 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -600 -520 0 0 {name=p4 lab=inn}
C {devices/ipin.sym} -600 -500 0 0 {name=p5 lab=vp_ptat}
C {devices/ipin.sym} -600 -480 0 0 {name=p6 lab=vpc_ptat}
C {devices/opin.sym} -600 -460 0 0 {name=p7 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MT L=8 W=0.84 nf=1 mult=6 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=tail_mid}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vp_ptat}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {six PTAT quarter units, 122 nA at slow -40 C} 40 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 0 0 0 {name=MTc L=2 W=1 nf=1 mult=6 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 30 0 1 {name=l5 lab=tail}
C {devices/lab_pin.sym} 380 -30 0 1 {name=l6 lab=tail_mid}
C {devices/lab_pin.sym} 340 0 0 0 {name=l7 lab=vpc_ptat}
C {devices/lab_pin.sym} 380 0 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=MB L=8 W=0.84 nf=1 mult=3 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 30 0 1 {name=l9 lab=nbias_mid}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 700 0 0 0 {name=l11 lab=vp_ptat}
C {devices/lab_pin.sym} 740 0 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1080 0 0 0 {name=MBc L=2 W=1 nf=1 mult=3 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l13 lab=nbias}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l14 lab=nbias_mid}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l15 lab=vpc_ptat}
C {devices/lab_pin.sym} 1100 0 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=M1 L=4 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 1 {name=l17 lab=d1}
C {devices/lab_pin.sym} 20 270 0 1 {name=l18 lab=tail}
C {devices/lab_pin.sym} -20 300 0 0 {name=l19 lab=inp}
C {devices/lab_pin.sym} 20 300 0 1 {name=l20 lab=tail}
T {LVT pair, well at the tail for headroom at slow -40 C. Its area sets the offset} 40 230 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 300 0 0 {name=M2 L=4 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 330 0 1 {name=l21 lab=o1}
C {devices/lab_pin.sym} 380 270 0 1 {name=l22 lab=tail}
C {devices/lab_pin.sym} 340 300 0 0 {name=l23 lab=inn}
C {devices/lab_pin.sym} 380 300 0 1 {name=l24 lab=tail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 300 0 0 {name=M3 L=0.5 W=160 nf=1 mult=1 ad=46.4 pd=320.58 as=46.4 ps=320.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 270 0 1 {name=l25 lab=d1}
C {devices/lab_pin.sym} 740 330 0 1 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 700 300 0 0 {name=l27 lab=d1}
C {devices/lab_pin.sym} 740 300 0 1 {name=l28 lab=VSS}
T {LVT and wide, so d1 stays below the gate plus |VTH| of M1 with the ramp at 0 V even at ff 85 C. M1 then follows the ramp and its gate charge stays out of p} 760 230 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 300 0 0 {name=M4 L=0.5 W=160 nf=1 mult=1 ad=46.4 pd=320.58 as=46.4 ps=320.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1100 270 0 1 {name=l29 lab=o1}
C {devices/lab_pin.sym} 1100 330 0 1 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 1060 300 0 0 {name=l31 lab=d1}
C {devices/lab_pin.sym} 1100 300 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=M2x L=4 W=2.5 nf=1 mult=1 ad=0.725 pd=5.58 as=0.725 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 1 {name=l33 lab=hx}
C {devices/lab_pin.sym} 20 570 0 1 {name=l34 lab=tail}
C {devices/lab_pin.sym} -20 600 0 0 {name=l35 lab=inn}
C {devices/lab_pin.sym} 20 600 0 1 {name=l36 lab=tail}
T {a quarter of M2, switched beside it once o2 falls, so the hysteresis needs no branch of its own} 40 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 600 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 630 0 1 {name=l37 lab=o1}
C {devices/lab_pin.sym} 380 570 0 1 {name=l38 lab=hx}
C {devices/lab_pin.sym} 340 600 0 0 {name=l39 lab=o2}
C {devices/lab_pin.sym} 380 600 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=M5 L=4 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 1 {name=l41 lab=nbias}
C {devices/lab_pin.sym} 20 930 0 1 {name=l42 lab=VSS}
C {devices/lab_pin.sym} -20 900 0 0 {name=l43 lab=nbias}
C {devices/lab_pin.sym} 20 900 0 1 {name=l44 lab=VSS}
T {three PTAT quarter units, mirrored a quarter wider into tail2 for margin over the 59 nA floor} 40 830 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 900 0 0 {name=M6 L=4 W=1.25 nf=1 mult=1 ad=0.3625 pd=3.08 as=0.3625 ps=3.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 870 0 1 {name=l45 lab=tail2}
C {devices/lab_pin.sym} 380 930 0 1 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 340 900 0 0 {name=l47 lab=nbias}
C {devices/lab_pin.sym} 380 900 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 900 0 0 {name=M7 L=0.5 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 870 0 1 {name=l49 lab=o2}
C {devices/lab_pin.sym} 740 930 0 1 {name=l50 lab=tail2}
C {devices/lab_pin.sym} 700 900 0 0 {name=l51 lab=o1_shift}
C {devices/lab_pin.sym} 740 900 0 1 {name=l52 lab=VSS}
T {LVT pair on the shifted copies of o1 and d1} 760 830 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 900 0 0 {name=M8 L=0.5 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1100 870 0 1 {name=l53 lab=dm}
C {devices/lab_pin.sym} 1100 930 0 1 {name=l54 lab=tail2}
C {devices/lab_pin.sym} 1060 900 0 0 {name=l55 lab=d1_shift}
C {devices/lab_pin.sym} 1100 900 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1440 900 0 0 {name=M9 L=1 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 930 0 1 {name=l57 lab=o2}
C {devices/lab_pin.sym} 1460 870 0 1 {name=l58 lab=VDD}
C {devices/lab_pin.sym} 1420 900 0 0 {name=l59 lab=dm}
C {devices/lab_pin.sym} 1460 900 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 900 0 0 {name=M10 L=1 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 930 0 1 {name=l61 lab=dm}
C {devices/lab_pin.sym} 1820 870 0 1 {name=l62 lab=VDD}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l63 lab=dm}
C {devices/lab_pin.sym} 1820 900 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M13 L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l65 lab=x1}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l66 lab=VDD}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l67 lab=o2}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l68 lab=VDD}
T {L = 0.5 limits crowbar current while o2 slews} 40 1130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1200 0 0 {name=M14 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1170 0 1 {name=l69 lab=x1}
C {devices/lab_pin.sym} 380 1230 0 1 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 340 1200 0 0 {name=l71 lab=o2}
C {devices/lab_pin.sym} 380 1200 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 720 1200 0 0 {name=M15 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1230 0 1 {name=l73 lab=x2}
C {devices/lab_pin.sym} 740 1170 0 1 {name=l74 lab=VDD}
C {devices/lab_pin.sym} 700 1200 0 0 {name=l75 lab=x1}
C {devices/lab_pin.sym} 740 1200 0 1 {name=l76 lab=VDD}
T {two fast inverters square the request edge} 760 1130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1200 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1170 0 1 {name=l77 lab=x2}
C {devices/lab_pin.sym} 1100 1230 0 1 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 1060 1200 0 0 {name=l79 lab=x1}
C {devices/lab_pin.sym} 1100 1200 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1200 0 0 {name=M17 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 1230 0 1 {name=l81 lab=out}
C {devices/lab_pin.sym} 1460 1170 0 1 {name=l82 lab=VDD}
C {devices/lab_pin.sym} 1420 1200 0 0 {name=l83 lab=x2}
C {devices/lab_pin.sym} 1460 1200 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1200 0 0 {name=M18 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1170 0 1 {name=l85 lab=out}
C {devices/lab_pin.sym} 1820 1230 0 1 {name=l86 lab=VSS}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l87 lab=x2}
C {devices/lab_pin.sym} 1820 1200 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MS1 L=8 W=0.84 nf=1 mult=3 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l89 lab=d1_shift_mid}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l90 lab=VDD}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l91 lab=vp_ptat}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 360 1500 0 0 {name=MS1c L=2 W=1 nf=1 mult=3 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1530 0 1 {name=l93 lab=d1_shift}
C {devices/lab_pin.sym} 380 1470 0 1 {name=l94 lab=d1_shift_mid}
C {devices/lab_pin.sym} 340 1500 0 0 {name=l95 lab=vpc_ptat}
C {devices/lab_pin.sym} 380 1500 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 1500 0 0 {name=MS2 L=8 W=0.84 nf=1 mult=3 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1530 0 1 {name=l97 lab=o1_shift_mid}
C {devices/lab_pin.sym} 740 1470 0 1 {name=l98 lab=VDD}
C {devices/lab_pin.sym} 700 1500 0 0 {name=l99 lab=vp_ptat}
C {devices/lab_pin.sym} 740 1500 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1500 0 0 {name=MS2c L=2 W=1 nf=1 mult=3 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1530 0 1 {name=l101 lab=o1_shift}
C {devices/lab_pin.sym} 1100 1470 0 1 {name=l102 lab=o1_shift_mid}
C {devices/lab_pin.sym} 1060 1500 0 0 {name=l103 lab=vpc_ptat}
C {devices/lab_pin.sym} 1100 1500 0 1 {name=l104 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 1500 0 0 {name=MF1 L=1 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1460 1530 0 1 {name=l105 lab=VSS}
C {devices/lab_pin.sym} 1460 1470 0 1 {name=l106 lab=d1_shift}
C {devices/lab_pin.sym} 1420 1500 0 0 {name=l107 lab=d1}
C {devices/lab_pin.sym} 1460 1500 0 1 {name=l108 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1500 0 0 {name=MF2 L=1 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 1530 0 1 {name=l109 lab=VSS}
C {devices/lab_pin.sym} 1820 1470 0 1 {name=l110 lab=o1_shift}
C {devices/lab_pin.sym} 1780 1500 0 0 {name=l111 lab=o1}
C {devices/lab_pin.sym} 1820 1500 0 1 {name=l112 lab=VDD}
T {three PTAT quarter units for each follower} 40 1430 0 0 0.15 0.15 {}
T {Wells at VDD and W = 4: with the wells at the sources, or at W = 1, the DC sweep with balanced inputs in the comparator bench fell into gmin stepping at every point and took minutes} 1460 1640 0 0 0.15 0.15 {}
T {LVT followers lift d1 and o1 by one VSG, so the second stage keeps its tail voltage at every corner with d1 held low} 1460 1430 0 0 0.15 0.15 {}
