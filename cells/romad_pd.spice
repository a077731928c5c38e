* romad_pd: power-down inverter, release timer and clamps
.subckt romad_pd vdd vss pd pdb vbp vbn x o1 out

* pdb
* drives only the vbp park gate; L=0.5 on the PMOS keeps its power-down leak low
XIn pdb pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pdi
* pd again, buffered on the block's own supply, for the well replica's common-gate gates. Taken
* straight from the pin, pd reached vout at -21 dB at 1 MHz through the replica capacitor.
XIn2 pdi pdb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIp2 pdi pdb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* release timer
* XTsrc is a tenth of the bias unit (about 1 uA at tt). The capacitor is the gate of an nfet_01v8,
* not a MIM: the MIM followed the cap corner while the bias settling does not, so at 348 fF the
* release came with the bias 7.4% under its final current at ss, 1.62 V, 85 C with low passives and
* 127 ns after it was within 5% at ss_cold. Drawn, the gate lets go 54 ns or more after the bias is
* within 5% at every corner and crossing (closest at that crossing and at fs, 1.62 V, 85 C).
* XTrst empties it within a few ns of pd rising.
XTsrc timer vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTcap vss timer vss vss sky130_fd_pr__nfet_01v8 W=8.6 L=8.6 ad=2.494 as=2.494 pd=17.78 ps=17.78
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
* hold x within 10 mV of vss against the 15 uA halves of the tail while the bias wakes, and
* empty x and o1 within 5 ns of pd rising
XCo1 o1 pd vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCx x hold vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* o1 precharge
* Until the release, o1 is held at the gate voltage of M5 by a replica of M5 at its current
* density (a twelfth of its width, fed 20 uA by a copy of M6's unit), not at vss.
* Released from vss, M5 stays off while M6 drives vout 0.36 V past its final value at vin 0.25 V
* at tt. The 20 uA source draws nothing once hold falls, because its switch opens.
* Its gate is pg, a copy of vbp that XPs1 lets go before the switch opens, because on vbp itself
* the drain's jump to vdd at the release lifted vbp by 2.6 mV and put the bias back from 4.5% to 5.4%
* under its final current at ff_hot. XPs2 holds pg at vdd in power-down, where XPs1 passes only vdd - Vt.
XPs1 pg hold vbp vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPs2 pg pdb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPsrc pre pg vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XPsw pre hold o1 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPdsw o1 hold rep vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPrep rep rep vss vss sky130_fd_pr__nfet_01v8_lvt W=99 L=1.5 ad=28.71 as=28.71 pd=198.58 ps=198.58

* output clamp
* Sinks M6 while the bias wakes, so vout rises once from vss after the release. It drops under
* 40 mV at 480 uA, 1.5 times M6's current at ff_hot, and leaks under 0.1 nA at 1.3 V.
XCout out hold vss vss sky130_fd_pr__nfet_01v8 W=11 L=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58

* well replica
* The n-well of the input pair sits on vdd and couples the supply into inn, where the 20 kohm
* divider turns it into an input error. XWc draws a matching current from vdd and the common-gate
* XWcg passes it into x, so the mirror takes it out of o1 against the error. The capacitor straight
* on x cost 6 deg of phase margin, and behind a resistor it slowed the settling. 0.88 pF matches
* the well of the drawn core; a 10% error leaves about 46 dB at tt.
XWsrc s vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XWcg x pdi s s sky130_fd_pr__pfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XWc s vdd sky130_fd_pr__cap_mim_m3_1 W=21 L=21

* o1 return
* XWbal feeds o1 through a copy of XWcg the 2.7 uA (tt) that XWsrc feeds x, at the same V_SD, so
* the mirror stays balanced and the low-frequency rejection holds. Lvt at L = 16 for low noise.
* The well leak drains s and s2 to vss in a long power-down at 85 C, and both recharge at 2.7 uA
* after a wake; XWc2 makes s2 recharge as slowly as s, so x and o1 stay matched meanwhile.
XWbal s2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XWcg2 o1 pdi s2 s2 sky130_fd_pr__pfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XWc2 s2 vss sky130_fd_pr__cap_mim_m3_1 W=21 L=21

* overload clamps
* Each clamp compares a sensed current against a copy of the bias and acts only past it, so over
* the normal range the devices that reach o1 sit with their gates at a rail and leak pA.

* o1 floor
* Above the range the mirror pulls o1 to vss, and recharging M5's gate and Cc from there took
* most of the recovery. The floor holds o1 50 to 110 mV under vbn instead.
* reference, 0.2 to 0.3 uA
XFr floor vbp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sense at M5's length, three to five times the reference at o1 = vbn
XFs floor o1 vss vss sky130_fd_pr__nfet_01v8_lvt W=5 L=1.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* diode into o1, narrow so that the follower runs at 300 to 450 times its current
XFd floor floor o1 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Off while hold is high, so the floor leaves the o1 precharge alone during a wake. It also cuts
* the short follower's drain leakage, which was 170 nA at ff_hot in power-down at half this width.
XFsw floor_drain hold vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* follower, the whole 30 uA of the tail with margin
XFf floor_drain floor o1 vss sky130_fd_pr__nfet_01v8_lvt W=80 L=0.15 nf=40 ad=11.6 as=12.18 pd=91.6 ps=96.18

* o1 ceiling
* Below the range M5 goes into triode and o1 rises 100 to 120 mV over vbn. The ceiling holds it
* 40 to 65 mV over vbn, clear of the 10 mV that a falling step reaches and of the 40 mV after a
* wake release at ss_cold.
* reference, 2.4 to 3.3 times the sense current at o1 = vbn
XGr ceiling vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XGd ceiling ceiling vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGs ceiling o1 vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* mirror gain 2, then 10 into o1
XGm ceiling_gate ceiling vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGn ceiling_gate ceiling_gate vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* With a diode alone, ceiling_gate decays for microseconds after the ceiling lets go and the sink
* keeps pulling o1. The bleed empties it.
XGb ceiling_gate vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGo o1 ceiling_gate vss vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48

* vout ceiling
* With vout on the rail M6 is in triode, and its channel charge kicks vbp by 13 mV as vout leaves
* the rail. The bias took 250 ns to settle from that at ss_cold. The ceiling sinks M6's current
* once vout is 110 to 190 mV under vdd, so M6 stays in saturation.
* Local copy of vbp at 1 uA for the sense's gate. With the sense on vbp itself, its gate slowed
* the bias start and the wake at ss_cold by 130 ns.
XKg rail_ref rail_ref vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKb rail_ref vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=5 L=1.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* sense from vout, under 0.25 uA at 1.3 V with a 1.62 V supply
XKs rail rail_ref out vdd sky130_fd_pr__pfet_01v8 W=80 L=0.5 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
* reference, 0.85 to 1.75 uA, above that leak at every corner
XKr rail vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=6 L=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* sink, up to 200 uA with M5 at the floor, 30 times the diode's width and about 60 times its current
XKd rail rail vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKo out rail vss vss sky130_fd_pr__nfet_01v8 W=60 L=0.15 nf=30 ad=8.7 as=9.28 pd=68.7 ps=73.28

.ends romad_pd
