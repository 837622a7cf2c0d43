simtherm conversion from power-up

* supply ramp, then clock, threshold and reset through the system's 10 kOhm
vdd vdd 0 pwl(0 0 100u {vdd})
vclk clk_unit 0 pulse(0 1 100u 5n 5n 995n 2u)
bclk clk_src 0 v = v(vdd) * v(clk_unit)
vvth vth_src 0 0.6
vrst rst_unit 0 pwl(0 0 110u 0 110.005u 1)
brst rst_n_src 0 v = v(vdd) * v(rst_unit)
vtest test_half_src 0 0

.include simtherm_top.spice

* first valid code and the race before it
.control
set num_threads=1
set xtrtol=7
save v(vdd) v(xcore.xiref.vr) v(valid) v(rst_ramp) v(win_ref) v(win_dac) v(req_ref) v(req_dac) v(cal) v(xcore.ramp_ref) v(xcore.ramp_dac) @m.xcore.xsub.xmcas_out_ref.msky130_fd_pr__pfet_01v8[id] @m.xcore.xsub.xmcas_out_dac.msky130_fd_pr__pfet_01v8[id] v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(unity0) v(unity1) v(unity2) v(unity3) v(unity4) v(unity5) v(unity6) v(unity7) v(unity8) v(unity9)
stop when v(valid) > 0.8
* Every node starts at 0 V with the supply (uic): an operating point can land on a false
* solution of res_xhigh_po thousands of volts away.
tran 10n 2.5m 0 100n uic
let stop_at = time[length(time) - 1] + 1u
if stop_at < 2.5m
  delete all
  stop when time > $&stop_at
  resume
end
rusage time totiter tranpoints
set wr_singlescale
set wr_vecnames
wrdata readout.txt all
.endc
