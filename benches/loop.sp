* loop: Tian loop gain of romad_amp with romad_fb, broken at out, 4 pF load
.include cells/romad_amp.spice

Vdd vdd 0 {vdd}
Vin vin_src 0 0.25
Rin vin_src inp 2k
Vpd pd 0 0
Vt5 t5 0 0
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
Xamp vdd 0 inp inn x pd t5 t4 t3 t2 t1 t0 romad_amp
Xfb y inn 0 romad_fb

* sampling capacitor, switch resistance left out as the harder case
Cs y 0 4p

* Tian probe: x drives, y loads
Vi x y dc 0 ac 1
Ii 0 x dc 0 ac 0

.control
* The blocks are reached through their nets only: extraction renumbers their devices. The first
* stage's conductances come from the core deck, stage 2's Rz, gm5 and Cc from the stage2 deck.
save v(x) v(y) v(inn) i(vi) v(vdd) v(xamp.xcore.cs) v(xamp.o1) v(xamp.x)
set pm_worst = 1000
set gain_worst = 1000
set gm_worst = 1000
set fc_worst = 0
foreach level 0.25 0.65
  alter vin dc=$level
  op
  let beta = v(inn)/v(x)
  set beta = "$&beta"
  if $level = 0.25
    set end = low
  else
    set end = high
  end

  let cs = v(xamp.xcore.cs)
  let vsd_inp = cs - v(xamp.o1)
  let vsd_inn = cs - v(xamp.x)
  let vsd_tail = v(vdd) - cs
  let vsd_m6 = v(vdd) - v(x)
  echo "vsd_inp_$end = $&vsd_inp"
  echo "vsd_inn_$end = $&vsd_inn"
  echo "vsd_tail_$end = $&vsd_tail"
  echo "vsd_m6_$end = $&vsd_m6"

  alter vi acmag=1
  alter ii acmag=0
  ac dec 40 1 2G
  set injected = $curplot
  alter vi acmag=0
  alter ii acmag=1
  ac dec 40 1 2G
  let v1 = {$injected}.v(x)
  let i1 = {$injected}.i(vi)
  let v2 = v(x)
  let i2 = i(vi)
  let loopgain = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
  let tdb = db(loopgain)
  let tph = 180/pi*cph(loopgain)

  * loop gain for the datasheet plots
  set wr_singlescale
  set wr_vecnames
  wrdata loop_{$end}.dat tdb tph

  let fc = -1
  let ph = 1000
  let f180 = -1
  let gmar = -1000
  meas ac fc when tdb=0 fall=1
  meas ac ph find tph when tdb=0 fall=1
  meas ac f180 when tph=-180 fall=1
  meas ac gmar find tdb when tph=-180 fall=1
  if fc < 0
    echo "loop: no unity crossing at vin $level"
    quit 1
  end
  let pm = 180 + ph
  let gmargin = -gmar
  if f180 < 0
    let gmargin = 100
  end
  let a0 = tdb[0] - db($beta)
  let fc_mhz = fc/1e6
  echo "phase_margin_deg_$end = $&pm"
  echo "dc_gain_db_$end = $&a0"
  echo "crossover_mhz_$end = $&fc_mhz"
  if pm < $pm_worst
    set pm_worst = "$&pm"
  end
  if a0 < $gain_worst
    set gain_worst = "$&a0"
  end
  if gmargin < $gm_worst
    set gm_worst = "$&gmargin"
  end
  if fc > $fc_worst
    set fc_worst = "$&fc"
  end
end

let fc_mhz = $fc_worst/1e6
echo "phase_margin_deg = $pm_worst"
echo "dc_gain_db = $gain_worst"
echo "gain_margin_db = $gm_worst"
echo "crossover_mhz = $&fc_mhz"
.endc
.end
