simtherm iref_gen OTA loop, phase margin

* supply and modes
vdd VDD 0 {vdd}
vhalf half 0 0
vcal cal 0 0

* circuit, with voltage and current injection between the OTA output and the gates it drives
xptat VDD 0 vp_ptat vpc_ptat ptat_core
xiref VDD 0 vp_ptat vpc_ptat half vg_out vg_in vn_ref vnc_ref iref_gen
xsub VDD 0 vp_ptat vpc_ptat vn_ref vnc_ref cal ramp_ref ramp_dac subtractor
vramp_ref ramp_ref 0 0.3
vramp_dac ramp_dac 0 0.3
vinject vg_in vg_out dc 0 ac 1
iinject 0 vg_in dc 0 ac 0

* measurements
.control
set num_threads=1

* Take the operating point from a 300 us transient that starts from zero, because Newton
* iteration can settle on a false point of the res_xhigh_po strings (hundreds of volts).
optran 0 0 0 100n 300u 0
save v(vg_out) v(vg_in) v(xiref.ve) v(xiref.vr) i(vinject)
op
let offset_mv = 1000*(v(xiref.vr) - v(xiref.ve))
if abs(offset_mv) > 5
  echo Error: the VBE loop did not settle, vr - ve = $&offset_mv mV
  quit 1
end

* voltage injection, then current injection
ac dec 20 0.01 100meg
let loop_v = -v(vg_out)/v(vg_in)
set voltage_plot = $curplot
alter @vinject[acmag]=0
alter @iinject[acmag]=1
ac dec 20 0.01 100meg
let loop_i = i(vinject)/(1 - i(vinject))
let loop_v = {$voltage_plot}.loop_v

* Middlebrook's double injection keeps the gate load of vg_in on the OTA output,
* which a loop opened with an inductor leaves out (about 8 degrees at -40 C).
let loop = (loop_v*loop_i - 1)/(loop_v + loop_i + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)

* Sentinels first, because a failed measure keeps the value it had before.
let gain_dc = 0
let f_unity = 0
meas ac gain_dc find loop_db at=0.01
meas ac f_unity when loop_db=0 fall=1
if gain_dc < 20
  echo Error: loop gain at DC is only $&gain_dc dB
  quit 1
end
if f_unity < 1
  echo Error: no unity-gain crossing
  quit 1
end
meas ac phase_unity find loop_deg at=f_unity

let phase_margin_deg = 180 + phase_unity
let f_unity_khz = f_unity/1000
echo phase_margin_deg = $&phase_margin_deg
echo f_unity_khz = $&f_unity_khz
echo loop_gain_dc_db = $&gain_dc
.endc
