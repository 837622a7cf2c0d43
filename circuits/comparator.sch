v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 -580 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -600 -560 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -600 -540 0 0 {name=p4 lab=inn}
C {devices/ipin.sym} -600 -520 0 0 {name=p5 lab=vp_ptat}
C {devices/ipin.sym} -600 -500 0 0 {name=p6 lab=vpc_ptat}
C {devices/opin.sym} -600 -480 0 0 {name=p7 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MT1a L=8 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l1 lab=tail_t1}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 lab=vp_ptat}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MT1c L=2 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l5 lab=tail}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l6 lab=vpc_ptat}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l7 lab=tail_t1}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MT2a L=8 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -370 0 0 {name=l9 lab=tail_t2}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l10 lab=vp_ptat}
C {devices/lab_pin.sym} 220 -430 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 220 -400 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MT2c L=2 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l13 lab=tail}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l14 lab=vpc_ptat}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l15 lab=tail_t2}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=MT3a L=8 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -370 0 0 {name=l17 lab=tail_t3}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l18 lab=vp_ptat}
C {devices/lab_pin.sym} 420 -430 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 420 -400 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MT3c L=2 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l21 lab=tail}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l22 lab=vpc_ptat}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l23 lab=tail_t3}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l24 lab=VDD}
T {three PTAT quarter units, 90 nA at 27 C} 0 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.5 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l25 lab=d1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l26 lab=inp}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l27 lab=tail}
C {devices/lab_pin.sym} 20 0 0 0 {name=l28 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=M2 L=0.5 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 0 {name=l29 lab=o1}
C {devices/lab_pin.sym} 180 0 0 0 {name=l30 lab=inn}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l31 lab=tail}
C {devices/lab_pin.sym} 220 0 0 0 {name=l32 lab=tail}
T {LVT pair, well at the tail for headroom at slow -40 C. 1 um2 keeps p low} 0 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M3 L=8 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l33 lab=d1}
C {devices/lab_pin.sym} -20 200 0 0 {name=l34 lab=d1}
C {devices/lab_pin.sym} 20 230 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 20 200 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M4 L=8 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l37 lab=o1}
C {devices/lab_pin.sym} 180 200 0 0 {name=l38 lab=d1}
C {devices/lab_pin.sym} 220 230 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 220 200 0 0 {name=l40 lab=VSS}
T {narrow and long, lifts d1 for the sink M6} 0 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MBa L=8 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -370 0 0 {name=l41 lab=nbias_b}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l42 lab=vp_ptat}
C {devices/lab_pin.sym} 620 -430 0 0 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 620 -400 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MBc L=2 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l45 lab=nbias}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l46 lab=vpc_ptat}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l47 lab=nbias_b}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M5 L=4 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l49 lab=nbias}
C {devices/lab_pin.sym} 580 200 0 0 {name=l50 lab=nbias}
C {devices/lab_pin.sym} 620 230 0 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 620 200 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M6 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l53 lab=tail2}
C {devices/lab_pin.sym} 780 200 0 0 {name=l54 lab=nbias}
C {devices/lab_pin.sym} 820 230 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 820 200 0 0 {name=l56 lab=VSS}
T {local sink bias. Every unit on vp_ptat conducts all the time, so a firing comparator does not kick the shared PTAT gates} 600 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M7 L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l57 lab=o2}
C {devices/lab_pin.sym} 580 0 0 0 {name=l58 lab=o1}
C {devices/lab_pin.sym} 620 30 0 0 {name=l59 lab=tail2}
C {devices/lab_pin.sym} 620 0 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M8 L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l61 lab=dm}
C {devices/lab_pin.sym} 780 0 0 0 {name=l62 lab=d1}
C {devices/lab_pin.sym} 820 30 0 0 {name=l63 lab=tail2}
C {devices/lab_pin.sym} 820 0 0 0 {name=l64 lab=VSS}
T {wide pair in weak inversion leaves about 120 mV on M6 at slow -40 C} 600 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -150 0 0 {name=M9 L=1 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -120 0 0 {name=l65 lab=o2}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l66 lab=dm}
C {devices/lab_pin.sym} 620 -180 0 0 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 620 -150 0 0 {name=l68 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 -150 0 0 {name=M10 L=1 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -120 0 0 {name=l69 lab=dm}
C {devices/lab_pin.sym} 780 -150 0 0 {name=l70 lab=dm}
C {devices/lab_pin.sym} 820 -180 0 0 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 820 -150 0 0 {name=l72 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=MHa L=8 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -370 0 0 {name=l73 lab=hyst_h}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l74 lab=vp_ptat}
C {devices/lab_pin.sym} 1220 -430 0 0 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 1220 -400 0 0 {name=l76 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=MHc L=2 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l77 lab=hyst}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l78 lab=vpc_ptat}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l79 lab=hyst_h}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l80 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l81 lab=o1}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l82 lab=o2}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l83 lab=hyst}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l85 lab=VSS}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l86 lab=out}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l87 lab=hyst}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l88 lab=VDD}
T {one quarter unit into o1 once o2 falls (about 40 mV of hysteresis), into VSS otherwise} 1200 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -100 0 0 {name=M13 L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -70 0 0 {name=l89 lab=out}
C {devices/lab_pin.sym} 1780 -100 0 0 {name=l90 lab=o2}
C {devices/lab_pin.sym} 1820 -130 0 0 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 1820 -100 0 0 {name=l92 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 100 0 0 {name=M14 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 70 0 0 {name=l93 lab=out}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l94 lab=o2}
C {devices/lab_pin.sym} 1820 130 0 0 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 1820 100 0 0 {name=l96 lab=VSS}
T {L = 0.5 limits crowbar current while o2 slews} 1800 150 0 0 0.2 0.2 {}
