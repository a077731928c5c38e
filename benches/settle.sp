* settle: 0.8 V output steps into 4 pF, rising and falling, romad awake
.include cells/romad_amp.spice
.include cells/romad.spice
.option reltol=1e-5 method=gear

Vdd vdd 0 {vdd}
Vin vin_src 0 pwl(0 0.25 500n 0.25 505n 0.65 2500n 0.65 2505n 0.25)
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
save v(vout) v(xdut.xamp.o1)
tran 0.1n 4.5u 0 0.5n

meas tran final_rise avg v(vout) from=2.3u to=2.5u
meas tran final_fall avg v(vout) from=4.3u to=4.5u
let err = abs(v(vout) - final_rise)
meas tran t_rise when err=160u fall=last from=0.5u to=2.5u
let err = abs(v(vout) - final_fall)
meas tran t_fall when err=160u fall=last from=2.5u to=4.5u
let lo = final_fall + 0.2*(final_rise - final_fall)
let hi = final_fall + 0.8*(final_rise - final_fall)
meas tran t20 when v(vout)=lo rise=1 from=0.5u
meas tran t80 when v(vout)=hi rise=1 from=0.5u
meas tran t80f when v(vout)=hi fall=1 from=2.5u
meas tran t20f when v(vout)=lo fall=1 from=2.5u
meas tran peak max v(vout) from=0.5u to=2.5u
meas tran trough min v(vout) from=2.5u to=4.5u
meas tran o1_low min v(xdut.xamp.o1) from=0.5u to=2.5u

let settle_rise = (t_rise - 500n)*1e9
let settle_fall = (t_fall - 2500n)*1e9
let settle_ns = max(settle_rise, settle_fall)
let slew_rise = 0.6*(final_rise - final_fall)/(t80 - t20)/1e6
let slew_fall = 0.6*(final_rise - final_fall)/(t20f - t80f)/1e6
let slew_v_per_us = min(slew_rise, slew_fall)
let overshoot_rise = 100*(peak - final_rise)/(final_rise - final_fall)
let overshoot_fall = 100*(final_fall - trough)/(final_rise - final_fall)
let overshoot_pct = max(overshoot_rise, overshoot_fall)
echo "settle_rise_ns = $&settle_rise"
echo "settle_fall_ns = $&settle_fall"
echo "settle_ns = $&settle_ns"
echo "slew_rise_v_per_us = $&slew_rise"
echo "slew_fall_v_per_us = $&slew_fall"
echo "slew_v_per_us = $&slew_v_per_us"
echo "overshoot_pct = $&overshoot_pct"
echo "o1_low_v = $&o1_low"

* waveform for the datasheet plots
set wr_singlescale
set wr_vecnames
wrdata settle_vout.dat v(vout)
.endc
.end
