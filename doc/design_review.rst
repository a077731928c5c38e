Design review
=============

The plan was read against the specification by reviewers who had no part in it, and a second
reading added four cases. Each finding below gives the failing case, its severity, what the design
does about it and the test or run that shows it. "Loop bench" and the other bench names are the
decks under benches/; the crossings are the corners of signoff/romad_crossings.toml. The figures
of the R and S rows are from the schematic, before the core was drawn.

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 30 35

   * - case
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - R1
     - vin 0.25 V at ff_hot: the inp device's V_SD falls to about -0.1 V, the pair enters triode
       and the first-stage gain collapses
     - serious
     - Pair wells at vdd. M5 and the mirror are nfet_01v8_lvt near weak inversion, so o1 and x sit
       near 0.5 V. The pair is L = 3 um for intrinsic gain at the hot end.
     - Loop bench on the schematic, before the core was drawn: V_SD and V_DSsat of the pair at
       both inputs (ff_hot: 0.48 V against 0.17 V) and the dc_gain row (71.8 dB at ff_hot);
       crossing fs 1.62 V 85 C: 0.33 V, 67.7 dB. On the extracted core, the core bench's row
       pair_headroom (L1) and the loop bench's V_SD.
   * - R2
     - a 10 mV guard in the trim search is narrower than the trim itself, so every part stops
     - serious
     - Steps are judged against the code-zero line with a 60 mV window, a dead bias by a supply
       current under half its nominal, a fallback by the ngspice log.
     - tests/test_trim.py: offsets +0.2, +4 and -8.5 mV, gain error of both signs, a 19 mV
       excursion at +31 that passes, a dead bias and a fallback that fail. Trim bench, 30 samples
       at tt: every part trimmed.
   * - R3
     - the mirror's share of the offset was left out, total sigma 2.07 mV or more
     - serious
     - Pair 300 um2 a side (0.89 mV), nfet_01v8_lvt mirror 240 um2 a side (0.73 mV with
       gm_mirror/gm1 of 1.5), 1.15 mV in all.
     - Trim bench offset_mv, 30 samples at tt: sigma 1.20 mV. ``make mismatch``, 300 samples:
       sigma 1.05 mV. The loop bench printed gm of pair and mirror on the schematic; on the
       extracted core the core bench prints the first-stage gm (L1).
   * - R4
     - rising slew budgeted without Cc and at tt currents, settling near 440 ns at ss_cold
     - serious
     - M6 carries 180 uA at tt, and the 40 kohm divider draws 16 uA at 1.3 V, so the first stage
       sets the slew at every corner. The model's output current limit comes with the model.
     - Settle bench at ss_cold: 6.9 V/us rising, lowest o1 printed, 274 ns. Model bench: not built.
   * - R5
     - one small DAC reference branch sets the range, whose sigma near 3.6% misses 9 mV in some
       of 30 samples
     - serious
     - The units sit on vbp like the tail, so the bias branch moves the step and gm1 together and
       drops out. The range depends on the 31 units (9.5 um2 each) and the tail.
     - Trim bench range_mv, 30 samples at tt: 11.11 to 11.33 mV. ``make mismatch``, 300 samples:
       10.91 to 11.50 mV, sigma 0.87%.
   * - R6
     - the trim step is I_unit/gm1 and grows with absolute temperature, so trimmed parts drift
     - serious for the stretch row only
     - Not fixed. The units follow the bias current, which is proportional to absolute temperature
       near weak inversion.
     - Trim bench drift_uv_per_c, 30 samples: -5.9 to 4.8 uV/C against 3 uV/C, stretch row missed.
   * - R7
     - the first planted fault barely cleared the design margin
     - minor
     - The fault is Cf left out of romad_fb. Measured cost in phase margin: 20.5 deg at tt
       (clean margin 8.6 deg), 19.5 deg at ss_cold (12.5 deg), 20.8 deg at ff_hot (3.6 deg), so
       it costs more than twice the margin at tt and ff_hot.
     - [[fault]] cf_left_out in signoff/romad.toml, checked by every ``signoff run``.
   * - R8
     - noise had no budget
     - minor, no row
     - An estimate from .noise. The 40 kohm divider adds to it.
     - Noise bench at tt: 222 uV rms at vout from 100 Hz to 1 GHz, over the 200 uV budget. One
       10 kohm unit of Rg alone gives 33.7 uV, so the poly resistors do make noise in .noise.
   * - S1
     - the start bench times only the pd release, so a bias that never starts on the supply ramp
       passes
     - serious
     - The ramp is timed from supply at 95%, the release from pd falling, and start_ns is the
       larger. A bias not within 5% before the pd pulse counts the whole wait and fails.
     - Start bench at every corner and crossing: the bias starts during the ramp (0 ns after 95%)
       and 352 to 800 ns after a release.
   * - S2
     - headroom at vin 0.25 V checked at the wrong skew, and a 0.1 V V_SD floor loses the gain
     - serious
     - Both skews at 85 C and 1.62 V run as crossings. The kit's fs corner, not sf, gives the
       smallest V_SD of the inp device, 0.33 V against a floor of 0.2 V.
     - Crossings sf and fs at 1.62 V 85 C, loop bench at vin 0.25 V: 71.3 and 67.7 dB.
   * - S3
     - M6 headroom with hot, low resistors, where the bias current is highest
     - serious
     - M6 is 360 um wide at L = 1 um, so V_DSsat stays at 0.15 V or below while V_SD is 0.32 V
       at 1.3 V out and 1.62 V.
     - Crossings ss 1.62 V 85 C with low passives and ff 1.98 V -40 C with high passives, loop and
       settle benches: 57.8 and 68.2 deg, 232 and 240 ns.
   * - S4
     - a replica trim reference drifts more and loses range with high resistors
     - serious
     - No replica is used. The units and the tail both follow vbp, so the step is independent of
       the resistor value. The drift stays proportional to temperature (R6).
     - Crossings tt with high and with low passives, trim bench: 11.18 and 11.36 mV of range.

