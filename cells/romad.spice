* romad: ADC driver, non-inverting gain of 2
.subckt romad vdd vss vin vout pd trim5 trim4 trim3 trim2 trim1 trim0
Xamp vdd vss vin inn vout pd trim5 trim4 trim3 trim2 trim1 trim0 romad_amp
Xfb vout inn vss romad_fb
.ends romad
