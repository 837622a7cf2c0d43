v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 -380 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -600 -360 0 0 {name=p3 lab=vp_ptat}
C {devices/ipin.sym} -600 -340 0 0 {name=p4 lab=vpc_ptat}
C {devices/ipin.sym} -600 -320 0 0 {name=p5 lab=vn_ref}
C {devices/ipin.sym} -600 -300 0 0 {name=p6 lab=vnc_ref}
C {devices/ipin.sym} -600 -280 0 0 {name=p7 lab=cal}
C {devices/opin.sym} -600 -260 0 0 {name=p8 lab=ramp_ref}
C {devices/opin.sym} -600 -240 0 0 {name=p9 lab=ramp_dac}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mtop_ptat0 L=8 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=mid_ptat}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=vp_ptat}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {12 PTAT quarter units, 3 I_PTAT} 40 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 0 0 0 {name=Mcas_ptat0 L=2 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 30 0 1 {name=l5 lab=isub}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=vpc_ptat}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l7 lab=mid_ptat}
C {devices/lab_pin.sym} 340 0 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 640 0 0 0 {name=Mtop_ptat1 L=8 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 30 0 1 {name=l9 lab=mid_ptat}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 lab=vp_ptat}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 660 0 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=Mcas_ptat1 L=2 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 30 0 1 {name=l13 lab=isub}
C {devices/lab_pin.sym} 940 0 0 0 {name=l14 lab=vpc_ptat}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l15 lab=mid_ptat}
C {devices/lab_pin.sym} 980 0 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1280 0 0 0 {name=Mtop_ptat2 L=8 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l17 lab=mid_ptat}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l18 lab=vp_ptat}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=Mcas_ptat2 L=2 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l21 lab=isub}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l22 lab=vpc_ptat}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l23 lab=mid_ptat}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1920 0 0 0 {name=Mtop_ptat3 L=8 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 30 0 1 {name=l25 lab=mid_ptat}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l26 lab=vp_ptat}
C {devices/lab_pin.sym} 1940 -30 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 1940 0 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2240 0 0 0 {name=Mcas_ptat3 L=2 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 30 0 1 {name=l29 lab=isub}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l30 lab=vpc_ptat}
C {devices/lab_pin.sym} 2260 -30 0 1 {name=l31 lab=mid_ptat}
C {devices/lab_pin.sym} 2260 0 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=Mtop_ptat4 L=8 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 1 {name=l33 lab=mid_ptat}
C {devices/lab_pin.sym} -20 260 0 0 {name=l34 lab=vp_ptat}
C {devices/lab_pin.sym} 20 230 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 20 260 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 320 260 0 0 {name=Mcas_ptat4 L=2 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 290 0 1 {name=l37 lab=isub}
C {devices/lab_pin.sym} 300 260 0 0 {name=l38 lab=vpc_ptat}
C {devices/lab_pin.sym} 340 230 0 1 {name=l39 lab=mid_ptat}
C {devices/lab_pin.sym} 340 260 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 640 260 0 0 {name=Mtop_ptat5 L=8 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 290 0 1 {name=l41 lab=mid_ptat}
C {devices/lab_pin.sym} 620 260 0 0 {name=l42 lab=vp_ptat}
C {devices/lab_pin.sym} 660 230 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 660 260 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 960 260 0 0 {name=Mcas_ptat5 L=2 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 290 0 1 {name=l45 lab=isub}
C {devices/lab_pin.sym} 940 260 0 0 {name=l46 lab=vpc_ptat}
C {devices/lab_pin.sym} 980 230 0 1 {name=l47 lab=mid_ptat}
C {devices/lab_pin.sym} 980 260 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1280 260 0 0 {name=Mtop_ptat6 L=8 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 290 0 1 {name=l49 lab=mid_ptat}
C {devices/lab_pin.sym} 1260 260 0 0 {name=l50 lab=vp_ptat}
C {devices/lab_pin.sym} 1300 230 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 1300 260 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 260 0 0 {name=Mcas_ptat6 L=2 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 290 0 1 {name=l53 lab=isub}
C {devices/lab_pin.sym} 1580 260 0 0 {name=l54 lab=vpc_ptat}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l55 lab=mid_ptat}
C {devices/lab_pin.sym} 1620 260 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1920 260 0 0 {name=Mtop_ptat7 L=8 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 290 0 1 {name=l57 lab=mid_ptat}
C {devices/lab_pin.sym} 1900 260 0 0 {name=l58 lab=vp_ptat}
C {devices/lab_pin.sym} 1940 230 0 1 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 1940 260 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2240 260 0 0 {name=Mcas_ptat7 L=2 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 290 0 1 {name=l61 lab=isub}
C {devices/lab_pin.sym} 2220 260 0 0 {name=l62 lab=vpc_ptat}
C {devices/lab_pin.sym} 2260 230 0 1 {name=l63 lab=mid_ptat}
C {devices/lab_pin.sym} 2260 260 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=Mtop_ptat8 L=8 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 550 0 1 {name=l65 lab=mid_ptat}
C {devices/lab_pin.sym} -20 520 0 0 {name=l66 lab=vp_ptat}
C {devices/lab_pin.sym} 20 490 0 1 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 20 520 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 320 520 0 0 {name=Mcas_ptat8 L=2 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 550 0 1 {name=l69 lab=isub}
C {devices/lab_pin.sym} 300 520 0 0 {name=l70 lab=vpc_ptat}
C {devices/lab_pin.sym} 340 490 0 1 {name=l71 lab=mid_ptat}
C {devices/lab_pin.sym} 340 520 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 640 520 0 0 {name=Mtop_ptat9 L=8 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 550 0 1 {name=l73 lab=mid_ptat}
C {devices/lab_pin.sym} 620 520 0 0 {name=l74 lab=vp_ptat}
C {devices/lab_pin.sym} 660 490 0 1 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 660 520 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 960 520 0 0 {name=Mcas_ptat9 L=2 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 550 0 1 {name=l77 lab=isub}
C {devices/lab_pin.sym} 940 520 0 0 {name=l78 lab=vpc_ptat}
C {devices/lab_pin.sym} 980 490 0 1 {name=l79 lab=mid_ptat}
C {devices/lab_pin.sym} 980 520 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1280 520 0 0 {name=Mtop_ptat10 L=8 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 550 0 1 {name=l81 lab=mid_ptat}
C {devices/lab_pin.sym} 1260 520 0 0 {name=l82 lab=vp_ptat}
C {devices/lab_pin.sym} 1300 490 0 1 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 1300 520 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 520 0 0 {name=Mcas_ptat10 L=2 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 550 0 1 {name=l85 lab=isub}
C {devices/lab_pin.sym} 1580 520 0 0 {name=l86 lab=vpc_ptat}
C {devices/lab_pin.sym} 1620 490 0 1 {name=l87 lab=mid_ptat}
C {devices/lab_pin.sym} 1620 520 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1920 520 0 0 {name=Mtop_ptat11 L=8 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 550 0 1 {name=l89 lab=mid_ptat}
C {devices/lab_pin.sym} 1900 520 0 0 {name=l90 lab=vp_ptat}
C {devices/lab_pin.sym} 1940 490 0 1 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 1940 520 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2240 520 0 0 {name=Mcas_ptat11 L=2 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 550 0 1 {name=l93 lab=isub}
C {devices/lab_pin.sym} 2220 520 0 0 {name=l94 lab=vpc_ptat}
C {devices/lab_pin.sym} 2260 490 0 1 {name=l95 lab=mid_ptat}
C {devices/lab_pin.sym} 2260 520 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=Mtop_ref0 L=8 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 1 {name=l97 lab=mid_ref}
C {devices/lab_pin.sym} -20 780 0 0 {name=l98 lab=vn_ref}
C {devices/lab_pin.sym} 20 810 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 20 780 0 1 {name=l100 lab=VSS}
T {5 reference quarter units, 1.25 I_REF} 40 720 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 780 0 0 {name=Mcas_ref0 L=2 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 750 0 1 {name=l101 lab=isub}
C {devices/lab_pin.sym} 300 780 0 0 {name=l102 lab=vnc_ref}
C {devices/lab_pin.sym} 340 810 0 1 {name=l103 lab=mid_ref}
C {devices/lab_pin.sym} 340 780 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 780 0 0 {name=Mtop_ref1 L=8 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 750 0 1 {name=l105 lab=mid_ref}
C {devices/lab_pin.sym} 620 780 0 0 {name=l106 lab=vn_ref}
C {devices/lab_pin.sym} 660 810 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 660 780 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 780 0 0 {name=Mcas_ref1 L=2 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 750 0 1 {name=l109 lab=isub}
C {devices/lab_pin.sym} 940 780 0 0 {name=l110 lab=vnc_ref}
C {devices/lab_pin.sym} 980 810 0 1 {name=l111 lab=mid_ref}
C {devices/lab_pin.sym} 980 780 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1280 780 0 0 {name=Mtop_ref2 L=8 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 750 0 1 {name=l113 lab=mid_ref}
C {devices/lab_pin.sym} 1260 780 0 0 {name=l114 lab=vn_ref}
C {devices/lab_pin.sym} 1300 810 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 1300 780 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 780 0 0 {name=Mcas_ref2 L=2 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 750 0 1 {name=l117 lab=isub}
C {devices/lab_pin.sym} 1580 780 0 0 {name=l118 lab=vnc_ref}
C {devices/lab_pin.sym} 1620 810 0 1 {name=l119 lab=mid_ref}
C {devices/lab_pin.sym} 1620 780 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1920 780 0 0 {name=Mtop_ref3 L=8 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 750 0 1 {name=l121 lab=mid_ref}
C {devices/lab_pin.sym} 1900 780 0 0 {name=l122 lab=vn_ref}
C {devices/lab_pin.sym} 1940 810 0 1 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 1940 780 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2240 780 0 0 {name=Mcas_ref3 L=2 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 750 0 1 {name=l125 lab=isub}
C {devices/lab_pin.sym} 2220 780 0 0 {name=l126 lab=vnc_ref}
C {devices/lab_pin.sym} 2260 810 0 1 {name=l127 lab=mid_ref}
C {devices/lab_pin.sym} 2260 780 0 1 {name=l128 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=Mtop_ref4 L=8 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l129 lab=mid_ref}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l130 lab=vn_ref}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 1040 0 0 {name=Mcas_ref4 L=2 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 1010 0 1 {name=l133 lab=isub}
C {devices/lab_pin.sym} 300 1040 0 0 {name=l134 lab=vnc_ref}
C {devices/lab_pin.sym} 340 1070 0 1 {name=l135 lab=mid_ref}
C {devices/lab_pin.sym} 340 1040 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 1040 0 0 {name=Mtop_sub0 L=8 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 1010 0 1 {name=l137 lab=mid_sub}
C {devices/lab_pin.sym} 620 1040 0 0 {name=l138 lab=isub}
C {devices/lab_pin.sym} 660 1070 0 1 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 660 1040 0 1 {name=l140 lab=VSS}
T {I_SUB diode, low-voltage cascode} 680 980 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1040 0 0 {name=Mcas_sub0 L=2 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1010 0 1 {name=l141 lab=isub}
C {devices/lab_pin.sym} 940 1040 0 0 {name=l142 lab=vnc_ref}
C {devices/lab_pin.sym} 980 1070 0 1 {name=l143 lab=mid_sub}
C {devices/lab_pin.sym} 980 1040 0 1 {name=l144 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1040 0 0 {name=Mtop_sub1 L=8 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1010 0 1 {name=l145 lab=mid_sub}
C {devices/lab_pin.sym} 1260 1040 0 0 {name=l146 lab=isub}
C {devices/lab_pin.sym} 1300 1070 0 1 {name=l147 lab=VSS}
C {devices/lab_pin.sym} 1300 1040 0 1 {name=l148 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1040 0 0 {name=Mcas_sub1 L=2 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1010 0 1 {name=l149 lab=isub}
C {devices/lab_pin.sym} 1580 1040 0 0 {name=l150 lab=vnc_ref}
C {devices/lab_pin.sym} 1620 1070 0 1 {name=l151 lab=mid_sub}
C {devices/lab_pin.sym} 1620 1040 0 1 {name=l152 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1040 0 0 {name=Mtop_sub2 L=8 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 1010 0 1 {name=l153 lab=mid_sub}
C {devices/lab_pin.sym} 1900 1040 0 0 {name=l154 lab=isub}
C {devices/lab_pin.sym} 1940 1070 0 1 {name=l155 lab=VSS}
C {devices/lab_pin.sym} 1940 1040 0 1 {name=l156 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1040 0 0 {name=Mcas_sub2 L=2 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 1010 0 1 {name=l157 lab=isub}
C {devices/lab_pin.sym} 2220 1040 0 0 {name=l158 lab=vnc_ref}
C {devices/lab_pin.sym} 2260 1070 0 1 {name=l159 lab=mid_sub}
C {devices/lab_pin.sym} 2260 1040 0 1 {name=l160 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=Mtop_sub3 L=8 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l161 lab=mid_sub}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l162 lab=isub}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l163 lab=VSS}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l164 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 1300 0 0 {name=Mcas_sub3 L=2 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 1270 0 1 {name=l165 lab=isub}
C {devices/lab_pin.sym} 300 1300 0 0 {name=l166 lab=vnc_ref}
C {devices/lab_pin.sym} 340 1330 0 1 {name=l167 lab=mid_sub}
C {devices/lab_pin.sym} 340 1300 0 1 {name=l168 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 1300 0 0 {name=Mtop_subcopy0 L=8 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 1270 0 1 {name=l169 lab=mid_subcopy}
C {devices/lab_pin.sym} 620 1300 0 0 {name=l170 lab=gate_subcopy}
C {devices/lab_pin.sym} 660 1330 0 1 {name=l171 lab=VSS}
C {devices/lab_pin.sym} 660 1300 0 1 {name=l172 lab=VSS}
T {I_SUB copy, on while cal is low} 680 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1300 0 0 {name=Mcas_subcopy0 L=2 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1270 0 1 {name=l173 lab=gate_dac}
C {devices/lab_pin.sym} 940 1300 0 0 {name=l174 lab=vnc_ref}
C {devices/lab_pin.sym} 980 1330 0 1 {name=l175 lab=mid_subcopy}
C {devices/lab_pin.sym} 980 1300 0 1 {name=l176 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1300 0 0 {name=Mtop_subcopy1 L=8 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1270 0 1 {name=l177 lab=mid_subcopy}
C {devices/lab_pin.sym} 1260 1300 0 0 {name=l178 lab=gate_subcopy}
C {devices/lab_pin.sym} 1300 1330 0 1 {name=l179 lab=VSS}
C {devices/lab_pin.sym} 1300 1300 0 1 {name=l180 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1300 0 0 {name=Mcas_subcopy1 L=2 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1270 0 1 {name=l181 lab=gate_dac}
C {devices/lab_pin.sym} 1580 1300 0 0 {name=l182 lab=vnc_ref}
C {devices/lab_pin.sym} 1620 1330 0 1 {name=l183 lab=mid_subcopy}
C {devices/lab_pin.sym} 1620 1300 0 1 {name=l184 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1300 0 0 {name=Mtop_subcopy2 L=8 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 1270 0 1 {name=l185 lab=mid_subcopy}
C {devices/lab_pin.sym} 1900 1300 0 0 {name=l186 lab=gate_subcopy}
C {devices/lab_pin.sym} 1940 1330 0 1 {name=l187 lab=VSS}
C {devices/lab_pin.sym} 1940 1300 0 1 {name=l188 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1300 0 0 {name=Mcas_subcopy2 L=2 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 1270 0 1 {name=l189 lab=gate_dac}
C {devices/lab_pin.sym} 2220 1300 0 0 {name=l190 lab=vnc_ref}
C {devices/lab_pin.sym} 2260 1330 0 1 {name=l191 lab=mid_subcopy}
C {devices/lab_pin.sym} 2260 1300 0 1 {name=l192 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1560 0 0 {name=Mtop_subcopy3 L=8 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l193 lab=mid_subcopy}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l194 lab=gate_subcopy}
C {devices/lab_pin.sym} 20 1590 0 1 {name=l195 lab=VSS}
C {devices/lab_pin.sym} 20 1560 0 1 {name=l196 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 1560 0 0 {name=Mcas_subcopy3 L=2 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 1530 0 1 {name=l197 lab=gate_dac}
C {devices/lab_pin.sym} 300 1560 0 0 {name=l198 lab=vnc_ref}
C {devices/lab_pin.sym} 340 1590 0 1 {name=l199 lab=mid_subcopy}
C {devices/lab_pin.sym} 340 1560 0 1 {name=l200 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 1560 0 0 {name=Mtop_calcopy0 L=8 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 1530 0 1 {name=l201 lab=mid_calcopy}
C {devices/lab_pin.sym} 620 1560 0 0 {name=l202 lab=gate_calcopy}
C {devices/lab_pin.sym} 660 1590 0 1 {name=l203 lab=VSS}
C {devices/lab_pin.sym} 660 1560 0 1 {name=l204 lab=VSS}
T {I_REF copy, on while cal is high} 680 1500 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1560 0 0 {name=Mcas_calcopy0 L=2 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1530 0 1 {name=l205 lab=gate_dac}
C {devices/lab_pin.sym} 940 1560 0 0 {name=l206 lab=vnc_ref}
C {devices/lab_pin.sym} 980 1590 0 1 {name=l207 lab=mid_calcopy}
C {devices/lab_pin.sym} 980 1560 0 1 {name=l208 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1560 0 0 {name=Mtop_calcopy1 L=8 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1530 0 1 {name=l209 lab=mid_calcopy}
C {devices/lab_pin.sym} 1260 1560 0 0 {name=l210 lab=gate_calcopy}
C {devices/lab_pin.sym} 1300 1590 0 1 {name=l211 lab=VSS}
C {devices/lab_pin.sym} 1300 1560 0 1 {name=l212 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1560 0 0 {name=Mcas_calcopy1 L=2 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1530 0 1 {name=l213 lab=gate_dac}
C {devices/lab_pin.sym} 1580 1560 0 0 {name=l214 lab=vnc_ref}
C {devices/lab_pin.sym} 1620 1590 0 1 {name=l215 lab=mid_calcopy}
C {devices/lab_pin.sym} 1620 1560 0 1 {name=l216 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1560 0 0 {name=Mtop_calcopy2 L=8 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 1530 0 1 {name=l217 lab=mid_calcopy}
C {devices/lab_pin.sym} 1900 1560 0 0 {name=l218 lab=gate_calcopy}
C {devices/lab_pin.sym} 1940 1590 0 1 {name=l219 lab=VSS}
C {devices/lab_pin.sym} 1940 1560 0 1 {name=l220 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1560 0 0 {name=Mcas_calcopy2 L=2 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 1530 0 1 {name=l221 lab=gate_dac}
C {devices/lab_pin.sym} 2220 1560 0 0 {name=l222 lab=vnc_ref}
C {devices/lab_pin.sym} 2260 1590 0 1 {name=l223 lab=mid_calcopy}
C {devices/lab_pin.sym} 2260 1560 0 1 {name=l224 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1820 0 0 {name=Mtop_calcopy3 L=8 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l225 lab=mid_calcopy}
C {devices/lab_pin.sym} -20 1820 0 0 {name=l226 lab=gate_calcopy}
C {devices/lab_pin.sym} 20 1850 0 1 {name=l227 lab=VSS}
C {devices/lab_pin.sym} 20 1820 0 1 {name=l228 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 1820 0 0 {name=Mcas_calcopy3 L=2 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 1790 0 1 {name=l229 lab=gate_dac}
C {devices/lab_pin.sym} 300 1820 0 0 {name=l230 lab=vnc_ref}
C {devices/lab_pin.sym} 340 1850 0 1 {name=l231 lab=mid_calcopy}
C {devices/lab_pin.sym} 340 1820 0 1 {name=l232 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 1820 0 0 {name=Msub_on L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 1790 0 1 {name=l233 lab=gate_subcopy}
C {devices/lab_pin.sym} 620 1820 0 0 {name=l234 lab=cal_b}
C {devices/lab_pin.sym} 660 1850 0 1 {name=l235 lab=isub}
C {devices/lab_pin.sym} 660 1820 0 1 {name=l236 lab=VSS}
T {switches the top gates, which sit lower than vnc_ref} 680 1760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1820 0 0 {name=Msub_off L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1790 0 1 {name=l237 lab=gate_subcopy}
C {devices/lab_pin.sym} 940 1820 0 0 {name=l238 lab=cal}
C {devices/lab_pin.sym} 980 1850 0 1 {name=l239 lab=VSS}
C {devices/lab_pin.sym} 980 1820 0 1 {name=l240 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1820 0 0 {name=Mcal_on L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1790 0 1 {name=l241 lab=gate_calcopy}
C {devices/lab_pin.sym} 1260 1820 0 0 {name=l242 lab=cal}
C {devices/lab_pin.sym} 1300 1850 0 1 {name=l243 lab=vn_ref}
C {devices/lab_pin.sym} 1300 1820 0 1 {name=l244 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1820 0 0 {name=Mcal_off L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1790 0 1 {name=l245 lab=gate_calcopy}
C {devices/lab_pin.sym} 1580 1820 0 0 {name=l246 lab=cal_b}
C {devices/lab_pin.sym} 1620 1850 0 1 {name=l247 lab=VSS}
C {devices/lab_pin.sym} 1620 1820 0 1 {name=l248 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1920 1820 0 0 {name=Minv_p L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 1850 0 1 {name=l249 lab=cal_b}
C {devices/lab_pin.sym} 1900 1820 0 0 {name=l250 lab=cal}
C {devices/lab_pin.sym} 1940 1790 0 1 {name=l251 lab=VDD}
C {devices/lab_pin.sym} 1940 1820 0 1 {name=l252 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1820 0 0 {name=Minv_n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 1790 0 1 {name=l253 lab=cal_b}
C {devices/lab_pin.sym} 2220 1820 0 0 {name=l254 lab=cal}
C {devices/lab_pin.sym} 2260 1850 0 1 {name=l255 lab=VSS}
C {devices/lab_pin.sym} 2260 1820 0 1 {name=l256 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 2080 0 0 {name=Mtop_refcopy0 L=8 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2050 0 1 {name=l257 lab=mid_refcopy}
C {devices/lab_pin.sym} -20 2080 0 0 {name=l258 lab=vn_ref}
C {devices/lab_pin.sym} 20 2110 0 1 {name=l259 lab=VSS}
C {devices/lab_pin.sym} 20 2080 0 1 {name=l260 lab=VSS}
T {I_REF copy for ramp_ref} 40 2020 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 2080 0 0 {name=Mcas_refcopy0 L=2 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 2050 0 1 {name=l261 lab=gate_ref}
C {devices/lab_pin.sym} 300 2080 0 0 {name=l262 lab=vnc_ref}
C {devices/lab_pin.sym} 340 2110 0 1 {name=l263 lab=mid_refcopy}
C {devices/lab_pin.sym} 340 2080 0 1 {name=l264 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 2080 0 0 {name=Mtop_refcopy1 L=8 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 2050 0 1 {name=l265 lab=mid_refcopy}
C {devices/lab_pin.sym} 620 2080 0 0 {name=l266 lab=vn_ref}
C {devices/lab_pin.sym} 660 2110 0 1 {name=l267 lab=VSS}
C {devices/lab_pin.sym} 660 2080 0 1 {name=l268 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 2080 0 0 {name=Mcas_refcopy1 L=2 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 2050 0 1 {name=l269 lab=gate_ref}
C {devices/lab_pin.sym} 940 2080 0 0 {name=l270 lab=vnc_ref}
C {devices/lab_pin.sym} 980 2110 0 1 {name=l271 lab=mid_refcopy}
C {devices/lab_pin.sym} 980 2080 0 1 {name=l272 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1280 2080 0 0 {name=Mtop_refcopy2 L=8 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 2050 0 1 {name=l273 lab=mid_refcopy}
C {devices/lab_pin.sym} 1260 2080 0 0 {name=l274 lab=vn_ref}
C {devices/lab_pin.sym} 1300 2110 0 1 {name=l275 lab=VSS}
C {devices/lab_pin.sym} 1300 2080 0 1 {name=l276 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2080 0 0 {name=Mcas_refcopy2 L=2 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2050 0 1 {name=l277 lab=gate_ref}
C {devices/lab_pin.sym} 1580 2080 0 0 {name=l278 lab=vnc_ref}
C {devices/lab_pin.sym} 1620 2110 0 1 {name=l279 lab=mid_refcopy}
C {devices/lab_pin.sym} 1620 2080 0 1 {name=l280 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1920 2080 0 0 {name=Mtop_refcopy3 L=8 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 2050 0 1 {name=l281 lab=mid_refcopy}
C {devices/lab_pin.sym} 1900 2080 0 0 {name=l282 lab=vn_ref}
C {devices/lab_pin.sym} 1940 2110 0 1 {name=l283 lab=VSS}
C {devices/lab_pin.sym} 1940 2080 0 1 {name=l284 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2240 2080 0 0 {name=Mcas_refcopy3 L=2 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 2050 0 1 {name=l285 lab=gate_ref}
C {devices/lab_pin.sym} 2220 2080 0 0 {name=l286 lab=vnc_ref}
C {devices/lab_pin.sym} 2260 2110 0 1 {name=l287 lab=mid_refcopy}
C {devices/lab_pin.sym} 2260 2080 0 1 {name=l288 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 2340 0 0 {name=Min_dac0 L=0.5 W=100 nf=1 mult=1 ad=29.0 pd=200.58 as=29.0 ps=200.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l289 lab=mid_in_dac}
C {devices/lab_pin.sym} -20 2340 0 0 {name=l290 lab=gate_dac}
C {devices/lab_pin.sym} 20 2310 0 1 {name=l291 lab=VDD}
C {devices/lab_pin.sym} 20 2340 0 1 {name=l292 lab=VDD}
T {8 x 100/0.5, IC about 0.02 at I_REF} 40 2280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 2340 0 0 {name=Min_dac1 L=0.5 W=100 nf=1 mult=1 ad=29.0 pd=200.58 as=29.0 ps=200.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 2370 0 1 {name=l293 lab=mid_in_dac}
C {devices/lab_pin.sym} 300 2340 0 0 {name=l294 lab=gate_dac}
C {devices/lab_pin.sym} 340 2310 0 1 {name=l295 lab=VDD}
C {devices/lab_pin.sym} 340 2340 0 1 {name=l296 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 640 2340 0 0 {name=Min_dac2 L=0.5 W=100 nf=1 mult=1 ad=29.0 pd=200.58 as=29.0 ps=200.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 2370 0 1 {name=l297 lab=mid_in_dac}
C {devices/lab_pin.sym} 620 2340 0 0 {name=l298 lab=gate_dac}
C {devices/lab_pin.sym} 660 2310 0 1 {name=l299 lab=VDD}
C {devices/lab_pin.sym} 660 2340 0 1 {name=l300 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 960 2340 0 0 {name=Min_dac3 L=0.5 W=100 nf=1 mult=1 ad=29.0 pd=200.58 as=29.0 ps=200.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 2370 0 1 {name=l301 lab=mid_in_dac}
C {devices/lab_pin.sym} 940 2340 0 0 {name=l302 lab=gate_dac}
C {devices/lab_pin.sym} 980 2310 0 1 {name=l303 lab=VDD}
C {devices/lab_pin.sym} 980 2340 0 1 {name=l304 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1280 2340 0 0 {name=Min_dac4 L=0.5 W=100 nf=1 mult=1 ad=29.0 pd=200.58 as=29.0 ps=200.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 2370 0 1 {name=l305 lab=mid_in_dac}
C {devices/lab_pin.sym} 1260 2340 0 0 {name=l306 lab=gate_dac}
C {devices/lab_pin.sym} 1300 2310 0 1 {name=l307 lab=VDD}
C {devices/lab_pin.sym} 1300 2340 0 1 {name=l308 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2340 0 0 {name=Min_dac5 L=0.5 W=100 nf=1 mult=1 ad=29.0 pd=200.58 as=29.0 ps=200.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2370 0 1 {name=l309 lab=mid_in_dac}
C {devices/lab_pin.sym} 1580 2340 0 0 {name=l310 lab=gate_dac}
C {devices/lab_pin.sym} 1620 2310 0 1 {name=l311 lab=VDD}
C {devices/lab_pin.sym} 1620 2340 0 1 {name=l312 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1920 2340 0 0 {name=Min_dac6 L=0.5 W=100 nf=1 mult=1 ad=29.0 pd=200.58 as=29.0 ps=200.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 2370 0 1 {name=l313 lab=mid_in_dac}
C {devices/lab_pin.sym} 1900 2340 0 0 {name=l314 lab=gate_dac}
C {devices/lab_pin.sym} 1940 2310 0 1 {name=l315 lab=VDD}
C {devices/lab_pin.sym} 1940 2340 0 1 {name=l316 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2240 2340 0 0 {name=Min_dac7 L=0.5 W=100 nf=1 mult=1 ad=29.0 pd=200.58 as=29.0 ps=200.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 2370 0 1 {name=l317 lab=mid_in_dac}
C {devices/lab_pin.sym} 2220 2340 0 0 {name=l318 lab=gate_dac}
C {devices/lab_pin.sym} 2260 2310 0 1 {name=l319 lab=VDD}
C {devices/lab_pin.sym} 2260 2340 0 1 {name=l320 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 2600 0 0 {name=Mcas_in_dac L=1 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2630 0 1 {name=l321 lab=gate_dac}
C {devices/lab_pin.sym} -20 2600 0 0 {name=l322 lab=vpc_ptat}
C {devices/lab_pin.sym} 20 2570 0 1 {name=l323 lab=mid_in_dac}
C {devices/lab_pin.sym} 20 2600 0 1 {name=l324 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 320 2600 0 0 {name=Mout_dac0 L=0.5 W=100 nf=1 mult=1 ad=29.0 pd=200.58 as=29.0 ps=200.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 2630 0 1 {name=l325 lab=mid_out_dac}
C {devices/lab_pin.sym} 300 2600 0 0 {name=l326 lab=gate_dac}
C {devices/lab_pin.sym} 340 2570 0 1 {name=l327 lab=VDD}
C {devices/lab_pin.sym} 340 2600 0 1 {name=l328 lab=VDD}
T {every unit conducts in every mode} 360 2540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 2600 0 0 {name=Mout_dac1 L=0.5 W=100 nf=1 mult=1 ad=29.0 pd=200.58 as=29.0 ps=200.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 2630 0 1 {name=l329 lab=mid_out_dac}
C {devices/lab_pin.sym} 620 2600 0 0 {name=l330 lab=gate_dac}
C {devices/lab_pin.sym} 660 2570 0 1 {name=l331 lab=VDD}
C {devices/lab_pin.sym} 660 2600 0 1 {name=l332 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 960 2600 0 0 {name=Mout_dac2 L=0.5 W=100 nf=1 mult=1 ad=29.0 pd=200.58 as=29.0 ps=200.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 2630 0 1 {name=l333 lab=mid_out_dac}
C {devices/lab_pin.sym} 940 2600 0 0 {name=l334 lab=gate_dac}
C {devices/lab_pin.sym} 980 2570 0 1 {name=l335 lab=VDD}
C {devices/lab_pin.sym} 980 2600 0 1 {name=l336 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1280 2600 0 0 {name=Mout_dac3 L=0.5 W=100 nf=1 mult=1 ad=29.0 pd=200.58 as=29.0 ps=200.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 2630 0 1 {name=l337 lab=mid_out_dac}
C {devices/lab_pin.sym} 1260 2600 0 0 {name=l338 lab=gate_dac}
C {devices/lab_pin.sym} 1300 2570 0 1 {name=l339 lab=VDD}
C {devices/lab_pin.sym} 1300 2600 0 1 {name=l340 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2600 0 0 {name=Mout_dac4 L=0.5 W=100 nf=1 mult=1 ad=29.0 pd=200.58 as=29.0 ps=200.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2630 0 1 {name=l341 lab=mid_out_dac}
C {devices/lab_pin.sym} 1580 2600 0 0 {name=l342 lab=gate_dac}
C {devices/lab_pin.sym} 1620 2570 0 1 {name=l343 lab=VDD}
C {devices/lab_pin.sym} 1620 2600 0 1 {name=l344 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1920 2600 0 0 {name=Mout_dac5 L=0.5 W=100 nf=1 mult=1 ad=29.0 pd=200.58 as=29.0 ps=200.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 2630 0 1 {name=l345 lab=mid_out_dac}
C {devices/lab_pin.sym} 1900 2600 0 0 {name=l346 lab=gate_dac}
C {devices/lab_pin.sym} 1940 2570 0 1 {name=l347 lab=VDD}
C {devices/lab_pin.sym} 1940 2600 0 1 {name=l348 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2240 2600 0 0 {name=Mout_dac6 L=0.5 W=100 nf=1 mult=1 ad=29.0 pd=200.58 as=29.0 ps=200.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 2630 0 1 {name=l349 lab=mid_out_dac}
C {devices/lab_pin.sym} 2220 2600 0 0 {name=l350 lab=gate_dac}
C {devices/lab_pin.sym} 2260 2570 0 1 {name=l351 lab=VDD}
C {devices/lab_pin.sym} 2260 2600 0 1 {name=l352 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 2860 0 0 {name=Mout_dac7 L=0.5 W=100 nf=1 mult=1 ad=29.0 pd=200.58 as=29.0 ps=200.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2890 0 1 {name=l353 lab=mid_out_dac}
C {devices/lab_pin.sym} -20 2860 0 0 {name=l354 lab=gate_dac}
C {devices/lab_pin.sym} 20 2830 0 1 {name=l355 lab=VDD}
C {devices/lab_pin.sym} 20 2860 0 1 {name=l356 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 320 2860 0 0 {name=Mcas_dac L=1 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 2890 0 1 {name=l357 lab=ramp_dac}
C {devices/lab_pin.sym} 300 2860 0 0 {name=l358 lab=vpc_ptat}
C {devices/lab_pin.sym} 340 2830 0 1 {name=l359 lab=mid_out_dac}
C {devices/lab_pin.sym} 340 2860 0 1 {name=l360 lab=VDD}
T {single output cascode, its drain is the ramp} 360 2800 0 0 0.15 0.15 {}
C {devices/capa.sym} 640 2860 0 0 {name=Cwire_dac m=1 value=50f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 640 2830 0 1 {name=l361 lab=gate_dac}
C {devices/lab_pin.sym} 640 2890 0 1 {name=l362 lab=VSS}
T {wire estimate} 680 2800 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 2860 0 0 {name=Min_ref0 L=0.5 W=100 nf=1 mult=1 ad=29.0 pd=200.58 as=29.0 ps=200.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 2890 0 1 {name=l363 lab=mid_in_ref}
C {devices/lab_pin.sym} 940 2860 0 0 {name=l364 lab=gate_ref}
C {devices/lab_pin.sym} 980 2830 0 1 {name=l365 lab=VDD}
C {devices/lab_pin.sym} 980 2860 0 1 {name=l366 lab=VDD}
T {8 x 100/0.5, IC about 0.02 at I_REF} 1000 2800 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 2860 0 0 {name=Min_ref1 L=0.5 W=100 nf=1 mult=1 ad=29.0 pd=200.58 as=29.0 ps=200.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 2890 0 1 {name=l367 lab=mid_in_ref}
C {devices/lab_pin.sym} 1260 2860 0 0 {name=l368 lab=gate_ref}
C {devices/lab_pin.sym} 1300 2830 0 1 {name=l369 lab=VDD}
C {devices/lab_pin.sym} 1300 2860 0 1 {name=l370 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2860 0 0 {name=Min_ref2 L=0.5 W=100 nf=1 mult=1 ad=29.0 pd=200.58 as=29.0 ps=200.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2890 0 1 {name=l371 lab=mid_in_ref}
C {devices/lab_pin.sym} 1580 2860 0 0 {name=l372 lab=gate_ref}
C {devices/lab_pin.sym} 1620 2830 0 1 {name=l373 lab=VDD}
C {devices/lab_pin.sym} 1620 2860 0 1 {name=l374 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1920 2860 0 0 {name=Min_ref3 L=0.5 W=100 nf=1 mult=1 ad=29.0 pd=200.58 as=29.0 ps=200.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 2890 0 1 {name=l375 lab=mid_in_ref}
C {devices/lab_pin.sym} 1900 2860 0 0 {name=l376 lab=gate_ref}
C {devices/lab_pin.sym} 1940 2830 0 1 {name=l377 lab=VDD}
C {devices/lab_pin.sym} 1940 2860 0 1 {name=l378 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2240 2860 0 0 {name=Min_ref4 L=0.5 W=100 nf=1 mult=1 ad=29.0 pd=200.58 as=29.0 ps=200.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 2890 0 1 {name=l379 lab=mid_in_ref}
C {devices/lab_pin.sym} 2220 2860 0 0 {name=l380 lab=gate_ref}
C {devices/lab_pin.sym} 2260 2830 0 1 {name=l381 lab=VDD}
C {devices/lab_pin.sym} 2260 2860 0 1 {name=l382 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 3120 0 0 {name=Min_ref5 L=0.5 W=100 nf=1 mult=1 ad=29.0 pd=200.58 as=29.0 ps=200.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3150 0 1 {name=l383 lab=mid_in_ref}
C {devices/lab_pin.sym} -20 3120 0 0 {name=l384 lab=gate_ref}
C {devices/lab_pin.sym} 20 3090 0 1 {name=l385 lab=VDD}
C {devices/lab_pin.sym} 20 3120 0 1 {name=l386 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 320 3120 0 0 {name=Min_ref6 L=0.5 W=100 nf=1 mult=1 ad=29.0 pd=200.58 as=29.0 ps=200.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 3150 0 1 {name=l387 lab=mid_in_ref}
C {devices/lab_pin.sym} 300 3120 0 0 {name=l388 lab=gate_ref}
C {devices/lab_pin.sym} 340 3090 0 1 {name=l389 lab=VDD}
C {devices/lab_pin.sym} 340 3120 0 1 {name=l390 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 640 3120 0 0 {name=Min_ref7 L=0.5 W=100 nf=1 mult=1 ad=29.0 pd=200.58 as=29.0 ps=200.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 3150 0 1 {name=l391 lab=mid_in_ref}
C {devices/lab_pin.sym} 620 3120 0 0 {name=l392 lab=gate_ref}
C {devices/lab_pin.sym} 660 3090 0 1 {name=l393 lab=VDD}
C {devices/lab_pin.sym} 660 3120 0 1 {name=l394 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 960 3120 0 0 {name=Mcas_in_ref L=1 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 3150 0 1 {name=l395 lab=gate_ref}
C {devices/lab_pin.sym} 940 3120 0 0 {name=l396 lab=vpc_ptat}
C {devices/lab_pin.sym} 980 3090 0 1 {name=l397 lab=mid_in_ref}
C {devices/lab_pin.sym} 980 3120 0 1 {name=l398 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1280 3120 0 0 {name=Mout_ref0 L=0.5 W=100 nf=1 mult=1 ad=29.0 pd=200.58 as=29.0 ps=200.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 3150 0 1 {name=l399 lab=mid_out_ref}
C {devices/lab_pin.sym} 1260 3120 0 0 {name=l400 lab=gate_ref}
C {devices/lab_pin.sym} 1300 3090 0 1 {name=l401 lab=VDD}
C {devices/lab_pin.sym} 1300 3120 0 1 {name=l402 lab=VDD}
T {every unit conducts in every mode} 1320 3060 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 3120 0 0 {name=Mout_ref1 L=0.5 W=100 nf=1 mult=1 ad=29.0 pd=200.58 as=29.0 ps=200.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 3150 0 1 {name=l403 lab=mid_out_ref}
C {devices/lab_pin.sym} 1580 3120 0 0 {name=l404 lab=gate_ref}
C {devices/lab_pin.sym} 1620 3090 0 1 {name=l405 lab=VDD}
C {devices/lab_pin.sym} 1620 3120 0 1 {name=l406 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1920 3120 0 0 {name=Mout_ref2 L=0.5 W=100 nf=1 mult=1 ad=29.0 pd=200.58 as=29.0 ps=200.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 3150 0 1 {name=l407 lab=mid_out_ref}
C {devices/lab_pin.sym} 1900 3120 0 0 {name=l408 lab=gate_ref}
C {devices/lab_pin.sym} 1940 3090 0 1 {name=l409 lab=VDD}
C {devices/lab_pin.sym} 1940 3120 0 1 {name=l410 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2240 3120 0 0 {name=Mout_ref3 L=0.5 W=100 nf=1 mult=1 ad=29.0 pd=200.58 as=29.0 ps=200.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 3150 0 1 {name=l411 lab=mid_out_ref}
C {devices/lab_pin.sym} 2220 3120 0 0 {name=l412 lab=gate_ref}
C {devices/lab_pin.sym} 2260 3090 0 1 {name=l413 lab=VDD}
C {devices/lab_pin.sym} 2260 3120 0 1 {name=l414 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 3380 0 0 {name=Mout_ref4 L=0.5 W=100 nf=1 mult=1 ad=29.0 pd=200.58 as=29.0 ps=200.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3410 0 1 {name=l415 lab=mid_out_ref}
C {devices/lab_pin.sym} -20 3380 0 0 {name=l416 lab=gate_ref}
C {devices/lab_pin.sym} 20 3350 0 1 {name=l417 lab=VDD}
C {devices/lab_pin.sym} 20 3380 0 1 {name=l418 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 320 3380 0 0 {name=Mout_ref5 L=0.5 W=100 nf=1 mult=1 ad=29.0 pd=200.58 as=29.0 ps=200.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 3410 0 1 {name=l419 lab=mid_out_ref}
C {devices/lab_pin.sym} 300 3380 0 0 {name=l420 lab=gate_ref}
C {devices/lab_pin.sym} 340 3350 0 1 {name=l421 lab=VDD}
C {devices/lab_pin.sym} 340 3380 0 1 {name=l422 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 640 3380 0 0 {name=Mout_ref6 L=0.5 W=100 nf=1 mult=1 ad=29.0 pd=200.58 as=29.0 ps=200.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 3410 0 1 {name=l423 lab=mid_out_ref}
C {devices/lab_pin.sym} 620 3380 0 0 {name=l424 lab=gate_ref}
C {devices/lab_pin.sym} 660 3350 0 1 {name=l425 lab=VDD}
C {devices/lab_pin.sym} 660 3380 0 1 {name=l426 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 960 3380 0 0 {name=Mout_ref7 L=0.5 W=100 nf=1 mult=1 ad=29.0 pd=200.58 as=29.0 ps=200.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 3410 0 1 {name=l427 lab=mid_out_ref}
C {devices/lab_pin.sym} 940 3380 0 0 {name=l428 lab=gate_ref}
C {devices/lab_pin.sym} 980 3350 0 1 {name=l429 lab=VDD}
C {devices/lab_pin.sym} 980 3380 0 1 {name=l430 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1280 3380 0 0 {name=Mcas_ref L=1 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 3410 0 1 {name=l431 lab=ramp_ref}
C {devices/lab_pin.sym} 1260 3380 0 0 {name=l432 lab=vpc_ptat}
C {devices/lab_pin.sym} 1300 3350 0 1 {name=l433 lab=mid_out_ref}
C {devices/lab_pin.sym} 1300 3380 0 1 {name=l434 lab=VDD}
T {single output cascode, its drain is the ramp} 1320 3320 0 0 0.15 0.15 {}
C {devices/capa.sym} 1600 3380 0 0 {name=Cwire_ref m=1 value=50f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1600 3350 0 1 {name=l435 lab=gate_ref}
C {devices/lab_pin.sym} 1600 3410 0 1 {name=l436 lab=VSS}
T {wire estimate} 1640 3320 0 0 0.15 0.15 {}
