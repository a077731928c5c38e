* bias: current in Rs of romad_bias after a supply ramp, inside the whole driver
.include cells/romad_core.spice
.include cells/romad_stage2.spice
.include cells/romad_pd.spice
.include cells/romad_fb.spice
.include cells/romad_amp.spice
.include cells/romad.spice

* two drivers with pd low, one on the 20 us ramp of start.sp and one on a 1 us ramp
Vslow vdd_slow 0 pwl(0 0 20u {vdd})
Vfast vdd_fast 0 pwl(0 0 1u {vdd})
Vin vin_src 0 0.45
Rin_slow vin_src vin_slow 2k
Rin_fast vin_src vin_fast 2k
Vpd pd 0 0
Vt5 t5 0 0
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
Xslow vdd_slow 0 vin_slow vout_slow pd t5 t4 t3 t2 t1 t0 romad
Xfast vdd_fast 0 vin_fast vout_fast pd t5 t4 t3 t2 t1 t0 romad
Cs_slow vout_slow 0 4p
Cs_fast vout_fast 0 4p

.control
save v(vdd_slow) v(vdd_fast) v(xslow.xamp.xbias.rs) v(xfast.xamp.xbias.rs)
tran 1n 30u 0 2n

let reference_start_ns = 0
let overshoot_pct = 0
foreach ramp slow fast
  * final current 10 us after the slow ramp ends; times from the supply at 95 %
  meas tran vdd_final find v(vdd_{$ramp}) at=29u
  let vdd_95 = 0.95*vdd_final
  meas tran t_supply when v(vdd_{$ramp})=$&vdd_95 rise=1
  meas tran rs_final avg v(x{$ramp}.xamp.xbias.rs) from=29u to=30u
  let err = abs(v(x{$ramp}.xamp.xbias.rs)/rs_final - 1)
  let t_start = 30u
  meas tran t_start when err=0.05 fall=last from=0 to=30u
  meas tran late_error max err from=25u to=30u
  meas tran rs_peak max v(x{$ramp}.xamp.xbias.rs) from=0 to=30u
  let start = max((t_start - t_supply)*1e9, 0)
  let overshoot = 100*(rs_peak/rs_final - 1)
  let rs_mv = 1e3*rs_final

  * A dead bias has microvolts on Rs, and one still moving late has not started; both charge the whole run.
  if rs_final < 10m
    echo "bias: no current in Rs after the $ramp ramp, the bias never started"
    let start = (30u - t_supply)*1e9
  end
  if late_error > 0.05
    echo "bias: current in Rs still moving 5 us before the end of the $ramp ramp run"
    let start = (30u - t_supply)*1e9
  end

  echo "reference_start_{$ramp}_ns = $&start"
  echo "rs_{$ramp}_mv = $&rs_mv"
  echo "overshoot_{$ramp}_pct = $&overshoot"
  let reference_start_ns = max(reference_start_ns, start)
  let overshoot_pct = max(overshoot_pct, overshoot)
end
echo "reference_start_ns = $&reference_start_ns"
echo "overshoot_pct = $&overshoot_pct"
.endc
.end
