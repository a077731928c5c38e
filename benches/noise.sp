* noise: output noise of the awake driver at mid-scale, an estimate from .noise
.include cells/romad_amp.spice
.include cells/romad.spice

Vdd vdd 0 {vdd}
Vin vin_src 0 dc 0.45 ac 1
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
* KLU breaks .noise, so the sparse solver is kept
noise v(vout) vin dec 20 100 1g 1
setplot noise2
let total_uv = onoise_total*1e6
echo "noise_uv_rms = $&total_uv"

* every integrated contribution, for the core's shares (benches/noise_shares.py)
set filetype=ascii
write noise_total.raw

* divider share: body and heads of the eight res_high_po units, which also shows that the
* kit's poly resistors are noisy in .noise
let divider = 0
foreach unit xrf1 xrf2 xrf3 xrf4 xrg1 xrg2 xrg3 xrg4
  let divider = divider + onoise_total_r.xdut.xfb.{$unit}.x0.rbody^2 + onoise_total_r.xdut.xfb.{$unit}.x0.rhead^2
end
let divider_uv = sqrt(divider)*1e6
let divider_pct = 100*divider/onoise_total^2
echo "noise_divider_uv_rms = $&divider_uv"
echo "noise_divider_pct = $&divider_pct"
.endc
.end
