* romad_fb: gain-of-2 feedback divider
.subckt romad_fb out inn vss

* Rf
* 40 kohm as four 10 kohm units, interdigitated with Rg. Twice the 20 kohm first planned, because the
* divider's conductance sets the second-stage gain at fs, 85 C, 1.62 V; 16 uA at 1.3 V out.
XRf1 out f1 vss sky130_fd_pr__res_high_po_1p41 l=42.2
XRf2 f1 f2 vss sky130_fd_pr__res_high_po_1p41 l=42.2
XRf3 f2 f3 vss sky130_fd_pr__res_high_po_1p41 l=42.2
XRf4 f3 inn vss sky130_fd_pr__res_high_po_1p41 l=42.2

* Rg
XRg1 inn g1 vss sky130_fd_pr__res_high_po_1p41 l=42.2
XRg2 g1 g2 vss sky130_fd_pr__res_high_po_1p41 l=42.2
XRg3 g2 g3 vss sky130_fd_pr__res_high_po_1p41 l=42.2
XRg4 g3 vss vss sky130_fd_pr__res_high_po_1p41 l=42.2

* Cf
* 0.6 pF, a little above the pair's gate capacitance at inn (0.5 pF): the lead in the feedback factor
* gives 1.7 deg of phase margin where the passives run low. 0.7 pF left a slow Rf Cf tail in the
* settling where they run high (385 ns at ss, 1.62 V, 85 C).
XCf inn out sky130_fd_pr__cap_mim_m3_1 W=17.4 L=17.4

.ends romad_fb
