* romad_bias: constant-gm bias, 10 uA in each branch
.subckt romad_bias vdd vss pd pdb vbp vbn

* PMOS mirror
* W=20 L=1 is the amplifier's pfet_01v8 unit for 10 uA, so MP2 is the reference it mirrors
XMP1 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* M1
* 10 uA at the current density and length of M5 (W=1188 L=1.5 at 240 uA)
XM1 vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=49.5 L=1.5 ad=14.355 as=14.355 pd=99.58 ps=99.58

* M2
* four units of M1 for a 4:1 density ratio
XM2a vbp vbn rs vss sky130_fd_pr__nfet_01v8_lvt W=49.5 L=1.5 ad=14.355 as=14.355 pd=99.58 ps=99.58
XM2b vbp vbn rs vss sky130_fd_pr__nfet_01v8_lvt W=49.5 L=1.5 ad=14.355 as=14.355 pd=99.58 ps=99.58
XM2c vbp vbn rs vss sky130_fd_pr__nfet_01v8_lvt W=49.5 L=1.5 ad=14.355 as=14.355 pd=99.58 ps=99.58
XM2d vbp vbn rs vss sky130_fd_pr__nfet_01v8_lvt W=49.5 L=1.5 ad=14.355 as=14.355 pd=99.58 ps=99.58

* Rs
* three 1.72 kohm unit segments, 5.16 kohm, 10 uA at tt. Rz in stage 2 is 13 parallel strings of two
* of the same units, so Rs/Rz is a ratio of unit counts (39/2) and the heads track too. The pair sits close to weak inversion,
* so rs is only about 53 mV above vss.
XRs1 rs rs1 vss sky130_fd_pr__res_high_po_1p41 l=6.26
XRs2 rs1 rs2 vss sky130_fd_pr__res_high_po_1p41 l=6.26
XRs3 rs2 vss vss sky130_fd_pr__res_high_po_1p41 l=6.26

* start-up latch
* XSdead holds run low while vbp is near vdd (a dead or parked bias), and pd resets it, so kick
* is high when pd falls or the supply ramps. XSmir (6 uA at tt) overcomes the 1.5 to 2 uA of
* XSpa and XSpb once the bias is at about a third of its current; run then latches high, kick
* falls and the start-up draws only leakage.
XSdead run vbp vbn vss sky130_fd_pr__nfet_01v8 W=0.42 L=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSmir run vbp vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XSpa run kick sp vss sky130_fd_pr__nfet_01v8 W=0.42 L=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSpb sp kick vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSrst run pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* kick, nor of run and pd
* minimum gates; L=0.5 on the PMOS keeps their leak low in power-down
XKp1 kp pd vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKp2 kick run kp vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKn1 kick run vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKn2 kick pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* injector and vbp pull
* XSinj feeds vbn, and XSpull carries vbp through the range where the PMOS mirror is still off.
* The earlier injector from vdd drove the current on Rs 113% past its final value at tt and fired
* the release timer early (K2). XSinj is L=2 because at L=1 the bias still ran 24% over at ff,
* 1.98 V, -40 C with high resistors, where the final current is least.
XSinj vbn run kp vdd sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSpull vbp kick vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.122 as=0.122 pd=1.42 ps=1.42

* park switches
* vbp returns to vdd within 35 ns at every corner; L=0.5 keeps the leak of XPvbp into vbp small.
* XPvbn is kept weak so that vbn falls no faster than vbp rises. With W = 1, L = 0.5 a 5 ns pd
* pulse emptied vbn but left vbp low enough to hold run, and the wake after it took 1263 ns at
* ss_cold against 757 ns.
XPvbp vbp pdb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPvbn vbn pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends romad_bias
