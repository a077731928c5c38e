* psrr: supply rejection at mid-scale, input-referred
.include cells/romad_amp.spice
.include cells/romad.spice

Vdd vdd 0 dc {vdd} ac 0
Vin vin_src 0 dc 0.45 ac 0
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
save v(vout)
alter vin acmag=1
ac dec 20 1k 100meg
meas ac signal_db find vdb(vout) at=1meg
set signal_db = "$&signal_db"
alter vin acmag=0
alter vdd acmag=1
ac dec 20 1k 100meg
meas ac supply_db find vdb(vout) at=1meg
meas ac supply_dc_db find vdb(vout) at=1k
let psrr_db = $signal_db - supply_db
echo "psrr_db = $&psrr_db"
echo "supply_to_out_1khz_db = $&supply_dc_db"
.endc
.end
