simtherm bias branches of ptat_core, iref_gen, subtractor and a comparator

* supplies, one per block, and modes
.param half_level=0
vdd_ptat vdd_ptat 0 pwl(0 0 100u {vdd})
vdd_iref vdd_iref 0 pwl(0 0 100u {vdd})
vdd_sub vdd_sub 0 pwl(0 0 100u {vdd})
vdd_cmp vdd_cmp 0 pwl(0 0 100u {vdd})
vhalf half 0 pwl(0 0 100u {half_level*vdd})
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

.control
set num_threads=1

* Bias branches, each a name and then the device that carries it: every MOS of the four
* blocks that carries static bias current, legs that sum into a node included. Resistors
* and the pnp sit in series with a listed MOS. Left out, because they carry no bias current
* of their own: the start-up branch, switches and inverters, the comparator's input pairs,
* their loads and its output inverters (steered by the input), and the I_SUB signal path
* (i_sub_na, i_ramp_dac_na), which is the measurand and runs lower at -40 C.
set branches = ( i_ptat_na xptat.xm1.msky130_fd_pr__nfet_01v8
+ i_ptat_k_na xptat.xm2.msky130_fd_pr__nfet_01v8
+ i_ptat_ncas_a_na xptat.xmncas_a.msky130_fd_pr__nfet_01v8
+ i_ptat_ncas_b_na xptat.xmncas_b.msky130_fd_pr__nfet_01v8
+ i_ptat_top_a_na xptat.xmtop_a.msky130_fd_pr__pfet_01v8
+ i_ptat_cas_a_na xptat.xmcas_a.msky130_fd_pr__pfet_01v8
+ i_ptat_r_na xptat.xmtop_b.msky130_fd_pr__pfet_01v8
+ i_ptat_cas_b_na xptat.xmcas_b.msky130_fd_pr__pfet_01v8
+ i_vpc_bias_na xptat.xmbias_n.msky130_fd_pr__nfet_01v8
+ i_vpc_bias_p0_na xptat.xmbias_p0.msky130_fd_pr__pfet_01v8
+ i_vpc_bias_p1_na xptat.xmbias_p1.msky130_fd_pr__pfet_01v8
+ i_pnp_na xiref.xmtop_pnp.msky130_fd_pr__pfet_01v8
+ i_pnp_cas_na xiref.xmcas_pnp.msky130_fd_pr__pfet_01v8
+ i_ota_out_na xiref.xmin_p.msky130_fd_pr__nfet_01v8
+ i_ota_load_na xiref.xmin_n.msky130_fd_pr__nfet_01v8
+ i_ota_load_d_na xiref.xmload_d.msky130_fd_pr__pfet_01v8
+ i_ota_load_o_na xiref.xmload_o.msky130_fd_pr__pfet_01v8
+ i_ota_sink_na xiref.xmtail.msky130_fd_pr__nfet_01v8
+ i_vbe_na xiref.xmtop_r.msky130_fd_pr__pfet_01v8
+ i_vbe_cas_na xiref.xmcas_r.msky130_fd_pr__pfet_01v8
+ i_ref_vbe_na xiref.xmtop_copy.msky130_fd_pr__pfet_01v8
+ i_ref_vbe_cas_na xiref.xmcas_copy.msky130_fd_pr__pfet_01v8
+ i_ref_ptat_na xiref.xmtop_share.msky130_fd_pr__pfet_01v8
+ i_ref_ptat_cas_na xiref.xmcas_share.msky130_fd_pr__pfet_01v8
+ i_ref_na xiref.xmtop_diode.msky130_fd_pr__nfet_01v8
+ i_ref_cas_na xiref.xmcas_diode.msky130_fd_pr__nfet_01v8
+ i_vnc_ptat_na xiref.xmtop_nc.msky130_fd_pr__pfet_01v8
+ i_vnc_ptat_cas_na xiref.xmcas_nc.msky130_fd_pr__pfet_01v8
+ i_vnc_bias_na xiref.xmbias_n0.msky130_fd_pr__nfet_01v8
+ i_vnc_bias_n1_na xiref.xmbias_n1.msky130_fd_pr__nfet_01v8
+ i_vnc_bias_n2_na xiref.xmbias_n2.msky130_fd_pr__nfet_01v8
+ i_vnc_bias_n3_na xiref.xmbias_n3.msky130_fd_pr__nfet_01v8
+ i_vnc_bias_n4_na xiref.xmbias_n4.msky130_fd_pr__nfet_01v8
+ i_sub_ptat_na xsub.xmtop_ptat.msky130_fd_pr__pfet_01v8
+ i_sub_ptat_cas_na xsub.xmcas_ptat.msky130_fd_pr__pfet_01v8
+ i_sub_ref_na xsub.xmtop_ref.msky130_fd_pr__nfet_01v8
+ i_sub_ref_cas_na xsub.xmcas_ref.msky130_fd_pr__nfet_01v8
+ i_refcopy_na xsub.xmtop_refcopy.msky130_fd_pr__nfet_01v8
+ i_refcopy_cas_na xsub.xmcas_refcopy.msky130_fd_pr__nfet_01v8
+ i_sub_cascode_bias_na xsub.xmtop_subbias.msky130_fd_pr__pfet_01v8
+ i_sub_cascode_bias_cas_na xsub.xmcas_subbias.msky130_fd_pr__pfet_01v8
+ i_sub_cascode_pair_na xsub.xmbias_sub.msky130_fd_pr__nfet_01v8
+ i_sub_cascode_foot_na xsub.xmbias_subfoot.msky130_fd_pr__nfet_01v8
+ i_ramp_ref_diode_na xsub.xmin_ref.msky130_fd_pr__pfet_01v8
+ i_ramp_ref_in_na xsub.xmcas_in_ref.msky130_fd_pr__pfet_01v8
+ i_ramp_ref_out_na xsub.xmout_ref.msky130_fd_pr__pfet_01v8
+ i_ramp_ref_na xsub.xmcas_out_ref.msky130_fd_pr__pfet_01v8
+ i_cmp_tail_na xcmp.xmt.msky130_fd_pr__pfet_01v8
+ i_cmp_tail_cas_na xcmp.xmtc.msky130_fd_pr__pfet_01v8
+ i_cmp_nbias_na xcmp.xmb.msky130_fd_pr__pfet_01v8
+ i_cmp_nbias_cas_na xcmp.xmbc.msky130_fd_pr__pfet_01v8
+ i_cmp_nbias_diode_na xcmp.xm5.msky130_fd_pr__nfet_01v8
+ i_cmp_tail2_na xcmp.xm6.msky130_fd_pr__nfet_01v8
+ i_cmp_follow_d1_na xcmp.xms1.msky130_fd_pr__pfet_01v8
+ i_cmp_follow_d1_cas_na xcmp.xms1c.msky130_fd_pr__pfet_01v8
+ i_cmp_follower_d1_na xcmp.xmf1.msky130_fd_pr__pfet_01v8_lvt
+ i_cmp_follow_o1_na xcmp.xms2.msky130_fd_pr__pfet_01v8
+ i_cmp_follow_o1_cas_na xcmp.xms2c.msky130_fd_pr__pfet_01v8
+ i_cmp_follower_o1_na xcmp.xmf2.msky130_fd_pr__pfet_01v8_lvt )

