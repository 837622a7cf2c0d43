simtherm bias branches of ptat_core, iref_gen and subtractor

* supplies, one per block, and modes
vdd_ptat vdd_ptat 0 pwl(0 0 100u {vdd})
vdd_iref vdd_iref 0 pwl(0 0 100u {vdd})
vdd_sub vdd_sub 0 pwl(0 0 100u {vdd})
vhalf half 0 0
vcal cal 0 0

* circuit, ramps held at mid-ramp
xptat vdd_ptat 0 vp_ptat vpc_ptat ptat_core
xiref vdd_iref 0 vp_ptat vpc_ptat half vg vg vn_ref vnc_ref iref_gen
xsub vdd_sub 0 vp_ptat vpc_ptat vn_ref vnc_ref cal ramp_ref ramp_dac subtractor
vramp_ref ramp_ref 0 0.3
vramp_dac ramp_dac 0 0.3

* measurements
.control
set num_threads=1
save i(vdd_ptat) i(vdd_iref) i(vdd_sub) v(xiref.ve) v(xiref.vr)
save @m.xptat.xm1.msky130_fd_pr__nfet_01v8[id] @m.xptat.xmtop_b0.msky130_fd_pr__pfet_01v8[id] @m.xptat.xmtop_b1.msky130_fd_pr__pfet_01v8[id] @m.xptat.xmtop_b2.msky130_fd_pr__pfet_01v8[id] @m.xptat.xmtop_b3.msky130_fd_pr__pfet_01v8[id] @m.xptat.xmbias_n.msky130_fd_pr__nfet_01v8[id]
save @m.xiref.xmtop_pnp0.msky130_fd_pr__pfet_01v8[id] @m.xiref.xmtop_pnp1.msky130_fd_pr__pfet_01v8[id] @m.xiref.xmtop_pnp2.msky130_fd_pr__pfet_01v8[id] @m.xiref.xmtop_pnp3.msky130_fd_pr__pfet_01v8[id] @m.xiref.xmtail0.msky130_fd_pr__nfet_01v8[id] @m.xiref.xmtail1.msky130_fd_pr__nfet_01v8[id]
save @m.xiref.xmtail2.msky130_fd_pr__nfet_01v8[id] @m.xiref.xmin_p.msky130_fd_pr__nfet_01v8[id] @m.xiref.xmin_n.msky130_fd_pr__nfet_01v8[id] @m.xiref.xmtop_r0.msky130_fd_pr__pfet_01v8[id] @m.xiref.xmtop_r1.msky130_fd_pr__pfet_01v8[id] @m.xiref.xmtop_r2.msky130_fd_pr__pfet_01v8[id]
save @m.xiref.xmtop_r3.msky130_fd_pr__pfet_01v8[id] @m.xiref.xmtop_diode0.msky130_fd_pr__nfet_01v8[id] @m.xiref.xmtop_diode1.msky130_fd_pr__nfet_01v8[id] @m.xiref.xmtop_diode2.msky130_fd_pr__nfet_01v8[id] @m.xiref.xmtop_diode3.msky130_fd_pr__nfet_01v8[id] @m.xiref.xmbias_n0.msky130_fd_pr__nfet_01v8[id]
save @m.xsub.xmtop_ref0.msky130_fd_pr__nfet_01v8[id] @m.xsub.xmtop_ref1.msky130_fd_pr__nfet_01v8[id] @m.xsub.xmtop_ref2.msky130_fd_pr__nfet_01v8[id] @m.xsub.xmtop_ref3.msky130_fd_pr__nfet_01v8[id] @m.xsub.xmtop_ref4.msky130_fd_pr__nfet_01v8[id] @m.xsub.xmtop_sub0.msky130_fd_pr__nfet_01v8[id]
save @m.xsub.xmtop_sub1.msky130_fd_pr__nfet_01v8[id] @m.xsub.xmtop_sub2.msky130_fd_pr__nfet_01v8[id] @m.xsub.xmtop_sub3.msky130_fd_pr__nfet_01v8[id] @m.xsub.xmtop_refcopy0.msky130_fd_pr__nfet_01v8[id] @m.xsub.xmtop_refcopy1.msky130_fd_pr__nfet_01v8[id] @m.xsub.xmtop_refcopy2.msky130_fd_pr__nfet_01v8[id]
save @m.xsub.xmtop_refcopy3.msky130_fd_pr__nfet_01v8[id] @m.xsub.xmcas_ref.msky130_fd_pr__pfet_01v8[id] @m.xsub.xmtop_subcopy0.msky130_fd_pr__nfet_01v8[id] @m.xsub.xmtop_subcopy1.msky130_fd_pr__nfet_01v8[id] @m.xsub.xmtop_subcopy2.msky130_fd_pr__nfet_01v8[id] @m.xsub.xmtop_subcopy3.msky130_fd_pr__nfet_01v8[id]
save @m.xsub.xmcas_dac.msky130_fd_pr__pfet_01v8[id]
tran 200n 300u 0 200n

