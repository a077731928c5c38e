* romad_core: PMOS input stage with NMOS mirror load and offset trim DAC
.subckt romad_core vdd vss inp inn vbp vbn x o1 trim5 trim4 trim3 trim2 trim1 trim0

* tail
* 30 uA, three bias units (W=20 L=1 per 10 uA); low density keeps V_SD above 0.14 V at vin 0.65 V cold
XMtail cs vbp vdd vdd sky130_fd_pr__pfet_01v8 W=60 L=1 nf=3 ad=11.6 as=11.6 pd=81.16 ps=81.16

* input pair
* pfet_01v8_lvt, 225 um2 a side for 1.0 mV sigma. W/L = 12.5 a device raises V_SG by about 20 mV against
* W/L = 16.7, for V_SD of both devices at vin 0.25 V (fs, 1.62 V, 85 C), and the smaller gate and drain
* capacitance gives back the phase that the wide mirror costs. L=3 for intrinsic gain.
* Wells sit at vdd, not at cs: the body effect lifts cs and keeps V_SD of the inp device above 0.3 V at vin 0.25 V.
XMpa o1 inp cs vdd sky130_fd_pr__pfet_01v8_lvt W=37.5 L=3 nf=4 ad=5.44 as=8.16 pd=38.66 ps=57.99
XMpb o1 inp cs vdd sky130_fd_pr__pfet_01v8_lvt W=37.5 L=3 nf=4 ad=5.44 as=8.16 pd=38.66 ps=57.99
XMna x inn cs vdd sky130_fd_pr__pfet_01v8_lvt W=37.5 L=3 nf=4 ad=5.44 as=8.16 pd=38.66 ps=57.99
XMnb x inn cs vdd sky130_fd_pr__pfet_01v8_lvt W=37.5 L=3 nf=4 ad=5.44 as=8.16 pd=38.66 ps=57.99

* mirror load
* nfet_01v8_lvt at under a quarter of M5's current density, so x sits within 25 mV of o1 at every
* corner and crossing: the lower density and L=1.5 take off what the 37 mV of degeneration puts on.
* Both terms are near proportional to absolute temperature, so the balance holds from -40 to 85 C.
* The 5 kohm res_high_po segments stay, because they cut the mirror's noise and offset terms by about
* 3 and lift its output resistance, which holds the DC gain at fs, 85 C, 1.62 V. L=1.5 rather than 3,
* and W=160 rather than 180, keep the gate capacitance at x, and so the mirror doublet, clear of the
* loop crossover: W=160 gave 1.5 deg of phase margin for 9 mV more of x against o1.
XMxa x x sxa vss sky130_fd_pr__nfet_01v8_lvt W=160 L=1.5 nf=8 ad=23.2 as=29.0 pd=162.32 ps=202.9
XMxb x x sxb vss sky130_fd_pr__nfet_01v8_lvt W=160 L=1.5 nf=8 ad=23.2 as=29.0 pd=162.32 ps=202.9
XMoa o1 x soa vss sky130_fd_pr__nfet_01v8_lvt W=160 L=1.5 nf=8 ad=23.2 as=29.0 pd=162.32 ps=202.9
XMob o1 x sob vss sky130_fd_pr__nfet_01v8_lvt W=160 L=1.5 nf=8 ad=23.2 as=29.0 pd=162.32 ps=202.9
XRxa sxa vss vss sky130_fd_pr__res_high_po_1p41 l=21.2
XRxb sxb vss vss sky130_fd_pr__res_high_po_1p41 l=21.2
XRoa soa vss vss sky130_fd_pr__res_high_po_1p41 l=21.2
XRob sob vss vss sky130_fd_pr__res_high_po_1p41 l=21.2

* trim DAC units
* About 64 nA each on vbp, 0.36 mV of input offset per unit against the gm1 of the W/L = 12.5 pair. Units
* follow vbp like the tail, so a bias error moves the step and gm1 together and cancels. L=12 keeps
* 10.3 um2 a unit for DNL.
XU0   b0 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.86 L=12 ad=0.249 as=0.249 pd=2.3 ps=2.3
XU1a  b1 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.86 L=12 ad=0.249 as=0.249 pd=2.3 ps=2.3
XU1b  b1 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.86 L=12 ad=0.249 as=0.249 pd=2.3 ps=2.3
XU2a  b2 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.86 L=12 ad=0.249 as=0.249 pd=2.3 ps=2.3
XU2b  b2 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.86 L=12 ad=0.249 as=0.249 pd=2.3 ps=2.3
XU2c  b2 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.86 L=12 ad=0.249 as=0.249 pd=2.3 ps=2.3
XU2d  b2 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.86 L=12 ad=0.249 as=0.249 pd=2.3 ps=2.3
XU3a  b3 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.86 L=12 ad=0.249 as=0.249 pd=2.3 ps=2.3
XU3b  b3 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.86 L=12 ad=0.249 as=0.249 pd=2.3 ps=2.3
XU3c  b3 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.86 L=12 ad=0.249 as=0.249 pd=2.3 ps=2.3
XU3d  b3 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.86 L=12 ad=0.249 as=0.249 pd=2.3 ps=2.3
XU3e  b3 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.86 L=12 ad=0.249 as=0.249 pd=2.3 ps=2.3
XU3f  b3 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.86 L=12 ad=0.249 as=0.249 pd=2.3 ps=2.3
XU3g  b3 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.86 L=12 ad=0.249 as=0.249 pd=2.3 ps=2.3
XU3h  b3 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.86 L=12 ad=0.249 as=0.249 pd=2.3 ps=2.3
XU4a  b4 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.86 L=12 ad=0.249 as=0.249 pd=2.3 ps=2.3
XU4b  b4 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.86 L=12 ad=0.249 as=0.249 pd=2.3 ps=2.3
XU4c  b4 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.86 L=12 ad=0.249 as=0.249 pd=2.3 ps=2.3
XU4d  b4 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.86 L=12 ad=0.249 as=0.249 pd=2.3 ps=2.3
XU4e  b4 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.86 L=12 ad=0.249 as=0.249 pd=2.3 ps=2.3
XU4f  b4 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.86 L=12 ad=0.249 as=0.249 pd=2.3 ps=2.3
XU4g  b4 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.86 L=12 ad=0.249 as=0.249 pd=2.3 ps=2.3
XU4h  b4 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.86 L=12 ad=0.249 as=0.249 pd=2.3 ps=2.3
XU4i  b4 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.86 L=12 ad=0.249 as=0.249 pd=2.3 ps=2.3
XU4j  b4 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.86 L=12 ad=0.249 as=0.249 pd=2.3 ps=2.3
XU4k  b4 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.86 L=12 ad=0.249 as=0.249 pd=2.3 ps=2.3
XU4l  b4 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.86 L=12 ad=0.249 as=0.249 pd=2.3 ps=2.3
XU4m  b4 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.86 L=12 ad=0.249 as=0.249 pd=2.3 ps=2.3
XU4n  b4 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.86 L=12 ad=0.249 as=0.249 pd=2.3 ps=2.3
XU4o  b4 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.86 L=12 ad=0.249 as=0.249 pd=2.3 ps=2.3
XU4p  b4 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.86 L=12 ad=0.249 as=0.249 pd=2.3 ps=2.3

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

.ends romad_core
