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
C {devices/ipin.sym} -600 -320 0 0 {name=p5 lab=half}
C {devices/opin.sym} -600 -300 0 0 {name=p6 lab=vg_out}
C {devices/ipin.sym} -600 -280 0 0 {name=p7 lab=vg_in}
C {devices/opin.sym} -600 -260 0 0 {name=p8 lab=vn_ref}
C {devices/opin.sym} -600 -240 0 0 {name=p9 lab=vnc_ref}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mtop_pnp L=8 W=0.84 nf=1 mult=4 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=mid_pnp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=vp_ptat}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {4 PTAT units into Q1, 120 nA at tt and 82 at
slow -40 C} 40 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 0 0 0 {name=Mcas_pnp L=2 W=1 nf=1 mult=4 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 30 0 1 {name=l5 lab=ve}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=vpc_ptat}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l7 lab=mid_pnp}
C {devices/lab_pin.sym} 340 0 0 1 {name=l8 lab=VDD}
T {L=2 cascode, same current as its top} 360 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pnp_05v5.sym} 0 260 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l33 lab=ve}
C {devices/lab_pin.sym} -20 260 0 0 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 20 290 0 1 {name=l35 lab=VSS}
T {larger kit pnp on Mtop_pnp's current, VBE
reaches 0.75 V at -40 C} 40 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 260 0 0 {name=Min_p L=2 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 230 0 1 {name=l36 lab=vg_out}
C {devices/lab_pin.sym} 300 260 0 0 {name=l37 lab=ve}
C {devices/lab_pin.sym} 340 290 0 1 {name=l38 lab=tail}
C {devices/lab_pin.sym} 340 260 0 1 {name=l39 lab=VSS}
T {NMOS pair, VBE is too low for PMOS. W=20 keeps
the tail out of triode at 85 C. 75 nA a side at
tt, 64 at slow 85 C, in both modes} 360 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 260 0 0 {name=Min_n L=2 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 230 0 1 {name=l40 lab=load}
C {devices/lab_pin.sym} 620 260 0 0 {name=l41 lab=vr}
C {devices/lab_pin.sym} 660 290 0 1 {name=l42 lab=tail}
C {devices/lab_pin.sym} 660 260 0 1 {name=l43 lab=VSS}
T {matched to Min_p} 680 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 260 0 0 {name=Mload_d L=4 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 290 0 1 {name=l44 lab=load}
C {devices/lab_pin.sym} 940 260 0 0 {name=l45 lab=load}
C {devices/lab_pin.sym} 980 230 0 1 {name=l46 lab=VDD}
C {devices/lab_pin.sym} 980 260 0 1 {name=l47 lab=VDD}
T {W=1 L=4 puts VSG within 20 mV of Mtop_r's, so
both drains sit alike. 75 nA at tt, 64 at slow
85 C. By the kit's threshold matching, their
mismatch sets more offset than the pair's} 1000 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 260 0 0 {name=Mload_o L=4 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 290 0 1 {name=l48 lab=vg_out}
C {devices/lab_pin.sym} 1260 260 0 0 {name=l49 lab=load}
C {devices/lab_pin.sym} 1300 230 0 1 {name=l50 lab=VDD}
C {devices/lab_pin.sym} 1300 260 0 1 {name=l51 lab=VDD}
T {matched to Mload_d} 1320 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 260 0 0 {name=Mtail L=8 W=1 nf=1 mult=3 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l52 lab=tail}
C {devices/lab_pin.sym} 1580 260 0 0 {name=l53 lab=vn_ref}
C {devices/lab_pin.sym} 1620 290 0 1 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 1620 260 0 1 {name=l55 lab=VSS}
T {3 units on vn_ref, 150 nA at tt and 128 at slow
85 C with half low, half of that with half high} 1640 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 260 0 0 {name=Mtail_half L=8 W=1 nf=1 mult=3 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 230 0 1 {name=l56 lab=tail}
C {devices/lab_pin.sym} 1900 260 0 0 {name=l57 lab=vn_half}
C {devices/lab_pin.sym} 1940 290 0 1 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 1940 260 0 1 {name=l59 lab=VSS}
T {3 units on vn_half restore the tail with half
high (75 nA at tt, 64 at slow 85 C), off with
half low} 1960 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 520 0 0 {name=Ccomp W=72 L=72 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 490 0 1 {name=l64 lab=VDD}
C {devices/lab_pin.sym} 0 550 0 1 {name=l65 lab=zero}
T {dominant pole on the OTA output, sized with
Rzero for 60 deg or more} 40 460 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 320 520 0 0 {name=Rzero1 L=10.5 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {devices/lab_pin.sym} 320 490 0 1 {name=l66 lab=zero}
C {devices/lab_pin.sym} 320 550 0 1 {name=l67 lab=vg_out}
C {devices/lab_pin.sym} 300 520 0 0 {name=l68 lab=VSS}
T {zero near the VBE/R node pole, short for the
gate load of vg_in} 360 460 0 0 0.15 0.15 {}
C {devices/capa.sym} 640 520 0 0 {name=Cwire_vg m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 640 490 0 1 {name=l69 lab=vg_in}
C {devices/lab_pin.sym} 640 550 0 1 {name=l70 lab=VSS}
T {wire estimate} 680 460 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 520 0 0 {name=Mtop_r L=8 W=0.84 nf=1 mult=4 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 550 0 1 {name=l71 lab=mid_r}
C {devices/lab_pin.sym} 940 520 0 0 {name=l72 lab=vg_in}
C {devices/lab_pin.sym} 980 490 0 1 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 980 520 0 1 {name=l74 lab=VDD}
T {4 VBE/R units, 95 nA at tt and 67 at slow 85 C} 1000 460 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 520 0 0 {name=Mcas_r L=2 W=1 nf=1 mult=4 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 550 0 1 {name=l75 lab=vr}
C {devices/lab_pin.sym} 1260 520 0 0 {name=l76 lab=vpc_ptat}
C {devices/lab_pin.sym} 1300 490 0 1 {name=l77 lab=mid_r}
C {devices/lab_pin.sym} 1300 520 0 1 {name=l78 lab=VDD}
T {L=2 cascode, same current as its top} 1320 460 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 960 780 0 0 {name=R1 L=89.5 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {devices/lab_pin.sym} 960 750 0 1 {name=l103 lab=vr}
C {devices/lab_pin.sym} 960 810 0 1 {name=l104 lab=rr1}
C {devices/lab_pin.sym} 940 780 0 0 {name=l105 lab=VSS}
T {R1 to R10, 10 x 89.5 um for VBE/R about 100 nA} 1000 720 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1280 780 0 0 {name=R2 L=89.5 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {devices/lab_pin.sym} 1280 750 0 1 {name=l106 lab=rr1}
C {devices/lab_pin.sym} 1280 810 0 1 {name=l107 lab=rr2}
C {devices/lab_pin.sym} 1260 780 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1600 780 0 0 {name=R3 L=89.5 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {devices/lab_pin.sym} 1600 750 0 1 {name=l109 lab=rr2}
C {devices/lab_pin.sym} 1600 810 0 1 {name=l110 lab=rr3}
C {devices/lab_pin.sym} 1580 780 0 0 {name=l111 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1920 780 0 0 {name=R4 L=89.5 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {devices/lab_pin.sym} 1920 750 0 1 {name=l112 lab=rr3}
C {devices/lab_pin.sym} 1920 810 0 1 {name=l113 lab=rr4}
C {devices/lab_pin.sym} 1900 780 0 0 {name=l114 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2240 780 0 0 {name=R5 L=89.5 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {devices/lab_pin.sym} 2240 750 0 1 {name=l115 lab=rr4}
C {devices/lab_pin.sym} 2240 810 0 1 {name=l116 lab=rr5}
C {devices/lab_pin.sym} 2220 780 0 0 {name=l117 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 1040 0 0 {name=R6 L=89.5 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {devices/lab_pin.sym} 0 1010 0 1 {name=l118 lab=rr5}
C {devices/lab_pin.sym} 0 1070 0 1 {name=l119 lab=rr6}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 320 1040 0 0 {name=R7 L=89.5 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {devices/lab_pin.sym} 320 1010 0 1 {name=l121 lab=rr6}
C {devices/lab_pin.sym} 320 1070 0 1 {name=l122 lab=rr7}
C {devices/lab_pin.sym} 300 1040 0 0 {name=l123 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 640 1040 0 0 {name=R8 L=89.5 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {devices/lab_pin.sym} 640 1010 0 1 {name=l124 lab=rr7}
C {devices/lab_pin.sym} 640 1070 0 1 {name=l125 lab=rr8}
C {devices/lab_pin.sym} 620 1040 0 0 {name=l126 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 960 1040 0 0 {name=R9 L=89.5 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {devices/lab_pin.sym} 960 1010 0 1 {name=l127 lab=rr8}
C {devices/lab_pin.sym} 960 1070 0 1 {name=l128 lab=rr9}
C {devices/lab_pin.sym} 940 1040 0 0 {name=l129 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1280 1040 0 0 {name=R10 L=89.5 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1010 0 1 {name=l130 lab=rr9}
C {devices/lab_pin.sym} 1280 1070 0 1 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 1260 1040 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1040 0 0 {name=Mtop_copy L=8 W=0.84 nf=1 mult=8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1070 0 1 {name=l133 lab=mid_copy}
C {devices/lab_pin.sym} 1580 1040 0 0 {name=l134 lab=vg_in}
C {devices/lab_pin.sym} 1620 1010 0 1 {name=l135 lab=VDD}
C {devices/lab_pin.sym} 1620 1040 0 1 {name=l136 lab=VDD}
T {VBE/R copy into the diode, 8 units, 190 nA at tt
and 133 at slow 85 C} 1640 980 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 1040 0 0 {name=Mcas_copy L=2 W=1 nf=1 mult=8 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 1070 0 1 {name=l137 lab=vn_ref}
C {devices/lab_pin.sym} 1900 1040 0 0 {name=l138 lab=vpc_ptat}
C {devices/lab_pin.sym} 1940 1010 0 1 {name=l139 lab=mid_copy}
C {devices/lab_pin.sym} 1940 1040 0 1 {name=l140 lab=VDD}
T {L=2 cascode, same current as its top} 1960 980 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1300 0 0 {name=Mtop_share L=8 W=0.84 nf=1 mult=7 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1330 0 1 {name=l165 lab=mid_share}
C {devices/lab_pin.sym} 1580 1300 0 0 {name=l166 lab=vp_ptat}
C {devices/lab_pin.sym} 1620 1270 0 1 {name=l167 lab=VDD}
C {devices/lab_pin.sym} 1620 1300 0 1 {name=l168 lab=VDD}
T {PTAT share, 7 units against the diode's 8, so 3.5
units of I_REF (52% at tt) in whole units. 209 nA at
tt and 143 at slow -40 C} 1640 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1560 0 0 {name=Mcas_share L=2 W=1 nf=1 mult=7 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1590 0 1 {name=l197 lab=vn_ref}
C {devices/lab_pin.sym} 1580 1560 0 0 {name=l198 lab=vpc_ptat}
C {devices/lab_pin.sym} 1620 1530 0 1 {name=l199 lab=mid_share}
C {devices/lab_pin.sym} 1620 1560 0 1 {name=l200 lab=VDD}
T {L=2 cascode, same current as its top} 1640 1500 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1560 0 0 {name=Mtop_diode L=8 W=1 nf=1 mult=8 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 1530 0 1 {name=l201 lab=mid_diode}
C {devices/lab_pin.sym} 1900 1560 0 0 {name=l202 lab=vn_ref}
C {devices/lab_pin.sym} 1940 1590 0 1 {name=l203 lab=VSS}
C {devices/lab_pin.sym} 1940 1560 0 1 {name=l204 lab=VSS}
T {I_REF diode, 8 units carrying 2 I_REF, 398 nA at
tt and 343 at slow -40 C with half low, half of that
with half high} 1960 1500 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1560 0 0 {name=Mcas_diode L=2 W=1 nf=1 mult=8 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 1530 0 1 {name=l205 lab=vn_ref}
C {devices/lab_pin.sym} 2220 1560 0 0 {name=l206 lab=vnc_ref}
C {devices/lab_pin.sym} 2260 1590 0 1 {name=l207 lab=mid_diode}
C {devices/lab_pin.sym} 2260 1560 0 1 {name=l208 lab=VSS}
T {L=2 cascode, same current as its top} 2280 1500 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1820 0 0 {name=Mtop_half L=8 W=1 nf=1 mult=8 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 1790 0 1 {name=l233 lab=mid_half}
C {devices/lab_pin.sym} 1900 1820 0 0 {name=l234 lab=vn_half}
C {devices/lab_pin.sym} 1940 1850 0 1 {name=l235 lab=VSS}
C {devices/lab_pin.sym} 1940 1820 0 1 {name=l236 lab=VSS}
T {8 units switched in by half, off with half low,
199 nA at tt and 171 at slow -40 C with half high} 1960 1760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1820 0 0 {name=Mcas_half L=2 W=1 nf=1 mult=8 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 1790 0 1 {name=l237 lab=vn_ref}
C {devices/lab_pin.sym} 2220 1820 0 0 {name=l238 lab=vnc_ref}
C {devices/lab_pin.sym} 2260 1850 0 1 {name=l239 lab=mid_half}
C {devices/lab_pin.sym} 2260 1820 0 1 {name=l240 lab=VSS}
T {L=2 cascode, same current as its top} 2280 1760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 2080 0 0 {name=Mhalf_on L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 2050 0 1 {name=l265 lab=vn_half}
C {devices/lab_pin.sym} 1900 2080 0 0 {name=l266 lab=half}
C {devices/lab_pin.sym} 1940 2110 0 1 {name=l267 lab=vn_ref}
C {devices/lab_pin.sym} 1940 2080 0 1 {name=l268 lab=VSS}
T {minimum switch on the top gates, which sit lower
than vnc_ref} 1960 2020 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 2080 0 0 {name=Mhalf_off L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 2050 0 1 {name=l269 lab=vn_half}
C {devices/lab_pin.sym} 2220 2080 0 0 {name=l270 lab=half_b}
C {devices/lab_pin.sym} 2260 2110 0 1 {name=l271 lab=VSS}
C {devices/lab_pin.sym} 2260 2080 0 1 {name=l272 lab=VSS}
T {holds vn_half at VSS with half low} 2280 2020 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2340 0 0 {name=Minv_p L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l273 lab=half_b}
C {devices/lab_pin.sym} -20 2340 0 0 {name=l274 lab=half}
C {devices/lab_pin.sym} 20 2310 0 1 {name=l275 lab=VDD}
C {devices/lab_pin.sym} 20 2340 0 1 {name=l276 lab=VDD}
T {minimum inverter for half_b, no static current} 40 2280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 2340 0 0 {name=Minv_n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 2310 0 1 {name=l277 lab=half_b}
C {devices/lab_pin.sym} 300 2340 0 0 {name=l278 lab=half}
C {devices/lab_pin.sym} 340 2370 0 1 {name=l279 lab=VSS}
C {devices/lab_pin.sym} 340 2340 0 1 {name=l280 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 640 2340 0 0 {name=Mtop_nc L=8 W=0.84 nf=1 mult=3 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 2370 0 1 {name=l281 lab=mid_nc}
C {devices/lab_pin.sym} 620 2340 0 0 {name=l282 lab=vp_ptat}
C {devices/lab_pin.sym} 660 2310 0 1 {name=l283 lab=VDD}
C {devices/lab_pin.sym} 660 2340 0 1 {name=l284 lab=VDD}
T {vnc_ref bias, 3 PTAT units in one leg, 90 nA at
tt and 61 at slow -40 C} 680 2280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 2340 0 0 {name=Mcas_nc L=2 W=1 nf=1 mult=3 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 2370 0 1 {name=l285 lab=vnc_ref}
C {devices/lab_pin.sym} 940 2340 0 0 {name=l286 lab=vpc_ptat}
C {devices/lab_pin.sym} 980 2310 0 1 {name=l287 lab=mid_nc}
C {devices/lab_pin.sym} 980 2340 0 1 {name=l288 lab=VDD}
T {L=2 cascode, same current as its top} 1000 2280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2600 0 0 {name=Mbias_n0 L=8 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2570 0 1 {name=l305 lab=vnc_ref}
C {devices/lab_pin.sym} -20 2600 0 0 {name=l306 lab=vnc_ref}
C {devices/lab_pin.sym} 20 2630 0 1 {name=l307 lab=nb1}
C {devices/lab_pin.sym} 20 2600 0 1 {name=l308 lab=VSS}
T {Mbias_n0 to n4, the long stack keeps 0.11 V or
more across the I_REF sinks at slow -40 C} 40 2540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 2600 0 0 {name=Mbias_n1 L=8 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 2570 0 1 {name=l309 lab=nb1}
C {devices/lab_pin.sym} 300 2600 0 0 {name=l310 lab=vnc_ref}
C {devices/lab_pin.sym} 340 2630 0 1 {name=l311 lab=nb2}
C {devices/lab_pin.sym} 340 2600 0 1 {name=l312 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 2600 0 0 {name=Mbias_n2 L=8 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 2570 0 1 {name=l313 lab=nb2}
C {devices/lab_pin.sym} 620 2600 0 0 {name=l314 lab=vnc_ref}
C {devices/lab_pin.sym} 660 2630 0 1 {name=l315 lab=nb3}
C {devices/lab_pin.sym} 660 2600 0 1 {name=l316 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 2600 0 0 {name=Mbias_n3 L=8 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 2570 0 1 {name=l317 lab=nb3}
C {devices/lab_pin.sym} 940 2600 0 0 {name=l318 lab=vnc_ref}
C {devices/lab_pin.sym} 980 2630 0 1 {name=l319 lab=nb4}
C {devices/lab_pin.sym} 980 2600 0 1 {name=l320 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2240 2340 0 0 {name=Mbias_n4 L=8 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 2310 0 1 {name=l402 lab=nb4}
C {devices/lab_pin.sym} 2220 2340 0 0 {name=l403 lab=vnc_ref}
C {devices/lab_pin.sym} 2260 2370 0 1 {name=l404 lab=VSS}
C {devices/lab_pin.sym} 2260 2340 0 1 {name=l405 lab=VSS}
C {devices/capa.sym} 1280 2600 0 0 {name=Cwire_vn m=1 value=50f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1280 2570 0 1 {name=l321 lab=vn_ref}
C {devices/lab_pin.sym} 1280 2630 0 1 {name=l322 lab=VSS}
T {wire estimate} 1320 2540 0 0 0.15 0.15 {}
C {devices/capa.sym} 1600 2600 0 0 {name=Cwire_vnc m=1 value=50f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1600 2570 0 1 {name=l323 lab=vnc_ref}
C {devices/lab_pin.sym} 1600 2630 0 1 {name=l324 lab=VSS}
T {wire estimate} 1640 2540 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 2860 0 0 {name=Cvn_ref W=15.5 L=15.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 2830 0 1 {name=l406 lab=vn_ref}
C {devices/lab_pin.sym} 1900 2890 0 1 {name=l407 lab=VSS}
T {0.5 pF holds vn_ref when half joins the 11 gates
on vn_half to it (dip 91 mV, not 135). 1 pF slowed
I_REF's start by up to 66 us} 1940 2800 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 2600 0 0 {name=Cvnc_ref W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 2570 0 1 {name=l400 lab=vnc_ref}
C {devices/lab_pin.sym} 1900 2630 0 1 {name=l401 lab=VSS}
T {1 pF holds vnc_ref during the supply ramp. With only the
cascode gates on it, the VBE loop closed 40 to 150 us later} 1940 2540 0 0 0.15 0.15 {}
