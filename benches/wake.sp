* wake: power-down release with the bias at zero, vin 0.25 V and 0.65 V
.include cells/romad_amp.spice
.include cells/romad.spice
.option reltol=1e-5 method=gear

Vdd vdd 0 {vdd}
Vin vin_src 0 0.25
Rin vin_src vin 2k
Vpd pd_src 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
Rpd pd_src pd 1k
Vt5 t5 0 0
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
Xdut vdd 0 vin vout pd t5 t4 t3 t2 t1 t0 romad
Cs vout 0 4p

.control
save v(vout) v(xdut.xamp.xbias.rs) v(xdut.xamp.xpd.hold) v(xdut.xamp.vbp)
save v(pd)
let vdd_half = @vdd[dc]/2
let wake_ns = 0
let bias_start_ns = 0
let release_ns = 0
let vout_overshoot_v = 0
let vbp_step_mv = 0
let bias_overshoot_pct = 0
let run = 0

foreach level low high
  if run > 0
    alter vin 0.65
  end
  let run = run + 1
  tran 0.1n 5u 0 0.5n

  * finals, 3.6 us after the release
  meas tran final avg v(vout) from=4.6u to=5u
  meas tran rs_final avg v(xdut.xamp.xbias.rs) from=4.6u to=5u
  meas tran vbp_final avg v(xdut.xamp.vbp) from=4.6u to=5u

  * times from the pd release at 1 us
  let err = abs(v(vout) - final)
  meas tran t_out when err=160u fall=last from=1u to=5u
  let bias_err = abs(v(xdut.xamp.xbias.rs)/rs_final - 1)
  meas tran t_bias when bias_err=0.05 fall=last from=1u to=5u
  meas tran t_hold when v(xdut.xamp.xpd.hold)=$&vdd_half fall=1 from=1u
  let wake = (t_out - 1u)*1e9
  let bias_start = (t_bias - 1u)*1e9
  let release = (t_hold - 1u)*1e9

  * excursions
  meas tran vout_peak max v(vout) from=1u to=5u
  meas tran rs_peak max v(xdut.xamp.xbias.rs) from=1u to=5u
  let vbp_err = abs(v(xdut.xamp.vbp) - vbp_final)
  meas tran vbp_worst max vbp_err from=$&t_hold to=5u
  let overshoot = vout_peak - final
  let vbp_step = vbp_worst*1e3
  let bias_overshoot = 100*(rs_peak/rs_final - 1)

  * waveforms for the datasheet plots
  set wr_singlescale
  set wr_vecnames
  wrdata wake_{$level}.dat v(pd) v(vout) v(xdut.xamp.xbias.rs) v(xdut.xamp.vbp)

  echo "wake_{$level}_ns = $&wake"
  echo "bias_start_{$level}_ns = $&bias_start"
  echo "release_{$level}_ns = $&release"
  echo "vout_final_{$level}_v = $&final"
  echo "vout_overshoot_{$level}_v = $&overshoot"
  echo "vbp_step_{$level}_mv = $&vbp_step"
  echo "bias_overshoot_{$level}_pct = $&bias_overshoot"
  let wake_ns = max(wake_ns, wake)
  let bias_start_ns = max(bias_start_ns, bias_start)
  let release_ns = max(release_ns, release)
  let vout_overshoot_v = max(vout_overshoot_v, overshoot)
  let vbp_step_mv = max(vbp_step_mv, vbp_step)
  let bias_overshoot_pct = max(bias_overshoot_pct, bias_overshoot)
end

echo "wake_ns = $&wake_ns"
echo "bias_start_ns = $&bias_start_ns"
echo "release_ns = $&release_ns"
echo "vout_overshoot_v = $&vout_overshoot_v"
echo "vbp_step_mv = $&vbp_step_mv"
echo "bias_overshoot_pct = $&bias_overshoot_pct"
.endc
.end
