* Stand-in romad for the trim tests: gain 2.006, DAC steps of 0.32 mV (trim5 = 1) and 0.30 mV (trim5 = 0),
* 235 uA from vdd while awake
.subckt romad vdd vss vin vout pd trim5 trim4 trim3 trim2 trim1 trim0
Xoffset vss vos standin_offset
Bmagnitude mag vss V = 16 * (v(trim4, vss) > v(vdd, vss) / 2) + 8 * (v(trim3, vss) > v(vdd, vss) / 2)
+ + 4 * (v(trim2, vss) > v(vdd, vss) / 2) + 2 * (v(trim1, vss) > v(vdd, vss) / 2) + (v(trim0, vss) > v(vdd, vss) / 2)
Bdac dac vss V = v(trim5, vss) > v(vdd, vss) / 2 ? 0.32m * v(mag, vss) : -0.30m * v(mag, vss)
Bout vout vss V = v(pd, vss) > v(vdd, vss) / 2 ? 0 : 2.006 * (v(vin, vss) + v(vos, vss) + v(dac, vss))
Bsupply vdd vss I = v(pd, vss) > v(vdd, vss) / 2 ? 10n : 235u
.ends romad
