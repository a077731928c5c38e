* romad_stage2: common-source output stage with Miller compensation
.subckt romad_stage2 vdd vss o1 out vbp

* M5
* nfet_01v8_lvt at the current density and length of the bias reference, so gm5 tracks 1/Rs;
* the low threshold keeps o1 near 0.5 V, which the inp device needs for V_SD at vin 0.25 V.
* L=1.5 halves gds5, which sets the second stage's gain, and lowers o1 by about 15 mV.
* drawn as three rows of 16 fingers, 24.75 um each
XM5 out o1 vss vss sky130_fd_pr__nfet_01v8_lvt W=1188 L=1.5 nf=48 ad=172.26 as=193.79 pd=1201.9 ps=1352.2

* M6
* 240 uA, 24 bias units. The current raises gm5 while M5's gate, which holds the second pole, stays
* as it is; 180 uA left the phase margin at 55.3 deg at ss, 1.62 V, -40 C with low passives.
XM6 out vbp vdd vdd sky130_fd_pr__pfet_01v8 W=480 L=1 nf=24 ad=69.6 as=75.4 pd=486.96 ps=527.54

* Cc
* 2.5 pF, for phase margin with the wide mirror and the longer M5; bottom plate on out, where its
* parasitic adds to the 4 pF load
XCc z out sky130_fd_pr__cap_mim_m3_1 W=35.4 L=35.4

* Rz
* 13 parallel strings of two Rs units (1.72 kohm each), 265 ohm, about 1.3/gm5 at tt. Rz gm5 then
* follows the bias at every corner and the zero stays in the left half-plane.
XRz1a o1 zm1 vss sky130_fd_pr__res_high_po_1p41 l=6.26
XRz1b zm1 z vss sky130_fd_pr__res_high_po_1p41 l=6.26
XRz2a o1 zm2 vss sky130_fd_pr__res_high_po_1p41 l=6.26
XRz2b zm2 z vss sky130_fd_pr__res_high_po_1p41 l=6.26
XRz3a o1 zm3 vss sky130_fd_pr__res_high_po_1p41 l=6.26
XRz3b zm3 z vss sky130_fd_pr__res_high_po_1p41 l=6.26
XRz4a o1 zm4 vss sky130_fd_pr__res_high_po_1p41 l=6.26
XRz4b zm4 z vss sky130_fd_pr__res_high_po_1p41 l=6.26
XRz5a o1 zm5 vss sky130_fd_pr__res_high_po_1p41 l=6.26
XRz5b zm5 z vss sky130_fd_pr__res_high_po_1p41 l=6.26
XRz6a o1 zm6 vss sky130_fd_pr__res_high_po_1p41 l=6.26
XRz6b zm6 z vss sky130_fd_pr__res_high_po_1p41 l=6.26
XRz7a o1 zm7 vss sky130_fd_pr__res_high_po_1p41 l=6.26
XRz7b zm7 z vss sky130_fd_pr__res_high_po_1p41 l=6.26
XRz8a o1 zm8 vss sky130_fd_pr__res_high_po_1p41 l=6.26
XRz8b zm8 z vss sky130_fd_pr__res_high_po_1p41 l=6.26
XRz9a o1 zm9 vss sky130_fd_pr__res_high_po_1p41 l=6.26
XRz9b zm9 z vss sky130_fd_pr__res_high_po_1p41 l=6.26
XRz10a o1 zm10 vss sky130_fd_pr__res_high_po_1p41 l=6.26
XRz10b zm10 z vss sky130_fd_pr__res_high_po_1p41 l=6.26
XRz11a o1 zm11 vss sky130_fd_pr__res_high_po_1p41 l=6.26
XRz11b zm11 z vss sky130_fd_pr__res_high_po_1p41 l=6.26
XRz12a o1 zm12 vss sky130_fd_pr__res_high_po_1p41 l=6.26
XRz12b zm12 z vss sky130_fd_pr__res_high_po_1p41 l=6.26
XRz13a o1 zm13 vss sky130_fd_pr__res_high_po_1p41 l=6.26
XRz13b zm13 z vss sky130_fd_pr__res_high_po_1p41 l=6.26
.ends romad_stage2
