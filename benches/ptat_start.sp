simtherm ptat_core start-up and I_REF settling from a supply ramp

* 100 us supply ramp, and half low or high from power-up
vdd VDD 0 pwl(0 0 100u {vdd})
vhalf_high half_high 0 pwl(0 0 100u {vdd})

* PTAT core alone, with a quarter-unit copy into a bench load
xptat VDD 0 vp_ptat vpc_ptat ptat_core
xtop mid vp_ptat VDD VDD sky130_fd_pr__pfet_01v8 l=8 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcas load vpc_ptat mid VDD sky130_fd_pr__pfet_01v8 l=2 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vload load 0 0.5

* I_REF with half low, its own core and the subtractor's gates on vn_ref
xptat_low VDD 0 vp_low vpc_low ptat_core
xiref_low VDD 0 vp_low vpc_low 0 vg_low vg_low vn_low vnc_low iref_gen
xsub_low VDD 0 vp_low vpc_low vn_low vnc_low 0 ramp_ref ramp_dac subtractor
xtop_low mid_low vn_low 0 0 sky130_fd_pr__nfet_01v8 l=8 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcas_low load_low vnc_low mid_low 0 sky130_fd_pr__nfet_01v8 l=2 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vload_low load_low 0 0.5

* the same with half high
xptat_high VDD 0 vp_high vpc_high ptat_core
xiref_high VDD 0 vp_high vpc_high half_high vg_high vg_high vn_high vnc_high iref_gen
xsub_high VDD 0 vp_high vpc_high vn_high vnc_high 0 ramp_ref ramp_dac subtractor
xtop_high mid_high vn_high 0 0 sky130_fd_pr__nfet_01v8 l=8 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcas_high load_high vnc_high mid_high 0 sky130_fd_pr__nfet_01v8 l=2 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vload_high load_high 0 0.5

* ramps held at mid-ramp
vramp_ref ramp_ref 0 0.3
vramp_dac ramp_dac 0 0.3

.control
set num_threads=1
save i(vload) i(vload_low) i(vload_high)
save v(xiref_low.ve) v(xiref_low.vr) v(xiref_high.ve) v(xiref_high.vr)
tran 100n 400u 0 200n
let run_us = 400
let end = length(time) - 1

* the VBE loop of each I_REF copy must have closed
let open_vload = 0
foreach mode low high
  let offset_mv = 1000*(v(xiref_{$mode}.vr)[end] - v(xiref_{$mode}.ve)[end])
  echo offset_{$mode}_mv = $&offset_mv
  let open_vload_{$mode} = abs(offset_mv) gt 5
end

* Each copy, a figure name and then its load. A copy that settles after 300 us, never
* starts, or leaves the VBE loop open reads the whole run, so the row fails.
set copies = ( t_settle_us vload iref_settle_us vload_low iref_settle_us vload_high )
let is_name = 1
foreach word $copies
  if is_name
    set figure = $word
  else
    let i_copy = abs(i({$word}))
    meas tran i_final avg i_copy from=380u to=400u
    let settle_us = run_us
    let open = open_{$word}
    if i_final < 1n
      echo copy in $word stuck off, $&i_final A
    else
      if open
        echo VBE loop open behind $word
      else
        let error = abs(i_copy - i_final)/i_final
        let t_last = run_us*1e-6
        meas tran t_last when error=0.01 cross=last
        if t_last < 300u
          let settle_us = t_last*1e6
        end
      end
    end
    let i_final_na = i_final*1e9
    echo i_{$word}_na = $&i_final_na
    echo $figure = $&settle_us
  end
  let is_name = 1 - is_name
end
.endc