* operating point at the end of the run
meas tran ve find v(xiref.ve) at=300u
meas tran vr find v(xiref.vr) at=300u
meas tran d1 find @m.xptat.xm1.msky130_fd_pr__nfet_01v8[id] at=300u
let i_ptat_na = 1e9*(abs(d1))
meas tran d2 find @m.xptat.xmtop_b0.msky130_fd_pr__pfet_01v8[id] at=300u
meas tran d3 find @m.xptat.xmtop_b1.msky130_fd_pr__pfet_01v8[id] at=300u
meas tran d4 find @m.xptat.xmtop_b2.msky130_fd_pr__pfet_01v8[id] at=300u
meas tran d5 find @m.xptat.xmtop_b3.msky130_fd_pr__pfet_01v8[id] at=300u
let i_ptat_r_na = 1e9*(abs(d2) + abs(d3) + abs(d4) + abs(d5))
meas tran d6 find @m.xptat.xmbias_n.msky130_fd_pr__nfet_01v8[id] at=300u
let i_vpc_bias_na = 1e9*(abs(d6))
meas tran d7 find @m.xiref.xmtop_pnp0.msky130_fd_pr__pfet_01v8[id] at=300u
meas tran d8 find @m.xiref.xmtop_pnp1.msky130_fd_pr__pfet_01v8[id] at=300u
meas tran d9 find @m.xiref.xmtop_pnp2.msky130_fd_pr__pfet_01v8[id] at=300u
meas tran d10 find @m.xiref.xmtop_pnp3.msky130_fd_pr__pfet_01v8[id] at=300u
let i_pnp_na = 1e9*(abs(d7) + abs(d8) + abs(d9) + abs(d10))
meas tran d11 find @m.xiref.xmtail0.msky130_fd_pr__nfet_01v8[id] at=300u
meas tran d12 find @m.xiref.xmtail1.msky130_fd_pr__nfet_01v8[id] at=300u
meas tran d13 find @m.xiref.xmtail2.msky130_fd_pr__nfet_01v8[id] at=300u
let i_ota_tail_na = 1e9*(abs(d11) + abs(d12) + abs(d13))
meas tran d14 find @m.xiref.xmin_p.msky130_fd_pr__nfet_01v8[id] at=300u
let i_ota_out_na = 1e9*(abs(d14))
meas tran d15 find @m.xiref.xmin_n.msky130_fd_pr__nfet_01v8[id] at=300u
let i_ota_load_na = 1e9*(abs(d15))
meas tran d16 find @m.xiref.xmtop_r0.msky130_fd_pr__pfet_01v8[id] at=300u
meas tran d17 find @m.xiref.xmtop_r1.msky130_fd_pr__pfet_01v8[id] at=300u
meas tran d18 find @m.xiref.xmtop_r2.msky130_fd_pr__pfet_01v8[id] at=300u
meas tran d19 find @m.xiref.xmtop_r3.msky130_fd_pr__pfet_01v8[id] at=300u
let i_vbe_na = 1e9*(abs(d16) + abs(d17) + abs(d18) + abs(d19))
meas tran d20 find @m.xiref.xmtop_diode0.msky130_fd_pr__nfet_01v8[id] at=300u
meas tran d21 find @m.xiref.xmtop_diode1.msky130_fd_pr__nfet_01v8[id] at=300u
meas tran d22 find @m.xiref.xmtop_diode2.msky130_fd_pr__nfet_01v8[id] at=300u
meas tran d23 find @m.xiref.xmtop_diode3.msky130_fd_pr__nfet_01v8[id] at=300u
let i_ref_na = 1e9*(abs(d20) + abs(d21) + abs(d22) + abs(d23))
meas tran d24 find @m.xiref.xmbias_n0.msky130_fd_pr__nfet_01v8[id] at=300u
let i_vnc_bias_na = 1e9*(abs(d24))
meas tran d25 find @m.xsub.xmtop_ref0.msky130_fd_pr__nfet_01v8[id] at=300u
meas tran d26 find @m.xsub.xmtop_ref1.msky130_fd_pr__nfet_01v8[id] at=300u
meas tran d27 find @m.xsub.xmtop_ref2.msky130_fd_pr__nfet_01v8[id] at=300u
meas tran d28 find @m.xsub.xmtop_ref3.msky130_fd_pr__nfet_01v8[id] at=300u
meas tran d29 find @m.xsub.xmtop_ref4.msky130_fd_pr__nfet_01v8[id] at=300u
let i_sub_ref_na = 1e9*(abs(d25) + abs(d26) + abs(d27) + abs(d28) + abs(d29))
meas tran d30 find @m.xsub.xmtop_sub0.msky130_fd_pr__nfet_01v8[id] at=300u
meas tran d31 find @m.xsub.xmtop_sub1.msky130_fd_pr__nfet_01v8[id] at=300u
meas tran d32 find @m.xsub.xmtop_sub2.msky130_fd_pr__nfet_01v8[id] at=300u
meas tran d33 find @m.xsub.xmtop_sub3.msky130_fd_pr__nfet_01v8[id] at=300u
let i_sub_na = 1e9*(abs(d30) + abs(d31) + abs(d32) + abs(d33))
meas tran d34 find @m.xsub.xmtop_refcopy0.msky130_fd_pr__nfet_01v8[id] at=300u
meas tran d35 find @m.xsub.xmtop_refcopy1.msky130_fd_pr__nfet_01v8[id] at=300u
meas tran d36 find @m.xsub.xmtop_refcopy2.msky130_fd_pr__nfet_01v8[id] at=300u
meas tran d37 find @m.xsub.xmtop_refcopy3.msky130_fd_pr__nfet_01v8[id] at=300u
let i_ramp_ref_in_na = 1e9*(abs(d34) + abs(d35) + abs(d36) + abs(d37))
meas tran d38 find @m.xsub.xmcas_ref.msky130_fd_pr__pfet_01v8[id] at=300u
let i_ramp_ref_na = 1e9*(abs(d38))
meas tran d39 find @m.xsub.xmtop_subcopy0.msky130_fd_pr__nfet_01v8[id] at=300u
meas tran d40 find @m.xsub.xmtop_subcopy1.msky130_fd_pr__nfet_01v8[id] at=300u
meas tran d41 find @m.xsub.xmtop_subcopy2.msky130_fd_pr__nfet_01v8[id] at=300u
meas tran d42 find @m.xsub.xmtop_subcopy3.msky130_fd_pr__nfet_01v8[id] at=300u
let i_ramp_dac_in_na = 1e9*(abs(d39) + abs(d40) + abs(d41) + abs(d42))
meas tran d43 find @m.xsub.xmcas_dac.msky130_fd_pr__pfet_01v8[id] at=300u
let i_ramp_dac_na = 1e9*(abs(d43))
let i_sub_ptat_na = i_sub_ref_na + i_sub_na
meas tran s_ptat avg i(vdd_ptat) from=290u to=300u
let i_supply_ptat_na = -1e9*s_ptat
meas tran s_iref avg i(vdd_iref) from=290u to=300u
let i_supply_iref_na = -1e9*s_iref
meas tran s_sub avg i(vdd_sub) from=290u to=300u
let i_supply_sub_na = -1e9*s_sub

