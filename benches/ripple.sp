simtherm code shift under supply ripple

* 100 mV pk-pk square ripple with 5 ns edges, switched on at the first valid code.
* Its edges start ripple_delay_ns after a clock edge at 1 ms, and it runs 266 Hz above 1 MHz, so
* each conversion (about 470 us) sees it about 125 ns later than the one before.
.param ripple_period = {1 / (1meg + 266)}
vsup vdd_dc 0 pwl(0 0 100u {vdd})
vripple ripple_unit 0 pulse(-1 1 {1m + ripple_delay_ns * 1n} 5n 5n {ripple_period / 2 - 5n} {ripple_period})
bripple vdd vdd_dc v = 0.05 * v(ripple_unit) * (v(count) > 0.5 ? 1 : 0)
vclk clk_unit 0 pulse(0 1 100u 5n 5n 995n 2u)
bclk clk_src 0 v = v(vdd_dc) * v(clk_unit)
vvth vth_src 0 0.6
vrst rst_unit 0 pwl(0 0 110u 0 110.005u 1)
brst rst_n_src 0 v = v(vdd_dc) * v(rst_unit)
vtest test_half_src 0 0

* strobe counter, one volt a valid pulse
bcount 0 count i = v(valid) > 0.8 ? 0.5u : 0
ccount count 0 1p
rcount count 0 1T

.include simtherm_top.spice

* one clean and four rippled conversions
.control
set num_threads=1
set xtrtol=7
save v(vdd) v(xcore.xiref.vr) v(valid) v(rst_ramp) v(win_ref) v(win_dac) v(req_ref) v(req_dac) v(count) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(unity0) v(unity1) v(unity2) v(unity3) v(unity4) v(unity5) v(unity6) v(unity7) v(unity8) v(unity9)
stop when v(count) > 4.5
* Every node starts at 0 V with the supply (uic): an operating point can land on a false
* solution of res_xhigh_po thousands of volts away.
tran 10n 5m 0 100n uic
let stop_at = time[length(time) - 1] + 1u
if stop_at < 5m
  delete all
  stop when time > $&stop_at
  resume
end
rusage time totiter tranpoints
set wr_singlescale
set wr_vecnames
wrdata readout.txt all
.endc
