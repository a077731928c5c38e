* romad_pd: power-down inverter, release timer and first-stage clamps
.subckt romad_pd vdd vss pd pdb vbp vbn x o1

* pdb
* drives only the vbp park gate; L=0.5 on the PMOS keeps its power-down leak low
XIn pdb pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* release timer
* XTsrc is a tenth of the bias unit (about 1 uA at tt), and 242 fF puts the release near
* 300 ns after pd falls at tt. XTrst empties the capacitor within a few ns of pd rising.
XTsrc timer vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTcap timer vss sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XTrst timer pd vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Schmitt inverter
* hold is high until the timer passes about 1.2 V; minimum devices, L=0.5 for low leak
XHp1 hp timer vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHp2 hold timer hp vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHpf vss hold hp vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XHn1 hn timer vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XHn2 hold timer hn vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XHnf vdd hold hn vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* clamps
* hold x and o1 within 10 mV of vss against the 15 uA halves of the tail while the bias wakes,
* and empty their 1 pF within 5 ns of pd rising
XCo1 o1 hold vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCx x hold vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire load
Cw1 timer vss 3f
Cw2 hold vss 3f
Cw3 hp vss 1f
Cw4 hn vss 1f
.ends romad_pd