* the core must be running and the VBE loop closed
let offset_mv = 1000*(vr - ve)
if i_ptat_na < 20
  echo Error: PTAT core is off, I_PTAT = $&i_ptat_na nA
  quit 1
end
if abs(offset_mv) > 5
  echo Error: VBE loop open, vr - ve = $&offset_mv mV
  quit 1
end

* least bias branch, the I_SUB signal path left out
let i_branch_min_na = i_ptat_na
if i_ptat_r_na < i_branch_min_na
  let i_branch_min_na = i_ptat_r_na
end
if i_vpc_bias_na < i_branch_min_na
  let i_branch_min_na = i_vpc_bias_na
end
if i_pnp_na < i_branch_min_na
  let i_branch_min_na = i_pnp_na
end
if i_ota_tail_na < i_branch_min_na
  let i_branch_min_na = i_ota_tail_na
end
if i_ota_out_na < i_branch_min_na
  let i_branch_min_na = i_ota_out_na
end
if i_ota_load_na < i_branch_min_na
  let i_branch_min_na = i_ota_load_na
end
if i_vbe_na < i_branch_min_na
  let i_branch_min_na = i_vbe_na
end
if i_ref_na < i_branch_min_na
  let i_branch_min_na = i_ref_na
end
if i_vnc_bias_na < i_branch_min_na
  let i_branch_min_na = i_vnc_bias_na
