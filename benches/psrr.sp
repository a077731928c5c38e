* psrr: supply and pd-pin rejection, input-referred, at both ends and the middle of the input range
.include cells/romad_amp.spice
.include cells/romad.spice

Vdd vdd 0 dc {vdd} ac 0
Vin vin_src 0 dc 0.45 ac 0
Rin vin_src vin 2k
Vpd pd 0 dc 0 ac 0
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
let psrr_worst = 1000
let pdrej_worst = 1000

foreach level 0.25 0.45 0.65
  set end = mid
  if $level = 0.25
    set end = low
  end
  if $level = 0.65
    set end = high
  end
  alter vin dc=$level
  alter vin acmag=1
  alter vdd acmag=0
  alter vpd acmag=0
  ac dec 20 1k 100meg
  meas ac signal_db find vdb(vout) at=1meg
  set signal_db = "$&signal_db"

  * supply
  alter vin acmag=0
  alter vdd acmag=1
  ac dec 20 1k 100meg
  meas ac supply_db find vdb(vout) at=1meg
  meas ac supply_dc_db find vdb(vout) at=1k
  let psrr = $signal_db - supply_db
  let psrr_worst = min(psrr_worst, psrr)
  echo "psrr_{$end}_db = $&psrr"
  echo "supply_to_out_1khz_{$end}_db = $&supply_dc_db"

  * pd held low: the pin is a logic input from the converter's sequencer
  alter vdd acmag=0
  alter vpd acmag=1
  ac dec 20 1k 100meg
  meas ac pd_db find vdb(vout) at=1meg
  let pdrej = $signal_db - pd_db
  let pdrej_worst = min(pdrej_worst, pdrej)
  echo "pd_rejection_{$end}_db = $&pdrej"
end

echo "psrr_db = $&psrr_worst"
echo "pd_rejection_db = $&pdrej_worst"
.endc
.end
