* inl: closed-loop transfer of romad over the input range, one settled level every 10 mV
.include cells/romad_amp.spice
.include cells/romad.spice
.option method=gear
.tran 10n 45u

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
save v(vin) v(vout) v(xdut.inn)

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

* The parked operating point fails gmin and source stepping at reltol 1e-6 at some cold, low-supply
* crossings, so it is solved at the default tolerance and the run pauses at its second time point,
* long before the release, to tighten reltol for the rest. Only run and resume share the task that
* the option command sets, so the stop time is on the .tran line and not on a tran command. Where the
* operating point took gmin stepping, ngspice reports the pause as "Too many iterations without
* convergence", a message left over from the stepping.
stop after 2
run
option reltol=1e-6
resume
let t_stop = first + levels*hold
let t_end = time[length(time) - 1]
if abs(t_end - t_stop) > 1n
  echo "inl: the run ends at $&t_end s, not at the end of the staircase"
  quit 1
end

* each level over the last 100 ns of its hold
* meas keeps seven digits, 1 uV at vout above 1 V, so vout is taken as 2 vin plus a small rest.
* A rounded vin then moves the level along a line of slope 2, about 1e-3 of the rounding off the transfer.
let vout_rest = v(vout) - 2*v(vin)
let vid = v(vin) - v(xdut.inn)
let vin_level = vector(levels)
let vout_level = vector(levels)
let vid_level = vector(levels)
let k = 0
while k < levels
  let t_to = first + (k + 1)*hold
  let t_from = t_to - 100n
  meas tran vin_k avg v(vin) from=$&t_from to=$&t_to
  meas tran rest_k avg vout_rest from=$&t_from to=$&t_to
  meas tran vid_k avg vid from=$&t_from to=$&t_to
  let vin_level[k] = vin_k
  let vout_level[k] = 2*vin_k + rest_k
  let vid_level[k] = vid_k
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

* transfer error for the datasheet plot, and the settled levels for the model bench
set levels_plot = $curplot
setplot new
let vin = {$levels_plot}.vin_level
let distance_uv = 1e6*{$levels_plot}.distance
let vout = {$levels_plot}.vout_level
let vid = {$levels_plot}.vid_level
setscale vin
set wr_vecnames
wrdata inl_distance.dat distance_uv
set wr_singlescale
wrdata inl_levels.dat vout vid
.endc
.end