Review of the first circuit and of the revised plan
---------------------------------------------------

The whole first circuit was read again as netlists and waveforms (K1 to K8), and then the plan for
the drawn core and the model (L1 to L6). Figures of K1 to K8, L1 to L3 and L6 are from the CI run
of the sources that closed these findings, and those of L4 and L5 from the ``make check`` run of
the sources that hold the model and the reviewed well replica (commit 964b008), with the extracted core
(C only, the other blocks schematic), at tt, ss_cold and ff_hot and then the worst of the
crossings, unless the schematic or another run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 30 35

   * - case
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - K1
     - pd falls at vin 0.25 V: M6 drives vout to vdd while the clamps hold M5 off, and the loop
       then slews it down by 1.3 V
     - serious
     - An NMOS clamp in romad_pd holds vout at vss until the release (M6's gate stays on vbp, L3).
       Until the release o1 is held at M5's gate voltage by a replica of M5, since o1 released
       from vss let vout overshoot by 0.36 V at tt.
     - Wake bench, row vout_overshoot (at most 0.1 V, both inputs): 0.016, 0.004 and 0.044 V;
       crossings 0.045 V (ss, 1.62 V, 85 C, low passives).
   * - K2
     - the start-up branch drives the bias to twice its final current and fires the release early
     - minor
     - The injector draws through the latch's supply switch and is L = 2 um, and a weak pull
       carries vbp. Before: 113% over at tt, and 23.7% at ff, 1.98 V, -40 C, high passives with
       the injector at L = 1 um (Design failures, Start-up overshoot).
     - Rows bias_overshoot_start and bias_overshoot_wake (at most 20%): start bench 0.11, 0.16
       and 0.09%, wake bench 0%; crossings 14.3 and 14.5% (ff, 1.98 V, -40 C, high passives).
   * - K3
     - the wake row was measured at vin 0.65 V only
     - serious for the row
     - The wake bench runs vin 0.25 and 0.65 V and reports the worse as wake_ns.
     - Wake bench, wake_low_ns and wake_high_ns: 801 and 883, 1087 and 1208, 618 and 655 ns;
       row wake_time at the crossings 1043 ns at worst. 0.65 V is now the worse input, because
       o1 starts at M5's gate voltage.
   * - K4
     - output noise 222 uV rms at tt against the 200 uV budget
     - serious for the product
     - The mirror load is degenerated by res_high_po, which lowers its gm and its noise (222 to
       193 uV at tt, schematic, Design failures). Two more attempts (a 20 kohm divider, a larger tail with a larger Cc) cost the
       gain at fs, 1.62 V, 85 C or the settling, and were not taken (Design failures, Output
       noise over its budget).
     - Row noise (at most 200 uV), noise bench: 193.7, 153.6 and 237.8 uV, missed at ff_hot and
       pending. Shares of the power, noise bench: divider 24.5, 26.2 and 22.8%, pair 20.4,
       19.0 and 21.4%, mirror with its degeneration 27.2, 25.7 and 27.9%.
   * - K5
     - loaded DC gain 67.7 dB at fs, 1.62 V, 85 C, thin against 66 dB
     - minor
     - The degenerated mirror raises the first stage's gain. A row of 68 dB holds 2 dB of margin.
     - Row dc_gain_margin, loop bench: 75.8, 75.4 and 74.7 dB; crossings 69.2 dB (fs, 1.62 V,
       85 C).
   * - K6
     - Rz of two short segments, Rs of one long one, so Rz gm5 moved from 1.1 to 1.4
     - minor
     - Rs (3 in series) and Rz (5 in parallel) are one res_high_po_1p41 segment of l = 6.26 um,
       drawn alike, so their ratio is the count 15.
     - Rows rz_gm5_low and rz_gm5_high, within 10% of the tt value: 1.339, 1.236 and 1.379 at
       vin 0.25 V, 1.219, 1.102 and 1.273 at 0.65 V; crossings 1.265 to 1.405 and 1.149 to
       1.274.
   * - K7
     - trimmed drift -5.9 to 4.8 uV/C against 3 uV/C (stretch row)
     - serious for the stretch row only
     - Three recorded attempts at a V/R unit current, none taken (Design failures, Trimmed
       drift). The x to o1 gap of the degenerated mirror drifts alike in every part, and no trim
       step cancels a drift that every part shares.
     - Trim bench, 30 samples: -10.1 to 2.6 uV/C, 27 outside, pending. ``make mismatch``, 300
       samples: -12.2 to 4.7 uV/C.
   * - K8
     - no deck sends pd a short pulse or a second edge during a wake
     - minor
     - None needed in the timer. The vbn park switch was made weak (W = 0.42, L = 4), since a
       strong one let a 5 ns pulse leave the bias crawling back (1263 ns wake at ss_cold).
     - Mode bench, rows park_time (at most 100 ns), wake_after_pulse and wake_after_rewake (at
       most 2000 ns): 42, 54 and 38 ns; 809, 977 and 618 ns; 850, 1170 and 628 ns.
   * - L1
     - row decks probe core devices that extraction renumbers, which voids the runs
     - serious
     - Every deck reaches the core through cs, x, o1, vbp and its ports, labelled in the top cell
       of the layout. The core bench drives a second, open-loop core at its ports for the
       first-stage conductances, and the noise bench's post script (benches/noise_shares.py)
       groups the core's noise by device type, which extraction keeps. V_DSsat is not read.
     - Loop, noise and core benches on the extracted core at every corner: core bench vsd_min_v
       0.36 V at worst (ff_hot), first-stage transconductance 198.8, 180.9 and 222.3 uS at vin
       0.25 V; noise shares as K4. tests/test_noise_shares.py.
   * - L2
     - lowering the divider's noise alone costs the DC gain at fs, 1.62 V, 85 C
     - serious
     - Noise was taken from the mirror first. Each attempt was judged by that gain first: the
       degenerated mirror 69.3 dB, a 20 kohm divider 67.8 dB (rejected).
     - Design failures, Output noise over its budget; row dc_gain_margin at the crossings.
   * - L3
     - holding M6's gate at vdd would dump its charge onto vbp at release
     - serious
     - M6's gate stays on vbp, and the vout clamp sinks M6's current while the bias wakes.
     - Wake bench, row vbp_step (at most 20 mV, both inputs): 7.9, 5.0 and 12.5 mV; crossings
       15.6 mV (ss, 1.62 V, 85 C, low passives), after the release timer went to 288 fF
       (Design failures, Release before the bias has settled).
   * - L6
     - a 20 ns pd pulse ends before the park that it is meant to time
     - minor
     - park_ns is taken with pd held high for 200 ns; the 20 ns pulse times only the wake after it.
     - Mode bench, row park_time, as K8.
   * - L4
     - the model bench was asked to fit what its runs cannot show: an output current limit that no
       step reaches, a zero near the end of the sweep, and a distortion that the tanh alone
       cannot make
     - serious
     - The output current is M6's drain current at the operating point. The zero is computed from
       Rz, Cc and gm5 of the same run. The AC fit gives the gain and both poles and stops at twice
       the loop crossover, where more poles begin, and a misfit over 2 dB or 10 deg there stops
       the bench. The model carries gm1 against the input level, the gain against the output
       level and, since the closed-loop sweep showed it, the offset against the input level, each
       through three levels (Design failures, Gain against output level, from the closed-loop
       sweep).
     - Model bench at every corner: settle_error_pct 1.34, -2.33 and 2.39%, largest misfit 0.93 dB
       and 4.2 deg, zero 1.05, 1.24 and 1.22 GHz. ``make distortion`` (Runs outside CI): THD
       -80.3 dB on the model and on a 4-period transistor sine at tt, -65.9 against -65.5 dB at
       ff_hot. tests/test_model_fit.py.
   * - L5
     - the trim-sign fault moved no figure of the model
     - serious
     - The model bench prints the fitted trim step with its sign, model_trim_step_uv, and the
       project row model_trim_step holds it between 200 and 450 uV at tt. A negative step is
       printed, and only a missing or non-numeric operating point stops the bench. The fault
       tests/faults/trim_sign_swapped.patch swaps the steering switches in the schematic and the
       layout script alike.
     - Model bench at tt: 379.4 uV, 70.6 uV inside the nearer limit. With the fault (a copy of the
       sources of commit 2c9dd86, ``make layout model``, signoff/romad_core.toml and the model
       bench at tt): LVS still matches and the step is -379.4 uV, 579.4 uV under the row, eight
       times the clean margin. The [[fault]] entry of signoff/romad.toml is caught in every CI run.
       tests/test_model_fit.py reports a wrong-signed step without raising.

Review of the well replica
--------------------------

The well replica in romad_pd was added for the PSRR stretch row after the reviews above (Design
failures, PSRR at 1 MHz), and was then read by a reviewer with no part in it, who was given the
specification's rows, the cells and the design's own account, and who worked the cases below with
runs of copies of the cells. Figures of the fixes are from the ``make check`` run of the sources
that hold them (commit 964b008).

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 30 35

   * - case
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - P1
     - the common-gate device's gate is the pd pin, which is conducting while awake, so a signal on
       pd reaches vout through the replica capacitor: pd-pin rejection at 1 MHz 26.9, 25.0 and
       29.1 dB, against 95.7, 95.3 and 96.1 dB before the replica
     - serious
     - The gates take pdi, pd buffered by a second inverter on pdb inside romad_pd.
     - psrr bench, pd_rejection_db (printed, no row): 95.5, 94.9 and 95.9 dB.
   * - P2
     - the o1 source works at a V_SD of vdd - o1, the x source at vdd - s, so their currents
       differ and follow the supply apart: supply to output at 1 kHz -50.9 dB at ss_cold, against
       -76.7 dB before; 0.30 mV more systematic offset over 30 samples
     - minor
     - The o1 source feeds o1 through a copy of the common-gate device, with a copy of the
       capacitor on its source to vss, so that both sides also recharge alike after a power-down.
     - psrr bench, supply_to_out_1khz_mid_db: -91.3, -98.3 and -74.0 dB. Trim bench, 30 samples:
       sigma 0.85 mV, trimmed offset -168 to 161 uV.
   * - P3
     - the psrr deck runs at mid-scale only; at fs, 1.62 V, 85 C with vin 0.25 V the rejection is
       37.2 dB, and a 10% error of the replica capacitor leaves about 46 dB at tt
     - minor (stretch row)
     - The psrr deck takes the worst of vin 0.25, 0.45 and 0.65 V. The crossing stays missed: the inp
       device is short of headroom there, and the supply reaches the output at -37 dB already at
       1 kHz. Listed in signoff/pending.
     - psrr bench: 55.5, 53.0 and 52.1 dB; crossings 37.5 dB at fs, 1.62 V, 85 C, 42.5 dB or more
       elsewhere.
   * - P4
     - the pending list still carried the figures from before the replica, and the wake reaches
       1588 ns at sf, 1.62 V, 85 C with high resistors, a case that no crossing holds, at the
       1.6 us design budget
     - minor
     - The pending list was brought up to date. The capacitor on the o1 side (P2) shortens the wake
       where s has leaked away.
     - Wake bench: 931, 1284 and 698 ns; crossings 1290 ns at sf, 1.62 V, 85 C (1417 ns before
       P2's fix). With high resistors there (a corner added to a copy of the crossings
       configuration, wake bench): 1438 ns, against 1588 ns.

The reviewer also found sound: the trim on 30 samples (sigma 0.854 against 0.827 mV, every code
within one step of its value before the replica), the floating source node s during a long
power-down (the wake deck starts from the power-down operating point, its longest state), the
start-up (no path that holds the bias at zero; bias start 781 ns at worst), the pd pulse cases, the
power-down current (4.39 against 4.22 nA) and the supply current (231.4 against 226.1 uA).

Review of the drawn core and the model
--------------------------------------

The circuit with its core drawn, its model and its datasheet was run against cases that no deck
of the project ran then: a closed-loop sweep of vout over the input range, the 10 kHz sine at the
hot crossings and further mismatch draws (N rows), and the plan revised for them was read again
(V rows). Figures after the fix are from the CI run of commit f136807, extracted core, unless named
otherwise. N5 and V1 (probes of stage 2 by device) were fixed with the drawing of the other
leaves; their rows name the runs of that work. V2 (the macro's hierarchy) belongs to the drawing
of the macro and is not covered here.

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 30 35

   * - case
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - N1
     - vout bows from its end-point line by 447 uV at ff_hot and 4578 uV at fs, 1.62 V, 85 C, where
       the inn device has 0.198 V of V_SD at vin 0.25 V; no row sees it
     - serious
     - The first stage is balanced: the mirror at a sixth of M5's density and L = 1.5 um, the pair
       at W/L = 12.5, M5 and the bias reference at L = 1.5 um, Cc 2.4 pF. x is 9 to 30 mV above
       o1 at every corner and crossing. Rows inl (at most 160 uV), pair_headroom (at least 0.3 V)
       and tail_headroom (at least 0.12 V) in both models configurations.
     - inl bench: 4.6, 8.8 and 13.4 uV, at most 83.3 uV on the crossings (fs, 1.62 V, 85 C);
       core bench: pair V_SD at least 0.358 V, tail at least 0.159 V. A slow ramp gives 84.0
       against 83.3 uV there (Runs outside CI, make ramp). Fixed.
   * - N2
     - every part carries about -1 mV of offset from the x to o1 gap, and its drift, which no
       trim code cancels
     - serious for the drift row
     - The balance of N1 removes the shared part; a fourth drift attempt is that balance.
     - Trim bench, 30 samples: drift -5.0 to 4.0 uV/C, 9 outside, against -10.1 to 3.4 uV/C and
       28 outside before; the model's vos0 -300 uV at tt against -1149 uV. Still open and listed
       (stretch row).
   * - N3
     - noise 238.5 uV at ff_hot against the 200 uV row; more tail current and Cc failed the DC
       gain before
     - minor
     - Fourth attempt on the balanced core, tail 40 uA with Cc 3.0 pF: 218.4 uV at ff_hot with
       382 ns of settling at ss_cold. Taken back (Design failures, Output noise, fourth attempt).
     - Noise bench: 196.1, 158.4 and 236.8 uV; printed at the crossings by a stretch row, 235.6 uV
       at worst (ss, 1.62 V, 85 C, low passives). Still open and listed.
   * - N4
     - PSRR 37.5 dB at fs, 1.62 V, 85 C with vin 0.25 V, resting on the imbalance
     - minor (stretch row)
     - The balance, and the well replica's capacitors matched to the smaller well (0.88 pF, swept
       on the schematic).
     - psrr bench: 50.2, 44.0 and 50.9 dB; crossings 42.4 dB at worst (sf, 1.98 V, -40 C),
       52.3 dB at fs, 1.62 V, 85 C. Fixed.
   * - N5
     - loop.sp saved gm5, gds and vdsat of M5 and M6 and Rz's and Cc's values by instance name, and
       the model bench named the same four devices; extraction of stage 2 renumbers them, so the
       rz_gm5 rows, the model bench and the trim-sign fault would be voided at every corner
     - serious
     - benches/stage2.sp works through the nets o1, z and out of copies of stage 2 on the driver's
       vbp, each with its own supply: Rz from the current of 10 mV between z and o1, gm5 from
       out's current at o1 0.5 mV either side with out held, M6's current from the copy's supply
       and Cc from z's current at 1 MHz with o1 and out held. The loop deck names no device, and
       the model bench runs the stage2 deck for gm5, Rz, Cc and M6's current. Each drawn leaf
       labels the nets that decks probe (z, rs, hold, timer). No deck or script names a device
       inside a drawn block.
     - stage2 deck against the old device probes at tt on the schematics (Runs outside CI, Stage
       2 through its nets): gm5, M6's current and Rz gm5 within 0.2%; at ss_cold the net Rz is
       2.7% under the device figure, which ignored Rz's temperature coefficient. Loop and model
       benches with every leaf extracted (make figures, sources of commit 5915b48): the model
       bench at the three corners, settle_error_pct 8.8% at tt. Fixed.
   * - V1
     - once stage 2 is extracted, the loop deck's vectors for Rz, Cc, M5 and M6 are missing and the
       rz_gm5 rows cannot be computed
     - serious (the same fault as N5)
     - N5's stage2 deck; rows rz_gm5_low and rz_gm5_high keep their names and limits and take
       stage2.rz_gm5_low and stage2.rz_gm5_high.
     - Extracted against schematic at tt: 1.351 against 1.350 and 1.251 against 1.251 (make
       figures and make schematic, sources of commit 5915b48). Over the corners and crossings the
       rows hold: 1.232 to 1.412 and 1.117 to 1.324. By the net figures, which carry Rz's
       temperature coefficient, the high row's least value (ss, 1.62 V, -40 C, low passives) is
       10.7% under its new tt value, against the 10% that its limits were drawn from. Fixed.
   * - V3
     - a mirror at M5's length and density is the L = 1 mirror that failed the DC gain, and
       dropping its degeneration costs noise and offset
     - serious
     - The mirror keeps its 5 kohm degeneration and gets its balance from a lower density at
       L = 1.5 um. Mirrors with little degeneration (noise 231 uV at tt) and at L = 1 (66.1 to
       66.5 dB at the crossing) are recorded in Design failures, Balance of the first stage.
     - Loop bench: DC gain 68.3 dB at fs, 1.62 V, 85 C; noise 196.1 uV at tt; trim bench sigma
       0.84 mV; wake 1576 and 910 ns at ss_cold and ff_hot. Fixed.
   * - V4
     - a longer or narrower pair lowers gm1, which moves the trim step, and takes V_SD off the
       tail at vin 0.65 V
     - serious
     - The pair kept L = 3 um and went to W/L = 12.5 (gm1 -8%), and the trim units from L = 11 to
       12 um in the same step. The tail's V_SD has its row.
     - Core bench: tail 0.159 V at ss_cold; model bench: trim step 372.3 uV at tt (row 200 to
       450 uV); trim range at least 10.52 mV; settle bench at ss_cold 366.7 ns. Fixed.
   * - V5
     - a noise row at the 85 C crossings would fail on landing, and raising the tail takes the
       trim range under 9 mV
     - serious
     - The noise row stays at the three corners; the crossings print the figure through a
       stretch row, listed as pending while it misses. The fourth attempt re-sized nothing
       because it was taken back.
     - Noise bench at the crossings: 215.3 to 235.6 uV at the 85 C crossings and with low
       passives. Still open and listed.
   * - V6
     - a 160 uV linearity row does not imply -74 dB of THD, and the model's quadratic offset
       hides the knee
     - minor
     - The model takes its offset from the inl staircase as a polynomial of up to degree 6; the
       model bench prints thd_db with a row at -74 dB at the three corners.
     - Model bench: thd_db -90.0, -85.1 and -91.7 dB; make distortion: model -79.7 against
       transistors -79.8 dB at fs, 1.62 V, 85 C and -90.0 against -93.2 dB at tt; before the
       balance -45.8 / -45.7 dB there with the knee followed to 8.7 uV. Fixed.

Review of the balanced core
---------------------------

The balanced core was run at further crossings, with an overload deck, at tight tolerance at the
cold crossings and with a per-device noise analysis. Stage 2, the bias, the divider and the
power-down block were still undrawn. Figures after the fix are from the CI run of commit 15e4a30,
extracted core, unless named otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 30 35

   * - case
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - B1
     - phase margin 55.3 deg at ss, 1.62 V, -40 C, low passives, with Rz gm5 at vin 0.65 V under
       its row (1.094), and settling 376 ns at ss, 1.62 V, 85 C, high passives; the wiring of
       stage 2 and the macro would take the margin under the row
     - serious
     - M6 at 240 uA through the same M5, with M1, M2 and the o1 replica at M5's new density, Rz as
       13 strings of two units, Cc 2.5 pF, Cf 0.6 pF and the mirror at W = 160 um (Design
       failures, Phase margin and settling with room for the wiring). The three crossings run in
       CI, and project rows hold the phase margin at 58 deg and the settling at 360 ns.
     - Loop and settle benches at the three corners and twelve crossings: phase margin at least
       61.4 deg (ss, 1.62 V, -40 C, low passives), settling at most 322 ns (ff, 1.98 V, -40 C,
       high passives), DC gain at least 68.46 dB (fs, 1.62 V, 85 C), Rz gm5 1.149 to 1.433,
       supply 294.2 uA at tt (Runs outside CI, Margins at every corner and crossing). Fixed. At
       ss, 1.62 V, -40 C, low passives the settling's second lobe peaks near 150 uV against the
       160 uV band, so about 0.3 pF more on o1, z or out moves that settling from 257 to about
       306 ns; the drawing of stage 2 must be judged against it. Again with the five leaves
       extracted (make figures on the sources of commit 5915b48, reproduced by the CI run of
       commit d9426c8): phase margin at least 62.3 deg and settling at most 332.9 ns at every
       corner and crossing; that settling at ss, 1.62 V, -40 C, low passives is 283 ns. The
       first drawing of stage 2 took the settling at ss_cold to 453 ns through 28 fF from out
       to vbp, which the layout then removed (Design failures, Second stage drawn).
   * - B2
     - an input held at 0.9 V and stepped back to mid-scale took 586 ns to settle at ss_cold
       (overload bench later: 629 ns from vdd), more than one acquisition
     - serious for a multiplexed converter
     - Three clamps in romad_pd, each a sensed current against a copy of the bias: a floor and a
       ceiling on o1 and a ceiling on vout that keeps M6 out of triode (Design failures, Recovery
       from an input outside the range). They leak under 0.14 nA into o1 over the normal range.
       The overload bench runs at every corner and crossing with a 400 ns project row.
     - Overload bench: at most 380.9 ns (ss_cold), 282.6 ns at tt; inl, loop and settle rows
       within 0.5 dB and a few uV or ns of the figures without the clamps. Fixed.
   * - B3
     - the inl deck at reltol 1e-6 loses its operating point at ff, 1.62 V, -40 C, low passives
       and at sf, 1.98 V, -40 C and falls back to a transient op; the model bench refuses the run
     - serious for the model at a crossing
     - The deck solves the operating point at the default tolerance and tightens reltol for the
       transient only; the model bench takes its static figures from levels held in transients
       after a pd release and uses no DC sweep (Design failures, Operating point of the
       tight-tolerance decks).
     - inl bench at every corner and crossing, and no run.log of the CI run with "Transient op
       started"; the model bench at the three new crossings (sources of commit 151fa39, the
       circuit of the CI run), with no transient op: settle_error_pct -2.5, 7.7 and 4.7%, trim
       step 311, 330 and 416 uV, THD -85.6, -88.4 and -88.5 dB (ss and ff at 1.62 V, -40 C, low
       passives; ss at 1.62 V, 85 C, high passives). Fixed.
   * - B4
     - the noise shares name the core and the divider only, a third of the power unnamed
     - minor
     - benches/noise_shares.py names the bias, the core by device type, stage 2, power-down, the
       divider and the bench's source, and fails when their powers miss the total by 1%.
     - Noise bench at every corner and crossing; tests/test_noise_shares.py with a known case, a
       sum that misses, unplaceable names and garbled files. Fixed.
   * - B5
     - the noise row has no route at this architecture: 0.3% flicker, the rest thermal in the
       loop's band and spread over every block
     - for the record
     - None now; the row stays pending with its four attempts. The margins took it from 236.8 to
       223.7 uV at ff_hot through gm5 alone.
     - Noise bench: 185.8, 150.1 and 223.7 uV; crossings 151.2 to 222.8 uV. Still open and listed.

Planted faults on the drawn leaves
----------------------------------

Each planted fault must cost at least twice the clean design's margin on its row at some corner.
With the five leaves extracted (CI run of commit d9426c8):

.. list-table::
   :header-rows: 1

   * - fault
     - row
     - clean, margin
     - with the fault
     - cost against the margin
   * - Cf left out of romad_fb, schematic and layout script
     - phase_margin (at least 55 deg)
     - 66.9, 69.8 and 63.0 deg at tt, ss_cold and ff_hot; 11.9, 14.8 and 8.0 deg
     - 50.4, 53.3 and 46.7 deg
     - 1.4, 1.1 and 2.0 times; caught at all three
   * - trim sign bit steered to the wrong side, schematic and layout script
     - model_trim_step (200 to 450 uV)
     - 373.3 uV at tt; 76.7 uV
     - -373.3 uV
     - 9.7 times
   * - one pair source off the tail
     - lvs of signoff/romad_core.toml
     - matches
     - fails
     - caught by LVS

The Cf fault clears twice its margin at ff_hot alone, by 0.3 deg (16.4 against 16.1 deg). At the
other corners it still takes the phase margin under its row.
