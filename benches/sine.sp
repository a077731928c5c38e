* sine: 10 kHz sine over the whole output range into 4 pF, for THD and SFDR
.include cells/romad_amp.spice
.include cells/romad.spice
* Tighter tolerances than the other benches, so that the simulator's own error stays far below the
* distortion: through an ideal gain of 2 this deck reads a THD of -220 dB, and on romad THD and SFDR
* move by under 0.01 dB from reltol 1e-5 to 1e-7 and from a 50 ns to a 20 ns step.
.option reltol=1e-6 vntol=1e-9 abstol=1e-14 method=gear

Vdd vdd 0 {vdd}
Vin vin_src 0 sin(0.45 0.2 10k)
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

* one period to settle, then four whole periods on a 50 ns grid
.control
save v(vout)
tran 50n 500u 100u 50n
linearize v(vout)
wrdata vout.txt v(vout)
.endc
.end
