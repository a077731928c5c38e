* idd: supply current in power-down and awake, vin 0.65 V
.include cells/romad_amp.spice
.include cells/romad.spice

Vdd vdd 0 {vdd}
Vin vin_src 0 0.65
Rin vin_src vin 2k
Vpd pd_src 0 pwl(0 {vdd} 10u {vdd} 10.001u 0)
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
save i(vdd)
tran 1n 16u 0 5n
meas tran pd_current avg i(vdd) from=6u to=10u
meas tran active_current avg i(vdd) from=15u to=16u
let pd_na = -pd_current*1e9
let active_ua = -active_current*1e6
echo "pd_na = $&pd_na"
echo "active_ua = $&active_ua"
.endc
.end
