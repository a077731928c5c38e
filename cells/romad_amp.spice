* romad_amp: bias, input stage, output stage and power-down
.subckt romad_amp vdd vss inp inn out pd trim5 trim4 trim3 trim2 trim1 trim0
Xbias vdd vss pd pdb vbp vbn romad_bias
Xcore vdd vss inp inn vbp vbn x o1 trim5 trim4 trim3 trim2 trim1 trim0 romad_core
Xstage2 vdd vss o1 out vbp romad_stage2
Xpd vdd vss pd pdb vbp vbn x o1 out romad_pd

* wire load
Cw1 vbp vss 20f
Cw2 vbn vss 10f
Cw3 pdb vss 5f
.ends romad_amp
