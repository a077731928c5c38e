* stage2: romad_stage2 through its nets o1, z and out and its own supply, at the driver's operating points
.include cells/romad_bias.spice
.include cells/romad_core.spice
.include cells/romad_stage2.spice
.include cells/romad_pd.spice
.include cells/romad_fb.spice
.include cells/romad_amp.spice
.include cells/romad.spice

* the driver at gain 2 sets o1, out and vbp
Vdd vdd 0 {vdd}
Vin vin_src 0 0.25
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

* Copies of stage 2 on the driver's vbp, each with its own supply. o1 follows the driver's o1
* plus a small step.

* out held: M6's current from the supply, gm5 from out's current
Vdda vdda 0 {vdd}
Eo1a o1a stepa xdut.xamp.o1 0 1
Vstepa stepa 0 dc 0
Vouta outa 0 dc 0.9
Xsa vdda 0 o1a outa xdut.xamp.vbp romad_stage2

* z forced 10 mV over o1 with o1 and out held: Rz from the DC current, Cc from the AC current
Vddz vddz 0 {vdd}
Eo1z o1z 0 xdut.xamp.o1 0 1
Vz xsz.z o1z dc 10m ac 0
Voutz outz 0 dc 0.9
Xsz vddz 0 o1z outz xdut.xamp.vbp romad_stage2

* The stage's gain into the divider and 4 pF, driven through the first stage's output resistance.
* 330 kohm is 1/go1 of the core deck at tt (3.0 uS).
Vddg vddg 0 {vdd}
Eo1g o1g_src stepg xdut.xamp.o1 0 1
Vstepg stepg 0 dc 0 ac 0
Ro1 o1g_src o1g 330k
Xsg vddg 0 o1g outg xdut.xamp.vbp romad_stage2
Xfbg outg inng 0 romad_fb
Cg outg 0 4p

.control
save v(xdut.xamp.o1) v(vout) v(outg) i(vdda) i(vouta) i(vz)
set gain_worst = 1000
set low_worst = 1000
set high_worst = 0
foreach level 0.25 0.45 0.65
  if $level = 0.25
    set end = low
  end
  if $level = 0.45
    set end = mid
  end
  if $level = 0.65
    set end = high
  end
  alter vin dc=$level
  op
  let vout_level = v(vout)
  alter vouta dc=$&vout_level
  alter voutz dc=$&vout_level

  alter vstepa dc=-0.5m
  op
  let iout = i(vouta)
  set iout_low = "$&iout"
  let rz = 10m/abs(i(vz))
  set rz = "$&rz"
  alter vstepa dc=0.5m
  op
  let gm5 = ($iout_low - i(vouta))/1m
  set gm5 = "$&gm5"
  alter vstepa dc=0
  op
  let i6 = -i(vdda)
  set i6 = "$&i6"
  let out_mv = 1e3*(v(outg) - v(vout))
  set out_mv = "$&out_mv"

  alter vz acmag=1
  ac lin 1 1meg 1meg
  let cc = abs(imag(i(vz)))/(2*pi*1meg)
  set cc = "$&cc"
  alter vz acmag=0

  alter vstepg acmag=1
  ac lin 1 10 10
  let gain_db = db(v(outg))
  set gain_db = "$&gain_db"
  alter vstepg acmag=0

  let rz_gm5 = $rz*$gm5
  let zero_mhz = 1/(2*pi*$cc*($rz - 1/$gm5))/1e6
  let rz_ohm = $rz
  let gm5_us = 1e6*$gm5
  let cc_pf = 1e12*$cc
  let i6_ua = 1e6*$i6
  echo "rz_ohm_$end = $&rz_ohm"
  echo "gm5_us_$end = $&gm5_us"
  echo "cc_pf_$end = $&cc_pf"
  echo "i6_ua_$end = $&i6_ua"
  echo "rz_gm5_$end = $&rz_gm5"
  echo "zero_mhz_$end = $&zero_mhz"
  echo "gain_db_$end = $gain_db"
  echo "out_offset_mv_$end = $out_mv"
  if $gain_db < $gain_worst
    set gain_worst = "$gain_db"
  end
end
echo "gain_db = $gain_worst"
.endc
.end
