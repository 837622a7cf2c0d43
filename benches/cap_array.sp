simtherm cap_array: fixed ramp_dac charge p, LSB and C_REF

* supply and ptat bias stand-in for the comparators
vsupply vdd 0 {vdd}
bptat vp 0 i = 30n*(temper+273.15)/300.15
xbias_a bias_mid vp vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbias_c vp vpc bias_mid vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vtarget target vdd -0.15
evpc vpc 0 target bias_mid 1000
vthreshold vth_ext 0 0.6
rthreshold vth_ext vth 10k
cthreshold vth 0 1p

* reset and code: all bits off for the first race, then code 512
vrst rst 0 pwl(0 {vdd} 2u {vdd} 2.001u 0 4u 0 4.001u {vdd} 6u {vdd} 6.001u 0)
vlow low 0 0
vdac9 dac9 0 pwl(0 0 4.5u 0 4.501u {vdd})

* ramp currents in uA, limited near 1.2 V so the ramps stay in range after 0.6 V
viset_dac iset_dac 0 pwl(0 0.1 4.5u 0.1 4.501u 0.5)
viset_ref iset_ref 0 0.5
bdac vdd ramp_dac i = 1u*v(iset_dac)*0.5*(1 - tanh((v(ramp_dac) - 1.2)/0.05))
bref vdd ramp_ref i = 1u*v(iset_ref)*0.5*(1 - tanh((v(ramp_ref) - 1.2)/0.05))

* circuit
xcap vdd 0 ramp_ref ramp_dac rst low low low low low low low low low dac9 cap_array
xcmp_ref vdd 0 ramp_ref vth vp vpc req_ref comparator
xcmp_dac vdd 0 ramp_dac vth vp vpc req_dac comparator
.csparam supply = {vdd}

* the controller's p (FIXED_CAP_QUARTER_LSB / 4 in simtherm_ctrl.sv)
.csparam p_controller = 6.5

* measurements
.control
set num_threads=1
save v(ramp_ref) v(ramp_dac) v(rst)
tran 1n 24u 0 10n
let half = supply/2
let t_release_off = -1
let t_release_code = -1
let t_off = -1
let t_code = -1
let t_ref = -1
meas tran t_release_off when v(rst)=half fall=1
meas tran t_release_code when v(rst)=half fall=2
meas tran t_off when v(ramp_dac)=0.6 rise=1
meas tran t_code when v(ramp_dac)=0.6 rise=1 td=6u
meas tran t_ref when v(ramp_ref)=0.6 rise=1 td=6u
* Charges to 0.6 V follow from the bench currents (0.1 uA with every bit off, 0.5 uA with code 512).
if t_release_off > 0 and t_release_code > 0 and t_off > t_release_off and t_code > t_release_code and t_ref > t_release_code
  let charge_off = 0.1u*(t_off - t_release_off)
  let charge_code = 0.5u*(t_code - t_release_code)
  let charge_ref = 0.5u*(t_ref - t_release_code)
  let charge_lsb = (charge_code - charge_off)/512
  let p_lsb = charge_off/charge_lsb
  let c_lsb_ff = charge_lsb/0.6*1e15
  let c_ref_lsb = charge_ref/charge_lsb
  let p_offset_lsb = p_lsb - p_controller
  print p_lsb p_offset_lsb c_lsb_ff c_ref_lsb
else
  echo "cap_array: a ramp did not reach 0.6 V"
end
.endc

.end
