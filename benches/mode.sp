* mode: park of an awake driver, a short pd pulse, and a second pd edge during a wake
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
save v(vout) i(vdd)
let vd = @vdd[dc]
let park_ns = 0
let wake_pulse_ns = 0
let wake_rewake_ns = 0
let run = 0

foreach level low high
  if run > 0
    alter vin 0.65
  end
  let run = run + 1

  * awake at 3 us: pd high for 200 ns, then a 20 ns pulse at 6 us
  alter @vpd[pwl] = [ 0 $&vd 0.2u $&vd 0.201u 0 3u 0 3.001u $&vd 3.2u $&vd 3.201u 0 6u 0 6.001u $&vd 6.02u $&vd 6.021u 0 ]
  tran 0.1n 9u 0 0.5n
  let idd = -i(vdd)
  * a driver that never parks keeps this, and is charged the whole 200 ns
  let t_park = 3.2u
  meas tran t_park when idd=1u fall=last from=3u to=3.2u
  let park = (t_park - 3u)*1e9
  meas tran final avg v(vout) from=8.6u to=9u
  let err = abs(v(vout) - final)
  meas tran t_pulse when err=160u fall=last from=6.02u to=9u
  let wake_pulse = (t_pulse - 6.02u)*1e9
  echo "park_{$level}_ns = $&park"
  echo "wake_pulse_{$level}_ns = $&wake_pulse"
  let park_ns = max(park_ns, park)
  let wake_pulse_ns = max(wake_pulse_ns, wake_pulse)

  * released at 1 us, pd high again 200 ns into the wake for 20 ns
  alter @vpd[pwl] = [ 0 $&vd 1u $&vd 1.001u 0 1.2u 0 1.201u $&vd 1.22u $&vd 1.221u 0 ]
  tran 0.1n 5u 0 0.5n
  meas tran final avg v(vout) from=4.6u to=5u
  let err = abs(v(vout) - final)
  meas tran t_rewake when err=160u fall=last from=1.22u to=5u
  let wake_rewake = (t_rewake - 1.22u)*1e9
  echo "wake_rewake_{$level}_ns = $&wake_rewake"
  let wake_rewake_ns = max(wake_rewake_ns, wake_rewake)
end

echo "park_ns = $&park_ns"
echo "wake_pulse_ns = $&wake_pulse_ns"
echo "wake_rewake_ns = $&wake_rewake_ns"
.endc
.end
