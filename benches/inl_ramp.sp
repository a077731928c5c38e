* inl_ramp: the inl bench's transfer taken from a slow input ramp instead of settled levels
.include cells/romad_amp.spice
.include cells/romad.spice
.option method=gear
.tran 20n 424u 0 200n

Vdd vdd 0 {vdd}
Vin vin_src 0 pwl(0 0.24 4u 0.24 424u 0.66)
Rin vin_src vin 2k
Vpd pd_src 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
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
save v(vin) v(vout)

* operating point at the default tolerance, the ramp at reltol 1e-6, as in the inl deck
stop after 2
run
option reltol=1e-6
resume
let t_end = time[length(time) - 1]
if abs(t_end - 424u) > 1n
  echo "inl_ramp: the run ends at $&t_end s, not at the end of the ramp"
  quit 1
end

* 1 mV/us: the loop's lag is a constant delay, which the end-point line takes out
let levels = 41
let vin_level = vector(levels)
let vout_level = vector(levels)
let k = 0
while k < levels
  let level = 0.25 + 0.01*k
  meas tran vout_k find v(vout) when v(vin)=$&level rise=1
  let vin_level[k] = level
  let vout_level[k] = vout_k
  let k = k + 1
end

let last = levels - 1
let gain = (vout_level[last] - vout_level[0])/(vin_level[last] - vin_level[0])
let distance = vout_level - (vout_level[0] + gain*(vin_level - vin_level[0]))
let inl_uv = 1e6*vecmax(abs(distance))
echo "gain = $&gain"
echo "inl_uv = $&inl_uv"
.endc
.end
