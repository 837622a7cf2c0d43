simtherm bias branches of ptat_core, iref_gen, subtractor and a comparator

* supplies, one per block, and modes
vdd_ptat vdd_ptat 0 pwl(0 0 100u {vdd})
vdd_iref vdd_iref 0 pwl(0 0 100u {vdd})
vdd_sub vdd_sub 0 pwl(0 0 100u {vdd})
vdd_cmp vdd_cmp 0 pwl(0 0 100u {vdd})
vhalf half 0 0
vcal cal 0 0

* circuit, ramps held at mid-ramp, the comparator below its threshold
xptat vdd_ptat 0 vp_ptat vpc_ptat ptat_core
xiref vdd_iref 0 vp_ptat vpc_ptat half vg vg vn_ref vnc_ref iref_gen
xsub vdd_sub 0 vp_ptat vpc_ptat vn_ref vnc_ref cal ramp_ref ramp_dac subtractor
vramp_ref ramp_ref 0 0.3
vramp_dac ramp_dac 0 0.3
vvth vth 0 0.6
xcmp vdd_cmp 0 ramp_ref vth vp_ptat vpc_ptat req comparator
xload 0 req 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* measurements
.control
set num_threads=1
save i(vdd_ptat) i(vdd_iref) i(vdd_sub) i(vdd_cmp) v(xiref.ve) v(xiref.vr)
save @m.xptat.xm1.msky130_fd_pr__nfet_01v8[id] @m.xptat.xmtop_b.msky130_fd_pr__pfet_01v8[id] @m.xptat.xmbias_n.msky130_fd_pr__nfet_01v8[id]
save @m.xiref.xmtop_pnp.msky130_fd_pr__pfet_01v8[id] @m.xiref.xmtail.msky130_fd_pr__nfet_01v8[id] @m.xiref.xmin_p.msky130_fd_pr__nfet_01v8[id] @m.xiref.xmin_n.msky130_fd_pr__nfet_01v8[id]
save @m.xiref.xmtop_r.msky130_fd_pr__pfet_01v8[id] @m.xiref.xmtop_diode.msky130_fd_pr__nfet_01v8[id] @m.xiref.xmbias_n0.msky130_fd_pr__nfet_01v8[id]
save @m.xsub.xmtop_ptat.msky130_fd_pr__pfet_01v8[id] @m.xsub.xmtop_ref.msky130_fd_pr__nfet_01v8[id] @m.xsub.xmtop_sub.msky130_fd_pr__nfet_01v8[id] @m.xsub.xmtop_refcopy.msky130_fd_pr__nfet_01v8[id]
save @m.xsub.xmcas_in_ref.msky130_fd_pr__pfet_01v8[id] @m.xsub.xmcas_out_ref.msky130_fd_pr__pfet_01v8[id] @m.xsub.xmcas_out_dac.msky130_fd_pr__pfet_01v8[id]
save @m.xcmp.xmt.msky130_fd_pr__pfet_01v8[id] @m.xcmp.xmb.msky130_fd_pr__pfet_01v8[id] @m.xcmp.xm6.msky130_fd_pr__nfet_01v8[id]
save @m.xcmp.xms1.msky130_fd_pr__pfet_01v8[id] @m.xcmp.xms2.msky130_fd_pr__pfet_01v8[id]
tran 200n 300u 0 200n

