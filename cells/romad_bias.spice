* romad_bias: constant-gm bias, 10 uA in each branch
.subckt romad_bias vdd vss pd pdb vbp vbn

* PMOS mirror
* W=20 L=1 is the amplifier's pfet_01v8 unit for 10 uA, so MP2 is the reference it mirrors
XMP1 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* M1
* 10 uA at the current density and length of M5 (W=792 L=1 at 180 uA)
XM1 vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=44 L=1 ad=12.76 as=12.76 pd=88.58 ps=88.58

* M2
* four units of M1 for a 4:1 density ratio
XM2a vbp vbn rs vss sky130_fd_pr__nfet_01v8_lvt W=44 L=1 ad=12.76 as=12.76 pd=88.58 ps=88.58
XM2b vbp vbn rs vss sky130_fd_pr__nfet_01v8_lvt W=44 L=1 ad=12.76 as=12.76 pd=88.58 ps=88.58
XM2c vbp vbn rs vss sky130_fd_pr__nfet_01v8_lvt W=44 L=1 ad=12.76 as=12.76 pd=88.58 ps=88.58
XM2d vbp vbn rs vss sky130_fd_pr__nfet_01v8_lvt W=44 L=1 ad=12.76 as=12.76 pd=88.58 ps=88.58

* Rs
* 5.28 kohm with the heads, 10.0 uA at tt. The pair sits close to weak inversion, so rs is
* only about 53 mV above vss.
XRs rs vss vss sky130_fd_pr__res_high_po_1p41 l=21.2

* start-up latch
* XSdead holds run low while vbp is near vdd (a dead or parked bias), and pd resets it, so kick
* is high when pd falls or the supply ramps. XSmir (4 uA at tt) overcomes the 1.5 to 2 uA of
* XSpa and XSpb once vbp is about halfway down; run then latches high, kick falls and the
* start-up draws only leakage (under 3 nA, mostly XSdead at ff_hot).
XSdead run vbp vbn vss sky130_fd_pr__nfet_01v8 W=0.42 L=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSmir run vbp vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSpa run kick sp vss sky130_fd_pr__nfet_01v8 W=0.42 L=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSpb sp kick vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSrst run pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* kick, nor of run and pd
* minimum gates; L=0.5 on the PMOS keeps their leak low in power-down
XKp1 kp pd vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKp2 kick run kp vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKn1 kick run vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKn2 kick pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* injector
* Feeds vbn from vdd, not from vbp. Drawn from vbp it held vbp at vbn at ss_cold, and XSmir
* never won. Tens of uA lift vbn so that M2 slews the 4 pF on vbp in about 100 ns.
XSinj vdd kick vbn vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* park switches
* vbp returns to vdd within 35 ns at every corner; L=0.5 keeps their leak into vbp small
XPvbp vbp pdb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPvbn vbn pd vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire load
Cw1 rs vss 5f
Cw2 run vss 2f
Cw3 sp vss 1f
Cw4 kick vss 2f
Cw5 kp vss 1f
.ends romad_bias