end
if i_sub_ref_na < i_branch_min_na
  let i_branch_min_na = i_sub_ref_na
end
if i_sub_ptat_na < i_branch_min_na
  let i_branch_min_na = i_sub_ptat_na
end
if i_ramp_ref_in_na < i_branch_min_na
  let i_branch_min_na = i_ramp_ref_in_na
end
if i_ramp_ref_na < i_branch_min_na
  let i_branch_min_na = i_ramp_ref_na
end
echo ve_v = $&ve
echo i_ptat_na = $&i_ptat_na
echo i_ptat_r_na = $&i_ptat_r_na
echo i_vpc_bias_na = $&i_vpc_bias_na
echo i_pnp_na = $&i_pnp_na
echo i_ota_tail_na = $&i_ota_tail_na
echo i_ota_out_na = $&i_ota_out_na
echo i_ota_load_na = $&i_ota_load_na
echo i_vbe_na = $&i_vbe_na
echo i_ref_na = $&i_ref_na
echo i_vnc_bias_na = $&i_vnc_bias_na
echo i_sub_ref_na = $&i_sub_ref_na
echo i_sub_na = $&i_sub_na
echo i_ramp_ref_in_na = $&i_ramp_ref_in_na
echo i_ramp_ref_na = $&i_ramp_ref_na
echo i_ramp_dac_in_na = $&i_ramp_dac_in_na
echo i_ramp_dac_na = $&i_ramp_dac_na
echo i_sub_ptat_na = $&i_sub_ptat_na
echo i_supply_ptat_na = $&i_supply_ptat_na
echo i_supply_iref_na = $&i_supply_iref_na
echo i_supply_sub_na = $&i_supply_sub_na
let ratio_code = 960*i_ramp_dac_na/i_ramp_ref_na
echo ratio_code = $&ratio_code
echo i_branch_min_na = $&i_branch_min_na
.endc