* operating point at the end of the run
let end = length(time) - 1
let na = 1e9
let i_ptat_na = na*abs(@m.xptat.xm1.msky130_fd_pr__nfet_01v8[id][end])
let i_ptat_r_na = na*abs(@m.xptat.xmtop_b.msky130_fd_pr__pfet_01v8[id][end])
let i_vpc_bias_na = na*abs(@m.xptat.xmbias_n.msky130_fd_pr__nfet_01v8[id][end])
let i_pnp_na = na*abs(@m.xiref.xmtop_pnp.msky130_fd_pr__pfet_01v8[id][end])
let i_ota_tail_na = na*abs(@m.xiref.xmtail.msky130_fd_pr__nfet_01v8[id][end])
let i_ota_out_na = na*abs(@m.xiref.xmin_p.msky130_fd_pr__nfet_01v8[id][end])
let i_ota_load_na = na*abs(@m.xiref.xmin_n.msky130_fd_pr__nfet_01v8[id][end])
let i_vbe_na = na*abs(@m.xiref.xmtop_r.msky130_fd_pr__pfet_01v8[id][end])
let i_ref_na = na*abs(@m.xiref.xmtop_diode.msky130_fd_pr__nfet_01v8[id][end])
let i_vnc_bias_na = na*abs(@m.xiref.xmbias_n0.msky130_fd_pr__nfet_01v8[id][end])
let i_sub_ptat_na = na*abs(@m.xsub.xmtop_ptat.msky130_fd_pr__pfet_01v8[id][end])
let i_sub_ref_na = na*abs(@m.xsub.xmtop_ref.msky130_fd_pr__nfet_01v8[id][end])
let i_refcopy_na = na*abs(@m.xsub.xmtop_refcopy.msky130_fd_pr__nfet_01v8[id][end])
let i_ramp_ref_in_na = na*abs(@m.xsub.xmcas_in_ref.msky130_fd_pr__pfet_01v8[id][end])
let i_ramp_ref_na = na*abs(@m.xsub.xmcas_out_ref.msky130_fd_pr__pfet_01v8[id][end])
let i_cmp_tail_na = na*abs(@m.xcmp.xmt.msky130_fd_pr__pfet_01v8[id][end])
let i_cmp_nbias_na = na*abs(@m.xcmp.xmb.msky130_fd_pr__pfet_01v8[id][end])
let i_cmp_tail2_na = na*abs(@m.xcmp.xm6.msky130_fd_pr__nfet_01v8[id][end])
let i_cmp_follow_d1_na = na*abs(@m.xcmp.xms1.msky130_fd_pr__pfet_01v8[id][end])
let i_cmp_follow_o1_na = na*abs(@m.xcmp.xms2.msky130_fd_pr__pfet_01v8[id][end])
let i_sub_na = na*abs(@m.xsub.xmtop_sub.msky130_fd_pr__nfet_01v8[id][end])
let i_ramp_dac_na = na*abs(@m.xsub.xmcas_out_dac.msky130_fd_pr__pfet_01v8[id][end])
meas tran s_ptat avg i(vdd_ptat) from=290u to=300u
meas tran s_iref avg i(vdd_iref) from=290u to=300u
meas tran s_sub avg i(vdd_sub) from=290u to=300u
meas tran s_cmp avg i(vdd_cmp) from=290u to=300u
meas tran ve find v(xiref.ve) at=300u
meas tran vr find v(xiref.vr) at=300u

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

* Least bias branch. The I_SUB signal path (i_sub_na, i_ramp_dac_na) is the
* measurand and runs lower at -40 C; the start-up branch carries no static current.
let i_branch_min_na = 1e9
foreach branch i_ptat_na i_ptat_r_na i_vpc_bias_na i_pnp_na i_ota_tail_na i_ota_out_na i_ota_load_na i_vbe_na i_ref_na i_vnc_bias_na i_sub_ptat_na i_sub_ref_na i_refcopy_na i_ramp_ref_in_na i_ramp_ref_na i_cmp_tail_na i_cmp_nbias_na i_cmp_tail2_na i_cmp_follow_d1_na i_cmp_follow_o1_na
  let value = $branch
  echo $branch = $&value
  if value < i_branch_min_na
    let i_branch_min_na = value
  end
end

let i_supply_ptat_na = -1e9*s_ptat
let i_supply_iref_na = -1e9*s_iref
let i_supply_sub_na = -1e9*s_sub
let i_supply_cmp_na = -1e9*s_cmp
let ratio_code = 960*i_ramp_dac_na/i_ramp_ref_na
echo ve_v = $&ve
echo i_sub_na = $&i_sub_na
echo i_ramp_dac_na = $&i_ramp_dac_na
echo i_supply_ptat_na = $&i_supply_ptat_na
echo i_supply_iref_na = $&i_supply_iref_na
echo i_supply_sub_na = $&i_supply_sub_na
echo i_supply_cmp_na = $&i_supply_cmp_na
echo ratio_code = $&ratio_code
echo i_branch_min_na = $&i_branch_min_na
.endc
