simtherm current ratio at 1.62 V and 1.98 V

* two supplies, ramped together, and modes
vdd_low vdd_low 0 pwl(0 0 100u 1.62)
vdd_high vdd_high 0 pwl(0 0 100u 1.98)
vhalf half 0 0
vcal cal 0 0

* one copy of the bias blocks on each supply, ramps held at mid-ramp
xptat_low vdd_low 0 vp_low vpc_low ptat_core
xiref_low vdd_low 0 vp_low vpc_low half vg_low vg_low vn_low vnc_low iref_gen
xsub_low vdd_low 0 vp_low vpc_low vn_low vnc_low cal ramp_ref_low ramp_dac_low subtractor
vramp_ref_low ramp_ref_low 0 0.3
vramp_dac_low ramp_dac_low 0 0.3

xptat_high vdd_high 0 vp_high vpc_high ptat_core
xiref_high vdd_high 0 vp_high vpc_high half vg_high vg_high vn_high vnc_high iref_gen
xsub_high vdd_high 0 vp_high vpc_high vn_high vnc_high cal ramp_ref_high ramp_dac_high subtractor
vramp_ref_high ramp_ref_high 0 0.3
vramp_dac_high ramp_dac_high 0 0.3

* measurements
.control
set num_threads=1
save i(vramp_ref_low) i(vramp_dac_low) i(vramp_ref_high) i(vramp_dac_high)
tran 200n 400u 0 200n

* Sentinels first, because a failed measure keeps the value it had before.
let ref_low = 0
let dac_low = 0
let ref_high = 0
let dac_high = 0
let ref_low_early = 0
let dac_low_early = 0
let ref_high_early = 0
let dac_high_early = 0
meas tran ref_low avg i(vramp_ref_low) from=390u to=400u
meas tran dac_low avg i(vramp_dac_low) from=390u to=400u
meas tran ref_high avg i(vramp_ref_high) from=390u to=400u
meas tran dac_high avg i(vramp_dac_high) from=390u to=400u
meas tran ref_low_early avg i(vramp_ref_low) from=340u to=350u
meas tran dac_low_early avg i(vramp_dac_low) from=340u to=350u
meas tran ref_high_early avg i(vramp_ref_high) from=340u to=350u
meas tran dac_high_early avg i(vramp_dac_high) from=340u to=350u

* both sources must drive the ramp nodes
if ref_low < 1n or dac_low < 1n or ref_high < 1n or dac_high < 1n
  echo Error: a ramp source is off or a measure failed
  quit 1
end
if ref_low_early < 1n or dac_low_early < 1n or ref_high_early < 1n or dac_high_early < 1n
  echo Error: a ramp source is off or a measure failed
  quit 1
end

let code_low = 960*dac_low/ref_low
let code_high = 960*dac_high/ref_high
let shift_code = code_high - code_low

* The last 50 us must not move the codes, or the shift is a settling error.
let drift_low = 960*dac_low_early/ref_low_early - code_low
let drift_high = 960*dac_high_early/ref_high_early - code_high
if abs(drift_low) > 0.05 or abs(drift_high) > 0.05
  echo Error: bias still settling, codes moved by $&drift_low and $&drift_high
  quit 1
end

echo code_low = $&code_low
echo code_high = $&code_high
echo shift_code = $&shift_code
.endc
