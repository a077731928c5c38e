* core: pair and tail headroom, balance and first-stage conductances of romad_core, biased as in romad_amp
.include cells/romad_bias.spice
.include cells/romad_stage2.spice
.include cells/romad_pd.spice
.include cells/romad_fb.spice
.include cells/romad_amp.spice
.include cells/romad.spice

Vdd vdd 0 {vdd}
Vin vin 0 0.25
Vpd pd 0 0
Vt5 t5 0 0
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
Xdut vdd 0 vin vout pd t5 t4 t3 t2 t1 t0 romad
Cs vout 0 4p

* a second core, open loop, for its conductances at the ports: o1 held at the closed loop's
* voltage, x left on its diodes, each end driven in turn
Xbias2 vdd 0 0 vdd vbp2 vbn2 romad_bias
Xcore2 vdd 0 inp2 inn2 vbp2 vbn2 x2 o12 t5 t4 t3 t2 t1 t0 romad_core
Vinp2 inp2 0 dc 0.25 ac 0.5
Vinn2 inn2 0 dc 0.25 ac 0.5 180
Vo12 o12 0 dc 0.5 ac 0
Ix2 0 x2 dc 0 ac 0

.control
save v(vdd) v(xdut.xamp.xcore.cs) v(xdut.xamp.o1) v(xdut.xamp.x) v(vout) v(x2) i(vo12)
let vsd_min_v = 10

* balance of the mirror's diode side against o1, at mid-scale
alter vin dc=0.45
op
let x_minus_o1_mv = 1e3*(v(xdut.xamp.x) - v(xdut.xamp.o1))
echo "x_minus_o1_mv = $&x_minus_o1_mv"

foreach level 0.25 0.65
  alter vin dc=$level
  op
  let cs = v(xdut.xamp.xcore.cs)
  let vsd_inp = cs - v(xdut.xamp.o1)
  let vsd_inn = cs - v(xdut.xamp.x)
  let o1 = v(xdut.xamp.o1)
  if $level = 0.25
    set end = low
  else
    set end = high
  end
  echo "vsd_inp_v_$end = $&vsd_inp"
  echo "vsd_inn_v_$end = $&vsd_inn"
  if $level = 0.65
    let vsd_tail_v = v(vdd) - cs
    echo "vsd_tail_v = $&vsd_tail_v"
  end

  let vsd_min_v = min(vsd_min_v, min(vsd_inp, vsd_inn))

  * first-stage transconductance, o1 conductance and the mirror's input conductance, at 1 kHz
  alter vinp2 dc=$level
  alter vinn2 dc=$level
  alter vo12 dc=$&o1
  alter vinp2 acmag=0.5
  alter vinn2 acmag=0.5
  alter vo12 acmag=0
  alter ix2 acmag=0
  ac lin 1 1k 1k
  let gm1 = 1e6*mag(i(vo12))
  echo "gm1_us_$end = $&gm1"
  alter vinp2 acmag=0
  alter vinn2 acmag=0
  alter vo12 acmag=1
  ac lin 1 1k 1k
  let go1 = 1e6*mag(i(vo12))
  echo "go1_us_$end = $&go1"
  alter vo12 acmag=0
  alter ix2 acmag=1
  ac lin 1 1k 1k
  let gx = 1e6/mag(v(x2))
  echo "gx_us_$end = $&gx"
end
echo "vsd_min_v = $&vsd_min_v"
.endc
.end
