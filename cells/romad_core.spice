* romad_core: PMOS input stage with NMOS mirror load and offset trim DAC
.subckt romad_core vdd vss inp inn vbp vbn x o1 trim5 trim4 trim3 trim2 trim1 trim0

* tail
* 30 uA, three bias units (W=20 L=1 per 10 uA); low density keeps V_SD above 0.15 V at vin 0.65 V cold
XMtail cs vbp vdd vdd sky130_fd_pr__pfet_01v8 W=60 L=1 nf=3 ad=11.6 as=11.6 pd=81.16 ps=81.16

* input pair
* pfet_01v8_lvt, 300 um2 a side for 0.9 mV sigma. L=3 sets the intrinsic gain that the first stage needs
* at fs, 85 C, 1.62 V, where V_SD of the inp device is lowest (gm1 about 0.2 mS).
* Wells sit at vdd, not at cs: the body effect lifts cs and keeps V_SD of the inp device above 0.2 V at vin 0.25 V.
XMpa o1 inp cs vdd sky130_fd_pr__pfet_01v8_lvt W=50 L=3 nf=4 ad=7.25 as=10.875 pd=51.16 ps=76.74
XMpb o1 inp cs vdd sky130_fd_pr__pfet_01v8_lvt W=50 L=3 nf=4 ad=7.25 as=10.875 pd=51.16 ps=76.74
XMna x inn cs vdd sky130_fd_pr__pfet_01v8_lvt W=50 L=3 nf=4 ad=7.25 as=10.875 pd=51.16 ps=76.74
XMnb x inn cs vdd sky130_fd_pr__pfet_01v8_lvt W=50 L=3 nf=4 ad=7.25 as=10.875 pd=51.16 ps=76.74

* mirror load
* nfet_01v8_lvt near weak inversion like M5, so x sits near o1; 240 um2 a side keeps its offset term under 1 mV,
* and L=3 keeps gds near 2 uS
XMxa x x vss vss sky130_fd_pr__nfet_01v8_lvt W=40 L=3 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
XMxb x x vss vss sky130_fd_pr__nfet_01v8_lvt W=40 L=3 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
XMoa o1 x vss vss sky130_fd_pr__nfet_01v8_lvt W=40 L=3 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
XMob o1 x vss vss sky130_fd_pr__nfet_01v8_lvt W=40 L=3 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16

* trim DAC units
* About 70 nA each on vbp, 0.36 mV of input offset per unit. Units follow vbp like the tail, so a bias error
* moves the step and gm1 together and cancels. L=11 keeps 9.5 um2 a unit for DNL.
XU0   b0 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.86 L=11 ad=0.249 as=0.249 pd=2.3 ps=2.3
XU1a  b1 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.86 L=11 ad=0.249 as=0.249 pd=2.3 ps=2.3
XU1b  b1 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.86 L=11 ad=0.249 as=0.249 pd=2.3 ps=2.3
XU2a  b2 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.86 L=11 ad=0.249 as=0.249 pd=2.3 ps=2.3
XU2b  b2 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.86 L=11 ad=0.249 as=0.249 pd=2.3 ps=2.3
XU2c  b2 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.86 L=11 ad=0.249 as=0.249 pd=2.3 ps=2.3
XU2d  b2 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.86 L=11 ad=0.249 as=0.249 pd=2.3 ps=2.3
XU3a  b3 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.86 L=11 ad=0.249 as=0.249 pd=2.3 ps=2.3
XU3b  b3 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.86 L=11 ad=0.249 as=0.249 pd=2.3 ps=2.3
XU3c  b3 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.86 L=11 ad=0.249 as=0.249 pd=2.3 ps=2.3
XU3d  b3 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.86 L=11 ad=0.249 as=0.249 pd=2.3 ps=2.3
XU3e  b3 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.86 L=11 ad=0.249 as=0.249 pd=2.3 ps=2.3
XU3f  b3 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.86 L=11 ad=0.249 as=0.249 pd=2.3 ps=2.3
XU3g  b3 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.86 L=11 ad=0.249 as=0.249 pd=2.3 ps=2.3
XU3h  b3 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.86 L=11 ad=0.249 as=0.249 pd=2.3 ps=2.3
XU4a  b4 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.86 L=11 ad=0.249 as=0.249 pd=2.3 ps=2.3
XU4b  b4 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.86 L=11 ad=0.249 as=0.249 pd=2.3 ps=2.3
XU4c  b4 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.86 L=11 ad=0.249 as=0.249 pd=2.3 ps=2.3
XU4d  b4 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.86 L=11 ad=0.249 as=0.249 pd=2.3 ps=2.3
XU4e  b4 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.86 L=11 ad=0.249 as=0.249 pd=2.3 ps=2.3
XU4f  b4 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.86 L=11 ad=0.249 as=0.249 pd=2.3 ps=2.3
XU4g  b4 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.86 L=11 ad=0.249 as=0.249 pd=2.3 ps=2.3
XU4h  b4 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.86 L=11 ad=0.249 as=0.249 pd=2.3 ps=2.3
XU4i  b4 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.86 L=11 ad=0.249 as=0.249 pd=2.3 ps=2.3
XU4j  b4 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.86 L=11 ad=0.249 as=0.249 pd=2.3 ps=2.3
XU4k  b4 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.86 L=11 ad=0.249 as=0.249 pd=2.3 ps=2.3
XU4l  b4 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.86 L=11 ad=0.249 as=0.249 pd=2.3 ps=2.3
XU4m  b4 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.86 L=11 ad=0.249 as=0.249 pd=2.3 ps=2.3
XU4n  b4 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.86 L=11 ad=0.249 as=0.249 pd=2.3 ps=2.3
XU4o  b4 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.86 L=11 ad=0.249 as=0.249 pd=2.3 ps=2.3
XU4p  b4 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.86 L=11 ad=0.249 as=0.249 pd=2.3 ps=2.3

* magnitude switches
* NMOS, because the pfet_01v8 threshold (about 1 V) is above V_SG at x and o1
XS0 b0 trim0 tc vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS1 b1 trim1 tc vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS2 b2 trim2 tc vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS3 b3 trim3 tc vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS4 b4 trim4 tc vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* sign steering
* into x when trim5 is 1: the mirror then sinks more from o1, so vout rises
XSx tc trim5 x vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSo tc trim5b o1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIn trim5b trim5 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIp trim5b trim5 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* wire load
Cw1 cs vss 20f
Cw2 x vss 15f
Cw3 o1 vss 15f
Cw4 tc vss 5f
.ends romad_core
