simtherm iref_gen OTA loop, phase margin

* supply and modes
vdd VDD 0 {vdd}
vhalf half 0 0
vcal cal 0 0

* circuit, loop broken between the OTA output and the gates it drives
xptat VDD 0 vp_ptat vpc_ptat ptat_core
xiref VDD 0 vp_ptat vpc_ptat half vg_out vg_in vn_ref vnc_ref iref_gen
xsub VDD 0 vp_ptat vpc_ptat vn_ref vnc_ref cal ramp_ref ramp_dac subtractor
vramp_ref ramp_ref 0 0.3
vramp_dac ramp_dac 0 0.3
lbreak vg_out vg_in 1e12
cinject inject vg_in 1
vinject inject 0 dc 0 ac 1

* measurements
.control
set num_threads=1
save v(vg_out) v(vg_in) v(xiref.ve) v(xiref.vr)
op
let offset_mv = 1000*(v(xiref.vr) - v(xiref.ve))
if abs(offset_mv) > 5
  echo Error: the VBE loop did not settle, vr - ve = $&offset_mv mV
  quit 1
end

ac dec 20 0.01 100meg
let loop = -v(vg_out)/v(vg_in)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac gain_dc find loop_db at=0.01
meas ac f_unity when loop_db=0 fall=1
meas ac phase_unity find loop_deg at=f_unity
if gain_dc < 20
  echo Error: loop gain at DC is only $&gain_dc dB
  quit 1
end
let phase_margin_deg = 180 + phase_unity
let f_unity_khz = f_unity/1000
echo phase_margin_deg = $&phase_margin_deg
echo f_unity_khz = $&f_unity_khz
echo loop_gain_dc_db = $&gain_dc
.endc