* Branches that half switches in, judged with half high only
set half_branches = ( i_ota_sink_half_na xiref.xmtail_half.msky130_fd_pr__nfet_01v8
+ i_ref_half_na xiref.xmtop_half.msky130_fd_pr__nfet_01v8
+ i_ref_half_cas_na xiref.xmcas_half.msky130_fd_pr__nfet_01v8 )

* half low, then half high from power-up
foreach level 0 1
  alterparam half_level=$level
  reset
  set judged = ( $branches )
  if $level = 1
    set judged = ( $branches $half_branches )
  end

* reset drops the save list
  save i(vdd_ptat) i(vdd_iref) i(vdd_sub) i(vdd_cmp) v(xiref.ve) v(xiref.vr)
  save @m.xsub.xmtop_sub.msky130_fd_pr__nfet_01v8[id] @m.xsub.xmcas_out_dac.msky130_fd_pr__pfet_01v8[id]
  let is_name = 1
  foreach word $judged
    if is_name = 0
      save @m.{$word}[id]
    end
    let is_name = 1 - is_name
  end
  tran 200n 300u 0 200n
  echo half $level

* operating point at the end of the run
  let end = length(time) - 1
  meas tran s_ptat avg i(vdd_ptat) from=290u to=300u
  meas tran s_iref avg i(vdd_iref) from=290u to=300u
  meas tran s_sub avg i(vdd_sub) from=290u to=300u
  meas tran s_cmp avg i(vdd_cmp) from=290u to=300u
  meas tran ve find v(xiref.ve) at=300u
  meas tran vr find v(xiref.vr) at=300u

