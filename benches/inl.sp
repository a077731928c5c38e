* inl: closed-loop transfer of romad over the input range, one settled level every 10 mV
.include cells/romad_amp.spice
.include cells/romad.spice
.option reltol=1e-6 method=gear

Vdd vdd 0 {vdd}
Vin vin_src 0 pwl(0 0.25 1u 0.25)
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

* The levels are held in one transient after a pd release rather than swept in DC. The bias also
* has a zero-current solution, and a DC sweep that loses convergence falls back onto it.
let levels = 41
let hold = 1u
let first = 4u
set points = ( 0 0.25 )
let k = 1
while k < levels
  let t_edge = first + k*hold
  let t_flat = t_edge + 5n
  let below = 0.24 + 0.01*k
  let level = 0.25 + 0.01*k
  set points = ( $points $&t_edge $&below $&t_flat $&level )
  let k = k + 1
end
alter @vin[pwl] = [ $points ]
let t_stop = first + levels*hold
tran 10n $&t_stop

* each level over the last 100 ns of its hold
let vin_level = vector(levels)
let vout_level = vector(levels)
let k = 0
while k < levels
  let t_to = first + (k + 1)*hold
  let t_from = t_to - 100n
  meas tran vin_k avg v(vin) from=$&t_from to=$&t_to
  meas tran vout_k avg v(vout) from=$&t_from to=$&t_to
  let vin_level[k] = vin_k
  let vout_level[k] = vout_k
  let k = k + 1
end

let last = levels - 1
let gain = (vout_level[last] - vout_level[0])/(vin_level[last] - vin_level[0])
let line = vout_level[0] + gain*(vin_level - vin_level[0])
let distance = vout_level - line
let inl_uv = 1e6*vecmax(abs(distance))

* a dead bias or a railed output is flat, and would read as linear
if abs(gain - 2) > 0.05
  echo "inl: closed-loop gain $&gain, not near 2"
  quit 1
end
echo "gain = $&gain"
echo "inl_uv = $&inl_uv"

* transfer error for the model bench and the datasheet plot
set levels_plot = $curplot
setplot new
let vin = {$levels_plot}.vin_level
let distance_uv = 1e6*{$levels_plot}.distance
setscale vin distance_uv
set wr_vecnames
wrdata inl_distance.dat distance_uv
.endc
.end
