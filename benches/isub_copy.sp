simtherm I_SUB diode and copy: copy ratio at -40 C and 85 C

* supply and modes
vsupply vdd 0 pwl(0 0 100u {vdd})
vhalf half 0 0
vcal cal 0 0

* bias blocks and the subtractor, ramps held at mid-ramp
xptat vdd 0 vp vpc ptat_core
xiref vdd 0 vp vpc half vg vg vn vnc iref_gen
xsub vdd 0 vp vpc vn vnc cal ramp_ref ramp_dac subtractor
vramp_ref ramp_ref 0 0.3
vramp_dac ramp_dac 0 0.3

* measurements
.control
set num_threads=1
save v(xiref.ve) v(xsub.isub) v(xsub.mid_sub) v(xsub.sub_out) v(xsub.mid_subcopy)
save @m.xsub.xmtop_sub.msky130_fd_pr__nfet_01v8[id] @m.xsub.xmtop_subcopy.msky130_fd_pr__nfet_01v8[id]

* One run covers both ends. The temperature is set here, over the one in the header, and
* VBE is checked below to show that it took effect.
foreach celsius -40 85
  option temp=$celsius
  tran 200n 400u 0 200n
  if $celsius < 0
    set plot_cold = $curplot
  else
    set plot_hot = $curplot
  end

  * Sentinels first, because a failed measure keeps the value it had before.
  let i_diode = 0
  let i_copy = 0
  let i_diode_early = 0
  let i_copy_early = 0
  let ve = 0
  meas tran i_diode avg @m.xsub.xmtop_sub.msky130_fd_pr__nfet_01v8[id] from=390u to=400u
  meas tran i_copy avg @m.xsub.xmtop_subcopy.msky130_fd_pr__nfet_01v8[id] from=390u to=400u
  meas tran i_diode_early avg @m.xsub.xmtop_sub.msky130_fd_pr__nfet_01v8[id] from=340u to=350u
  meas tran i_copy_early avg @m.xsub.xmtop_subcopy.msky130_fd_pr__nfet_01v8[id] from=340u to=350u
  meas tran ve find v(xiref.ve) at=400u

  if i_diode < 10n or i_diode > 1u or i_copy < 10n or i_copy > 1u
    echo Error: I_SUB off or out of range at $celsius C with $&i_diode A in the diode and $&i_copy A in the copy
    quit 1
  end
  if i_diode_early < 10n or i_copy_early < 10n
    echo Error: I_SUB off or a measure failed at $celsius C
    quit 1
  end
  let ratio = i_copy/i_diode
  if abs(ratio - 1) > 0.1
    echo Error: copy ratio $&ratio at $celsius C
    quit 1
  end

  * The 50 us before the reading must not move the ratio, or the bias is still starting.
  let drift_pct = 100*(i_copy_early/i_diode_early - ratio)
  if abs(drift_pct) > 0.005
    echo Error: bias still settling at $celsius C as the ratio moved by $&drift_pct %
    quit 1
  end

  * cascode and bottom drain voltages at the end of the run
  let last = length(time) - 1
  let isub = v(xsub.isub)[last]
  let mid_sub = v(xsub.mid_sub)[last]
  let sub_out = v(xsub.sub_out)[last]
  let mid_subcopy = v(xsub.mid_subcopy)[last]
  let vds_cas_min = 1000*(isub - mid_sub)
  if 1000*(sub_out - mid_subcopy) < vds_cas_min
    let vds_cas_min = 1000*(sub_out - mid_subcopy)
  end
  let vds_bottom_min = 1000*mid_sub
  if 1000*mid_subcopy < vds_bottom_min
    let vds_bottom_min = 1000*mid_subcopy
  end
  let i_sub_na = 1e9*i_diode
end

* VBE falls by about 0.25 V from -40 C to 85 C
let ve_cold = {$plot_cold}.ve
let ve_hot = {$plot_hot}.ve
let ve_drop = ve_cold - ve_hot
if ve_drop < 0.15 or ve_drop > 0.35
  echo Error: the temperature did not change as VBE is $&ve_cold V at -40 C and $&ve_hot V at 85 C
  quit 1
end

let ratio_cold = {$plot_cold}.ratio
let ratio_hot = {$plot_hot}.ratio
let ratio_change_pct = 100*(ratio_hot/ratio_cold - 1)
let vds_cas_min_cold_mv = {$plot_cold}.vds_cas_min
let vds_cas_min_hot_mv = {$plot_hot}.vds_cas_min
let vds_bottom_min_cold_mv = {$plot_cold}.vds_bottom_min
let vds_bottom_min_hot_mv = {$plot_hot}.vds_bottom_min
let i_sub_cold_na = {$plot_cold}.i_sub_na
let i_sub_hot_na = {$plot_hot}.i_sub_na
echo ve_cold_v = $&ve_cold
echo ve_hot_v = $&ve_hot
echo i_sub_cold_na = $&i_sub_cold_na
echo i_sub_hot_na = $&i_sub_hot_na
echo ratio_cold = $&ratio_cold
echo ratio_hot = $&ratio_hot
echo ratio_change_pct = $&ratio_change_pct
echo vds_cas_min_cold_mv = $&vds_cas_min_cold_mv
echo vds_cas_min_hot_mv = $&vds_cas_min_hot_mv
echo vds_bottom_min_cold_mv = $&vds_bottom_min_cold_mv
echo vds_bottom_min_hot_mv = $&vds_bottom_min_hot_mv
.endc

.end
