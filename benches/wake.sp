* wake: power-down release with the bias at zero, vin 0.65 V
.include cells/romad_amp.spice
.include cells/romad.spice
.option reltol=1e-5 method=gear

Vdd vdd 0 {vdd}
Vin vin_src 0 0.65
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
save v(vout) v(xdut.xamp.xbias.rs) v(xdut.xamp.xpd.hold) v(vdd)
tran 0.1n 5u 0 0.5n

meas tran final avg v(vout) from=4.6u to=5u
meas tran supply find v(vdd) at=1u
let vdd_half = supply/2
meas tran rs_final avg v(xdut.xamp.xbias.rs) from=4.6u to=5u
let err = abs(v(vout) - final)
meas tran t_out when err=160u fall=last from=1u to=5u
let bias_err = abs(v(xdut.xamp.xbias.rs)/rs_final - 1)
meas tran t_bias when bias_err=0.05 fall=last from=1u to=5u
meas tran t_hold when v(xdut.xamp.xpd.hold)=$&vdd_half fall=1 from=1u
let wake_ns = (t_out - 1u)*1e9
let release_ns = (t_hold - 1u)*1e9
let bias_start_ns = (t_bias - 1u)*1e9
echo "wake_ns = $&wake_ns"
echo "bias_start_ns = $&bias_start_ns"
echo "release_ns = $&release_ns"
echo "vout_final_v = $&final"
.endc
.end
