* Stand-in romad whose bias has landed on its zero-current state: 8 uA from vdd and vout near ground
.subckt romad vdd vss vin vout pd trim5 trim4 trim3 trim2 trim1 trim0
Bout vout vss V = 0.02 * v(vin, vss)
Bsupply vdd vss I = 8u
.ends romad
