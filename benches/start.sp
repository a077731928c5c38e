* start: bias start on a 20 us supply ramp with pd low, then on a pd release
.include cells/romad_amp.spice
.include cells/romad.spice

Vdd vdd 0 pwl(0 0 20u {vdd})
Vin vin_src 0 0.45
Rin vin_src vin 2k
Vpd pd_src 0 pwl(0 0 40u 0 40.001u {vdd} 42u {vdd} 42.001u 0)
Rpd pd_src pd 1k
Rt5 t5 0 1k
Rt4 t4 0 1k
Rt3 t3 0 1k
Rt2 t2 0 1k
Rt1 t1 0 1k
Rt0 t0 0 1k
Xdut vdd 0 vin vout pd t5 t4 t3 t2 t1 t0 romad
Cs vout 0 4p

.control
save v(vdd) v(xdut.xamp.xbias.rs)
tran 1n 46u 0 2n

* ramp: from supply at 95 %, against the value just before the pd pulse
meas tran vdd_final find v(vdd) at=30u
let vdd_95 = 0.95*vdd_final
meas tran t_supply when v(vdd)=$&vdd_95 rise=1
meas tran rs_release avg v(xdut.xamp.xbias.rs) from=45u to=46u
let ramp_err = abs(v(xdut.xamp.xbias.rs)/rs_release - 1)
meas tran ramp_error max ramp_err from=38u to=40u
let t_ramp = t_supply
meas tran t_ramp when ramp_err=0.05 fall=last from=0 to=40u
let ramp_ns = max((t_ramp - t_supply)*1e9, 0)
* A bias that is still off before the pd pulse counts the whole wait, so the row fails.
if ramp_error > 0.05
  echo "start: bias not within 5 % of its final current before the pd pulse"
  let ramp_ns = (40u - t_supply)*1e9
end

* release
meas tran t_release when ramp_err=0.05 fall=last from=42u to=46u
let release_ns = (t_release - 42u)*1e9

let start_ns = max(ramp_ns, release_ns)

* overshoot, worse of the ramp and the release; the pd pulse itself is left out
meas tran rs_peak_ramp max v(xdut.xamp.xbias.rs) from=0 to=40u
meas tran rs_peak_release max v(xdut.xamp.xbias.rs) from=42u to=46u
let bias_overshoot_pct = 100*(max(rs_peak_ramp, rs_peak_release)/rs_release - 1)

* A dead bias has microvolts across Rs and would meet 5% of its own dead value.
if rs_release < 10m
  echo "start: bias dead after the release"
  let start_ns = 46u*1e9
end
echo "start_ramp_ns = $&ramp_ns"
echo "start_release_ns = $&release_ns"
echo "start_ns = $&start_ns"
echo "bias_overshoot_pct = $&bias_overshoot_pct"
.endc
.end
