* release: hold's fall after a pd release against the bias current on Rs, whole driver, vin 0.25 V and 0.65 V
.include cells/romad_bias.spice
.include cells/romad_core.spice
.include cells/romad_stage2.spice
.include cells/romad_fb.spice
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
save v(xdut.xamp.xbias.rs) v(xdut.xamp.xpd.hold) v(xdut.xamp.xpd.timer)
let vdd_half = @vdd[dc]/2
let release_ns = 0
let margin_ns = 1e6
let run = 0

foreach level low high
  if run > 0
    alter vin 0.65
  end
  let run = run + 1
  tran 0.1n 5u 0 0.5n

  * The final current is the mean over 4.6 to 5 us, 3.6 us after pd falls.
  meas tran rs_final avg v(xdut.xamp.xbias.rs) from=4.6u to=5u
  let bias_err = abs(v(xdut.xamp.xbias.rs)/rs_final - 1)

  * A release that never comes, or a bias never within 5%, is charged the whole window.
  let t_hold = 5u
  meas tran t_hold when v(xdut.xamp.xpd.hold)=$&vdd_half fall=1 from=1u to=5u
  let t_bias = 5u
  meas tran t_bias when bias_err=0.05 fall=last from=1u to=5u
  meas tran error_at_release find bias_err at=$&t_hold
  meas tran error_after max bias_err from=$&t_hold to=5u
  let release = (t_hold - 1u)*1e9
  let bias = (t_bias - 1u)*1e9
  let margin = release - bias
  let error_pct = 100*error_at_release
  let error_after_pct = 100*error_after

  * The bias must be within 5% at the release and stay there; otherwise the row fails.
  if t_bias > t_hold
    echo "release: bias $&error_pct % from final at the release ($level input), within 5 % only $&bias ns after pd falls"
    let release = (5u - 1u)*1e9
  end
  if rs_final < 10m
    echo "release: bias dead after the release ($level input)"
    let release = (5u - 1u)*1e9
  end

  echo "release_{$level}_ns = $&release"
  echo "bias_settle_{$level}_ns = $&bias"
  echo "release_margin_{$level}_ns = $&margin"
  echo "bias_error_at_release_{$level}_pct = $&error_pct"
  echo "bias_error_after_release_{$level}_pct = $&error_after_pct"
  let release_ns = max(release_ns, release)
  let margin_ns = min(margin_ns, margin)
end

echo "release_ns = $&release_ns"
echo "release_margin_ns = $&margin_ns"
.endc
.end
