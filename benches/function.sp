* function: wake from power-down, then a burst of 0.8 V output steps into the sampling capacitor
.include cells/romad_amp.spice
.include cells/romad.spice
.option reltol=1e-5 method=gear

Vdd vdd 0 {vdd}
Vin vin_src 0 pwl(0 0.25 3u 0.25 3.005u 0.65 4.5u 0.65 4.505u 0.25 6u 0.25 6.005u 0.65 7.5u 0.65 7.505u 0.25)
Rin vin_src vin 2k
Vpd pd_src 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
Rpd pd_src pd 1k

* trim code 0b100101
Vt5 t5_src 0 {vdd}
Vt0 t0_src 0 {vdd}
Rt5 t5_src t5 1k
Rt4 t4 0 1k
Rt3 t3 0 1k
Rt2 t2_src t2 1k
Vt2 t2_src 0 {vdd}
Rt1 t1 0 1k
Rt0 t0_src t0 1k

Xdut vdd 0 vin vout pd t5 t4 t3 t2 t1 t0 romad

* sampling switch and capacitor
Rsw vout vs 200
Cs vs 0 4p

.control
save v(vout) v(vs)
tran 0.1n 9u 0 0.5n

let error_worst = 0
let step = 1
foreach start 3u 4.5u 6u 7.5u
  let t_from = $start + 400n
  let t_to = $start + 1.3u
  let f_from = $start + 1.35u
  let f_to = $start + 1.49u
  meas tran final avg v(vs) from=$&f_from to=$&f_to
  let err = abs(v(vs) - final)
  meas tran error max err from=$&t_from to=$&t_to
  let error_uv = error*1e6
  echo "error_uv_step$&step = $&error_uv"
  if error_uv > error_worst
    let error_worst = error_uv
  end
  let step = step + 1
end
echo "error_uv = $&error_worst"
.endc
.end
