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

* every integrated contribution, for the shares of each block and the source (benches/noise_shares.py)
set filetype=ascii
write noise_total.raw

* output noise density for the datasheet plots
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_density.dat onoise_spectrum

.endc
.end