* the core must be running and the VBE loop closed
  let i_ptat = abs(@m.xptat.xm1.msky130_fd_pr__nfet_01v8[id][end])
  let offset_mv = 1000*(vr - ve)
  if i_ptat < 20n
    echo Error: PTAT core is off with half at $level
    quit 1
  end
  if abs(offset_mv) > 5
    echo Error: VBE loop open with half at $level, vr - ve = $&offset_mv mV
    quit 1
  end

* least bias branch of this mode
  let least = 1e9
  let is_name = 1
  foreach word $judged
    if is_name
      set branch = $word
    else
      let {$branch} = 1e9*abs(@m.{$word}[id][end])
      let value = {$branch}
      echo $branch = $&value
      if value < least
        let least = value
        set least_branch = $branch
      end
    end
    let is_name = 1 - is_name
  end

* the tail is the sum of both sides, so it is printed but never the least
  let i_ota_tail_na = i_ota_out_na + i_ota_load_na
  let i_sub_na = 1e9*abs(@m.xsub.xmtop_sub.msky130_fd_pr__nfet_01v8[id][end])
  let i_ramp_dac_na = 1e9*abs(@m.xsub.xmcas_out_dac.msky130_fd_pr__pfet_01v8[id][end])
  echo i_ota_tail_na = $&i_ota_tail_na
  echo ve_v = $&ve
  echo i_sub_na = $&i_sub_na
  echo i_ramp_dac_na = $&i_ramp_dac_na
  echo least branch with half at $level is $least_branch
  if $level = 0
    let ratio_code = 960*i_ramp_dac_na/i_ramp_ref_na
    echo ratio_code = $&ratio_code
    set plot_low = $curplot
    let i_branch_min_low_na = least
    echo i_branch_min_low_na = $&least
  else
    let i_branch_min_high_na = least
    echo i_branch_min_high_na = $&least
  end
end

* Supply currents with half low. The core holds two comparators and the bench one.
let i_supply_ptat_na = -1e9*{$plot_low}.s_ptat
let i_supply_iref_na = -1e9*{$plot_low}.s_iref
let i_supply_sub_na = -1e9*{$plot_low}.s_sub
let i_supply_cmp_na = -1e9*{$plot_low}.s_cmp
let i_supply_core_na = i_supply_ptat_na + i_supply_iref_na + i_supply_sub_na + 2*i_supply_cmp_na
echo i_supply_ptat_na = $&i_supply_ptat_na
echo i_supply_iref_na = $&i_supply_iref_na
echo i_supply_sub_na = $&i_supply_sub_na
echo i_supply_cmp_na = $&i_supply_cmp_na
echo i_supply_core_na = $&i_supply_core_na

let i_branch_min_na = min({$plot_low}.i_branch_min_low_na, i_branch_min_high_na)
echo i_branch_min_na = $&i_branch_min_na
.endc
