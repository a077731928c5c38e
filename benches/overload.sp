* overload: input held at vss, then at vdd, for 2 us each and stepped back to mid-scale, romad awake
.include cells/romad_amp.spice
.include cells/romad.spice
.option reltol=1e-5 method=gear

Vdd vdd 0 {vdd}
Vin vin_src 0 pwl(0 0.45 1.5u 0.45 1.505u 0 3.505u 0 3.51u 0.45 7.5u 0.45 7.505u {vdd} 9.505u {vdd} 9.51u 0.45)
Rin vin_src vin 2k
Vpd pd 0 0
Vt5 t5 0 0
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
Xdut vdd 0 vin vout pd t5 t4 t3 t2 t1 t0 romad
Cs vout 0 4p

.control
save v(vout) v(xdut.xamp.o1)
tran 0.1n 13.5u 0 0.5n

* mid-scale before the first overload
meas tran vout_start avg v(vout) from=1.3u to=1.5u
let recovery_ns = 0
let run = 0

* Each window runs 4 us from the start of the step back, and its final value is the mean of its
* last 300 ns. A recovery that never comes leaves t_in unmeasured, which voids the run under signoff
* and charges the whole window in plain ngspice. An output that leaves the band again after its last
* entry is charged the whole window too.
foreach side low high
  let t_back = 3.505u + run*6u
  let t_end = 7.5u + run*6u
  let run = run + 1
  let t_final = t_end - 300n
  let t_hold = t_back - 0.5u

  meas tran final avg v(vout) from=$&t_final to=$&t_end
  let err = abs(v(vout) - final)
  let t_in = t_end
  meas tran t_in when err=160u fall=last from=$&t_back to=$&t_end
  let recovery = (t_in - t_back)*1e9
  let t_after = t_in + 1n
  if t_after < t_end
    meas tran err_after max err from=$&t_after to=$&t_end
    if err_after > 160u
      let recovery = (t_end - t_back)*1e9
    end
  end

  * a dead or railed driver sits far from mid-scale and is charged the window too
  if abs(final - vout_start) > 1m
    echo "overload: vout at $&final after the $side overload, $&vout_start before it"
    let recovery = (t_end - t_back)*1e9
  end

  * vout and o1 over the last 0.5 us of the overload
  meas tran vout_held avg v(vout) from=$&t_hold to=$&t_back
  meas tran o1_min min v(xdut.xamp.o1) from=$&t_hold to=$&t_back
  meas tran o1_max max v(xdut.xamp.o1) from=$&t_hold to=$&t_back

  echo "recovery_{$side}_ns = $&recovery"
  echo "vout_final_{$side}_v = $&final"
  echo "vout_held_{$side}_v = $&vout_held"
  echo "o1_min_{$side}_v = $&o1_min"
  echo "o1_max_{$side}_v = $&o1_max"
  let recovery_ns = max(recovery_ns, recovery)
end

echo "recovery_ns = $&recovery_ns"
.endc
.end
