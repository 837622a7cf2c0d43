v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -580 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 -560 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -600 -540 0 0 {name=p3 lab=vp_ptat}
C {devices/ipin.sym} -600 -520 0 0 {name=p4 lab=vpc_ptat}
C {devices/ipin.sym} -600 -500 0 0 {name=p5 lab=vn_ref}
C {devices/ipin.sym} -600 -480 0 0 {name=p6 lab=vnc_ref}
C {devices/ipin.sym} -600 -460 0 0 {name=p7 lab=cal}
C {devices/opin.sym} -600 -440 0 0 {name=p8 lab=ramp_ref}
C {devices/opin.sym} -600 -420 0 0 {name=p9 lab=ramp_dac}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mtop_ptat L=8 W=0.84 nf=1 mult=12 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=mid_ptat}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vp_ptat}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {12 PTAT quarter units, 3 I_PTAT, 0.25 to 0.5 uA} 40 -70 0 0 0.15 0.15 {}
T {quarter-unit cascode, as in ptat_core} 400 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 0 0 0 {name=Mcas_ptat L=2 W=1 nf=1 mult=12 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 30 0 1 {name=l5 lab=isub}
C {devices/lab_pin.sym} 380 -30 0 1 {name=l6 lab=mid_ptat}
C {devices/lab_pin.sym} 340 0 0 0 {name=l7 lab=vpc_ptat}
C {devices/lab_pin.sym} 380 0 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=Mtop_ref L=8 W=1 nf=1 mult=5 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l9 lab=mid_ref}
C {devices/lab_pin.sym} 740 30 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 700 0 0 0 {name=l11 lab=vn_ref}
C {devices/lab_pin.sym} 740 0 0 1 {name=l12 lab=VSS}
T {5 reference quarter units, 1.25 I_REF, 0.21 to 0.3 uA} 760 -70 0 0 0.15 0.15 {}
T {cascode of the I_REF units, as in iref_gen} 1120 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=Mcas_ref L=2 W=1 nf=1 mult=5 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l13 lab=isub}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l14 lab=mid_ref}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l15 lab=vnc_ref}
C {devices/lab_pin.sym} 1100 0 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=Mtop_sub L=5 W=10 nf=1 mult=4 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l17 lab=mid_sub}
C {devices/lab_pin.sym} 20 330 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} -20 300 0 0 {name=l19 lab=isub}
C {devices/lab_pin.sym} 20 300 0 1 {name=l20 lab=VSS}
T {I_SUB diode, 31 to 207 nA. W/L of 8, so isub sits 0.37 V or more above VSS at 85 C, room for both devices of the stack} 40 230 0 0 0.15 0.15 {}
T {on vnc_sub: 0.2 V or more across it and 0.14 V or more below it from -40 to 85 C. On vnc_ref it had 25 mV at 85 C and bowed the copy ratio} 400 230 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 300 0 0 {name=Mcas_sub L=2 W=10 nf=1 mult=4 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 270 0 1 {name=l21 lab=isub}
C {devices/lab_pin.sym} 380 330 0 1 {name=l22 lab=mid_sub}
C {devices/lab_pin.sym} 340 300 0 0 {name=l23 lab=vnc_sub}
C {devices/lab_pin.sym} 380 300 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 300 0 0 {name=Mtop_subcopy L=5 W=10 nf=1 mult=4 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 270 0 1 {name=l25 lab=mid_subcopy}
C {devices/lab_pin.sym} 740 330 0 1 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 700 300 0 0 {name=l27 lab=isub}
C {devices/lab_pin.sym} 740 300 0 1 {name=l28 lab=VSS}
T {I_SUB copy, as the diode} 760 230 0 0 0.15 0.15 {}
T {as Mcas_sub, so both bottoms see the same drain voltage} 1120 230 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 300 0 0 {name=Mcas_subcopy L=2 W=10 nf=1 mult=4 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 270 0 1 {name=l29 lab=sub_out}
C {devices/lab_pin.sym} 1100 330 0 1 {name=l30 lab=mid_subcopy}
C {devices/lab_pin.sym} 1060 300 0 0 {name=l31 lab=vnc_sub}
C {devices/lab_pin.sym} 1100 300 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=Msub_on L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l33 lab=gate_dac}
C {devices/lab_pin.sym} 20 630 0 1 {name=l34 lab=sub_out}
C {devices/lab_pin.sym} -20 600 0 0 {name=l35 lab=cal_b}
C {devices/lab_pin.sym} 20 600 0 1 {name=l36 lab=VSS}
T {I_SUB is steered, never switched off, so isub stays put when cal changes. The cascode takes the switch drop} 40 530 0 0 0.15 0.15 {}
T {takes I_SUB to VDD while cal is high} 400 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 600 0 0 {name=Msub_dump L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 570 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 380 630 0 1 {name=l38 lab=sub_out}
C {devices/lab_pin.sym} 340 600 0 0 {name=l39 lab=cal}
C {devices/lab_pin.sym} 380 600 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=Mtop_refcopy L=8 W=1 nf=1 mult=4 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 1 {name=l41 lab=mid_refcopy}
C {devices/lab_pin.sym} 20 930 0 1 {name=l42 lab=VSS}
C {devices/lab_pin.sym} -20 900 0 0 {name=l43 lab=vn_ref}
C {devices/lab_pin.sym} 20 900 0 1 {name=l44 lab=VSS}
T {same unit as the I_REF diode in iref_gen, I_REF of 0.17 to 0.24 uA. While cal is high it feeds both ramps} 40 830 0 0 0.15 0.15 {}
T {cascode of the I_REF copy} 400 830 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 900 0 0 {name=Mcas_refcopy L=2 W=1 nf=1 mult=4 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 870 0 1 {name=l45 lab=gate_ref}
C {devices/lab_pin.sym} 380 930 0 1 {name=l46 lab=mid_refcopy}
C {devices/lab_pin.sym} 340 900 0 0 {name=l47 lab=vnc_ref}
C {devices/lab_pin.sym} 380 900 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=Mjoin_n L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l49 lab=gate_dac}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l50 lab=gate_ref}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l51 lab=cal}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l52 lab=VSS}
T {joins the mirror gates while cal is high, so the unity code sees only out_ref against out_dac} 40 1130 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 1200 0 0 {name=Mjoin_p L=0.35 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 1230 0 1 {name=l53 lab=gate_dac}
C {devices/lab_pin.sym} 380 1170 0 1 {name=l54 lab=gate_ref}
C {devices/lab_pin.sym} 340 1200 0 0 {name=l55 lab=cal_b}
C {devices/lab_pin.sym} 380 1200 0 1 {name=l56 lab=VDD}
T {LVT, the gates sit near mid-supply at slow -40 C} 400 1130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1200 0 0 {name=Mcas_on L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1170 0 1 {name=l57 lab=cas_in_dac}
C {devices/lab_pin.sym} 740 1230 0 1 {name=l58 lab=vpc_ptat}
C {devices/lab_pin.sym} 700 1200 0 0 {name=l59 lab=cal_b}
C {devices/lab_pin.sym} 740 1200 0 1 {name=l60 lab=VSS}
T {in_dac stops conducting while cal is high, so no current crosses the join} 760 1130 0 0 0.15 0.15 {}
T {pulls cas_in_dac to VDD while cal is high} 1120 1130 0 0 0.15 0.15 {}
T {cal_b inverter, no static current} 1480 1130 0 0 0.15 0.15 {}
T {cal_b inverter} 1840 1130 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1200 0 0 {name=Mcas_off L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1230 0 1 {name=l61 lab=cas_in_dac}
C {devices/lab_pin.sym} 1100 1170 0 1 {name=l62 lab=VDD}
C {devices/lab_pin.sym} 1060 1200 0 0 {name=l63 lab=cal_b}
C {devices/lab_pin.sym} 1100 1200 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1200 0 0 {name=Minv_p L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 1230 0 1 {name=l65 lab=cal_b}
C {devices/lab_pin.sym} 1460 1170 0 1 {name=l66 lab=VDD}
C {devices/lab_pin.sym} 1420 1200 0 0 {name=l67 lab=cal}
C {devices/lab_pin.sym} 1460 1200 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1200 0 0 {name=Minv_n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1170 0 1 {name=l69 lab=cal_b}
C {devices/lab_pin.sym} 1820 1230 0 1 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l71 lab=cal}
C {devices/lab_pin.sym} 1820 1200 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=Min_ref L=1 W=100 nf=1 mult=32 ad=29.0 pd=200.58 as=29.0 ps=200.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l73 lab=mid_in_ref}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l74 lab=VDD}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l75 lab=gate_ref}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l76 lab=VDD}
T {IC 0.02 at I_REF, fast 85 C} 40 1430 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1500 0 0 {name=Mcas_in_ref L=1 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1530 0 1 {name=l77 lab=gate_ref}
C {devices/lab_pin.sym} 380 1470 0 1 {name=l78 lab=mid_in_ref}
C {devices/lab_pin.sym} 340 1500 0 0 {name=l79 lab=vpc_ptat}
C {devices/lab_pin.sym} 380 1500 0 1 {name=l80 lab=VDD}
T {as the output cascode, so diode and output see the same drain voltage} 400 1430 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1500 0 0 {name=Mout_ref L=1 W=100 nf=1 mult=32 ad=29.0 pd=200.58 as=29.0 ps=200.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1530 0 1 {name=l81 lab=mid_out_ref}
C {devices/lab_pin.sym} 740 1470 0 1 {name=l82 lab=VDD}
C {devices/lab_pin.sym} 700 1500 0 0 {name=l83 lab=gate_ref}
C {devices/lab_pin.sym} 740 1500 0 1 {name=l84 lab=VDD}
T {3200 um2 each, their VTH mismatch sets the unity spread. Length rather than fingers, so ramp_dac settles faster after cal} 760 1430 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1500 0 0 {name=Mcas_out_ref L=1 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1530 0 1 {name=l85 lab=ramp_ref}
C {devices/lab_pin.sym} 1100 1470 0 1 {name=l86 lab=mid_out_ref}
C {devices/lab_pin.sym} 1060 1500 0 0 {name=l87 lab=vpc_ptat}
C {devices/lab_pin.sym} 1100 1500 0 1 {name=l88 lab=VDD}
T {kept small, its drain is the ramp} 1120 1430 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=Min_dac L=1 W=100 nf=1 mult=32 ad=29.0 pd=200.58 as=29.0 ps=200.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l89 lab=mid_in_dac}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l90 lab=VDD}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l91 lab=gate_dac}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l92 lab=VDD}
T {as Min_ref, I_SUB is copied 1:1} 40 1730 0 0 0.15 0.15 {}
T {as Mcas_in_ref, switched off while cal is high} 400 1730 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1800 0 0 {name=Mcas_in_dac L=1 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1830 0 1 {name=l93 lab=gate_dac}
C {devices/lab_pin.sym} 380 1770 0 1 {name=l94 lab=mid_in_dac}
C {devices/lab_pin.sym} 340 1800 0 0 {name=l95 lab=cas_in_dac}
C {devices/lab_pin.sym} 380 1800 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 1800 0 0 {name=Mout_dac L=1 W=100 nf=1 mult=32 ad=29.0 pd=200.58 as=29.0 ps=200.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1830 0 1 {name=l97 lab=mid_out_dac}
C {devices/lab_pin.sym} 740 1770 0 1 {name=l98 lab=VDD}
C {devices/lab_pin.sym} 700 1800 0 0 {name=l99 lab=gate_dac}
C {devices/lab_pin.sym} 740 1800 0 1 {name=l100 lab=VDD}
T {as Mout_ref, its partner while cal is high} 760 1730 0 0 0.15 0.15 {}
T {as Mcas_out_ref, its drain is ramp_dac} 1120 1730 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1800 0 0 {name=Mcas_out_dac L=1 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1830 0 1 {name=l101 lab=ramp_dac}
C {devices/lab_pin.sym} 1100 1770 0 1 {name=l102 lab=mid_out_dac}
C {devices/lab_pin.sym} 1060 1800 0 0 {name=l103 lab=vpc_ptat}
C {devices/lab_pin.sym} 1100 1800 0 1 {name=l104 lab=VDD}
C {devices/capa.sym} 0 2100 0 0 {name=Cwire_ref m=1 value=50f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 2070 0 1 {name=l105 lab=gate_ref}
C {devices/lab_pin.sym} 0 2130 0 1 {name=l106 lab=VSS}
T {wire estimate} 40 2030 0 0 0.15 0.15 {}
C {devices/capa.sym} 360 2100 0 0 {name=Cwire_dac m=1 value=50f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 360 2070 0 1 {name=l107 lab=gate_dac}
C {devices/lab_pin.sym} 360 2130 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=Mtop_subbias L=8 W=0.84 nf=1 mult=4 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l200 lab=mid_subbias}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l201 lab=VDD}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l202 lab=vp_ptat}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l203 lab=VDD}
T {4 PTAT quarter units for the I_SUB cascode bias, I_PTAT of 82 nA (slow -40 C) to 168 nA (fast 85 C)} 40 2330 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 2400 0 0 {name=Mcas_subbias L=2 W=1 nf=1 mult=4 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 2430 0 1 {name=l204 lab=vnc_sub}
C {devices/lab_pin.sym} 380 2370 0 1 {name=l205 lab=mid_subbias}
C {devices/lab_pin.sym} 340 2400 0 0 {name=l206 lab=vpc_ptat}
C {devices/lab_pin.sym} 380 2400 0 1 {name=l207 lab=VDD}
T {quarter-unit cascode} 400 2330 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 2400 0 0 {name=Mbias_sub L=2 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 2370 0 1 {name=l208 lab=vnc_sub}
C {devices/lab_pin.sym} 740 2430 0 1 {name=l209 lab=foot_sub}
C {devices/lab_pin.sym} 700 2400 0 0 {name=l210 lab=vnc_sub}
C {devices/lab_pin.sym} 740 2400 0 1 {name=l211 lab=VSS}
T {a tenth of Mcas_sub, so vnc_sub follows the cascode VGS over temperature and corner} 760 2330 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 2400 0 0 {name=Mbias_subfoot L=3 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 2370 0 1 {name=l212 lab=foot_sub}
C {devices/lab_pin.sym} 1100 2430 0 1 {name=l213 lab=VSS}
C {devices/lab_pin.sym} 1060 2400 0 0 {name=l214 lab=vnc_sub}
C {devices/lab_pin.sym} 1100 2400 0 1 {name=l215 lab=VSS}
T {self-cascode foot, 55 to 86 mV. mid_sub sits about UT ln(10 I_PTAT/I_SUB) above it, 0.14 to 0.17 V} 1120 2330 0 0 0.15 0.15 {}
