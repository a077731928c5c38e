* Stand-in romad that calls a subcircuit nobody defines
.subckt romad vdd vss vin vout pd trim5 trim4 trim3 trim2 trim1 trim0
Xmissing vin vout vss standin_nowhere
.ends romad
