* extracted units: three of plate9, two sizes on plate_ref, one shorted dummy, one switch
.subckt cap_array VDD VSS ramp_ref plate9 plate_ref
X0 plate_ref VSS sky130_fd_pr__cap_mim_m3_1 l=6.29 w=6.29
X1 plate9 VSS sky130_fd_pr__cap_mim_m3_1 l=6.29 w=6.29
X2 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=6.29 w=6.29
X3 plate9 VSS sky130_fd_pr__cap_mim_m3_1 w=6.29 l=6.29
X4 plate_ref VSS sky130_fd_pr__cap_mim_m3_1 l=2.85 w=2.85
X5 ramp_ref VDD plate_ref VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=4 m=4
X6 plate9 VSS sky130_fd_pr__cap_mim_m3_1 l=6.29 w=6.29
C0 plate9 VSS 1.5f
.ends
