v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 -380 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -600 -360 0 0 {name=p3 lab=req_ref}
C {devices/ipin.sym} -600 -340 0 0 {name=p4 lab=req_dac}
C {devices/opin.sym} -600 -320 0 0 {name=p5 lab=win_ref}
C {devices/opin.sym} -600 -300 0 0 {name=p6 lab=win_dac}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPR1 L=8 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l1 lab=hold_ref}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=req_ref}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MPR2 L=8 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l5 lab=hold_ref}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l6 lab=hold_dac}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNR1 L=8 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l9 lab=hold_ref}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 lab=hold_dac}
C {devices/lab_pin.sym} 20 30 0 0 {name=l11 lab=stack_r}
C {devices/lab_pin.sym} 20 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNR2 L=8 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l13 lab=stack_r}
C {devices/lab_pin.sym} -20 200 0 0 {name=l14 lab=req_ref}
C {devices/lab_pin.sym} 20 230 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 200 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MPD1 L=8 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l17 lab=hold_dac}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l18 lab=req_dac}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=MPD2 L=8 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l21 lab=hold_dac}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l22 lab=hold_ref}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MND1 L=8 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l25 lab=hold_dac}
C {devices/lab_pin.sym} 580 0 0 0 {name=l26 lab=hold_ref}
C {devices/lab_pin.sym} 620 30 0 0 {name=l27 lab=stack_d}
C {devices/lab_pin.sym} 620 0 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MND2 L=8 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l29 lab=stack_d}
C {devices/lab_pin.sym} 580 200 0 0 {name=l30 lab=req_dac}
C {devices/lab_pin.sym} 620 230 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 620 200 0 0 {name=l32 lab=VSS}
T {cross-coupled NAND latch, both halves drawn alike} 0 260 0 0 0.2 0.2 {}
T {The request device sits at the bottom of each stack. On top it would share the stack node's charge into a held-high node when the late request arrives, and could flip the latch.} 0 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=MFRP L=0.15 W=0.84 nf=1 mult=1 ad=0.244 pd=2.26 as=0.244 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l33 lab=win_ref}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l34 lab=hold_ref}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l35 lab=hold_dac}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MFRN L=0.15 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l37 lab=win_ref}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l38 lab=hold_ref}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -200 0 0 {name=MFDP L=0.15 W=0.84 nf=1 mult=1 ad=0.244 pd=2.26 as=0.244 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -170 0 0 {name=l41 lab=win_dac}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l42 lab=hold_dac}
C {devices/lab_pin.sym} 1620 -230 0 0 {name=l43 lab=hold_ref}
C {devices/lab_pin.sym} 1620 -200 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MFDN L=0.15 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l45 lab=win_dac}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l46 lab=hold_dac}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l48 lab=VSS}
T {filter: a grant rises only once its latch node is a threshold below the other, so both grants stay low while the latch is metastable} 1200 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MCR L=0.15 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l61 lab=stack_r}
C {devices/lab_pin.sym} 180 200 0 0 {name=l62 lab=win_dac}
C {devices/lab_pin.sym} 220 230 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 220 200 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MCD L=0.15 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l65 lab=stack_d}
C {devices/lab_pin.sym} 780 200 0 0 {name=l66 lab=win_ref}
C {devices/lab_pin.sym} 820 230 0 0 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 820 200 0 0 {name=l68 lab=VSS}
T {MCR and MCD, minimum size: the winner's grant clamps the loser's stack node to VSS. Left floating near 1 V, that node has no conductance of its own when the late request turns the bottom device on, and in a conversion at tt and -40 C the simulated latch landed in its other state in that one time step. With the clamp it held. Logic is unchanged: the clamp acts only while the loser's top device is off.} 0 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -600 0 0 {name=CHR model=cap_mim_m3_1 W=18 L=18 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -630 0 0 {name=l69 lab=hold_ref}
C {devices/lab_pin.sym} 400 -570 0 0 {name=l70 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -600 0 0 {name=CHD model=cap_mim_m3_1 W=18 L=18 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -630 0 0 {name=l71 lab=hold_dac}
C {devices/lab_pin.sym} 600 -570 0 0 {name=l72 lab=VSS}
T {The latch is slow on purpose: its eight devices are W=0.42 L=8, and CHR and CHD put about 660 fF on each hold node, so a hold node takes at least 250 ns to switch at every corner (fast and -40 C is the quickest) and a grant follows its request by 160 to 450 ns. With minimum devices the latch settled within one time step of the solver, and the Newton solve of the next step could land in its other stable state. The regeneration time constant is at most 1.8 us (slow, -40 C), so the controller's tie call after 5 cycles is still 5 time constants.} 0 -700 0 0 0.2 0.2 {}
