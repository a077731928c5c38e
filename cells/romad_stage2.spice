* romad_stage2: common-source output stage with Miller compensation
.subckt romad_stage2 vdd vss o1 out vbp

* M5
* nfet_01v8_lvt at the current density and length of the bias reference, so gm5 tracks 1/Rs;
* the low threshold keeps o1 near 0.5 V, which the inp device needs for V_SD at vin 0.25 V.
* L=1.5 halves gds5, which sets the second stage's gain, and lowers o1 by about 15 mV.
XM5 out o1 vss vss sky130_fd_pr__nfet_01v8_lvt W=1188 L=1.5 nf=36 ad=172.26 as=181.83 pd=1198.4 ps=1265.0

* M6
* 180 uA, 18 bias units; feeds 4 pF, the tail current through Cc and the divider on a rising step at ss_cold
XM6 out vbp vdd vdd sky130_fd_pr__pfet_01v8 W=360 L=1 nf=18 ad=52.2 as=58.0 pd=365.22 ps=405.8

* Cc
* 2.4 pF, for phase margin with the wide mirror and the longer M5; bottom plate on out, where its
* parasitic adds to the 4 pF load
XCc z out sky130_fd_pr__cap_mim_m3_1 W=34.6 L=34.6

* Rz
* five parallel units of Rs (1.72 kohm each), 344 ohm, about 1.3/gm5 at tt. Rz gm5 then follows
* the bias at every corner and the zero stays in the left half-plane.
XRza o1 z vss sky130_fd_pr__res_high_po_1p41 l=6.26
XRzb o1 z vss sky130_fd_pr__res_high_po_1p41 l=6.26
XRzc o1 z vss sky130_fd_pr__res_high_po_1p41 l=6.26
XRzd o1 z vss sky130_fd_pr__res_high_po_1p41 l=6.26
XRze o1 z vss sky130_fd_pr__res_high_po_1p41 l=6.26

* wire load
Cw1 z vss 10f
Cw2 out vss 30f
.ends romad_stage2
