Runs outside CI
===============

These runs take longer than CI should, or answer a question once. Most are make targets, and the
figures below are from their last run, on the sources named with them.

Balance of the first stage
--------------------------

The first stage before its balance (``signoff sim`` of the inl, core, loop, noise and psrr benches
at each corner and crossing on the sources of commit 7a411f2, extracted core) and after it (the CI
run of commit f136807, and for the noise at the crossings, which only prints there, ``signoff sim``
of the noise bench on the same sources). Each cell reads before / after. The pair's V_SD is the
least of the four devices at vin 0.25 and 0.65 V, the tail's at vin 0.65 V, and x against o1 at
mid-scale.

.. list-table::
   :header-rows: 1

   * - corner
     - inl (uV)
     - x above o1 (mV)
     - pair V_SD (V)
     - tail V_SD (V)
     - DC gain (dB)
     - noise (uV)
     - PSRR (dB)
   * - tt
     - 79.6 / 4.6
     - 119.4 / 17.8
     - 0.423 / 0.562
     - 0.462 / 0.441
     - 75.5 / 71.7
     - 195.2 / 196.1
     - 55.5 / 50.2
   * - ss_cold
     - 14.6 / 8.8
     - 94.7 / 16.7
     - 0.507 / 0.618
     - 0.176 / 0.159
     - 75.1 / 70.6
     - 155.9 / 158.4
     - 53.0 / 44.0
   * - ff_hot
     - 446.9 / 13.4
     - 145.4 / 19.0
     - 0.344 / 0.512
     - 0.732 / 0.708
     - 74.4 / 71.4
     - 238.5 / 236.8
     - 52.1 / 50.9
   * - sf, 1.62 V, 85 C
     - 57.2 / 1.4
     - 129.8 / 10.0
     - 0.488 / 0.646
     - 0.276 / 0.255
     - 74.5 / 70.3
     - 215.5 / 215.3
     - 42.5 / 46.2
   * - fs, 1.62 V, 85 C
     - 4577.9 / 83.3
     - 135.2 / 18.7
     - 0.198 / 0.358
     - 0.494 / 0.470
     - 68.8 / 68.3
     - 220.1 / 219.1
     - 37.5 / 52.3
   * - ss, 1.62 V, 85 C
     - 152.9 / 4.3
     - 127.2 / 10.8
     - 0.396 / 0.553
     - 0.318 / 0.295
     - 74.8 / 70.4
     - 216.6 / 216.4
     - 43.9 / 49.2
   * - ss, 1.62 V, 85 C, low passives
     - 176.2 / 2.6
     - 129.3 / 8.8
     - 0.397 / 0.560
     - 0.305 / 0.282
     - 74.7 / 70.1
     - 237.2 / 235.6
     - 45.4 / 47.8
   * - ff, 1.62 V, 85 C
     - 741.1 / 23.2
     - 138.1 / 18.2
     - 0.293 / 0.453
     - 0.449 / 0.425
     - 73.1 / 69.8
     - 218.9 / 217.8
     - 46.9 / 55.7
   * - ff, 1.98 V, -40 C, high passives
     - 36.7 / 5.4
     - 114.4 / 30.3
     - 0.444 / 0.561
     - 0.604 / 0.586
     - 75.5 / 71.7
     - 157.7 / 159.7
     - 47.8 / 46.1
   * - sf, 1.98 V, -40 C
     - 9.4 / 1.0
     - 102.8 / 17.2
     - 0.652 / 0.769
     - 0.417 / 0.400
     - 76.0 / 72.1
     - 166.2 / 169.0
     - 44.3 / 42.4
   * - tt, high passives
     - 72.7 / 5.0
     - 118.7 / 19.7
     - 0.421 / 0.557
     - 0.471 / 0.451
     - 75.5 / 71.8
     - 180.6 / 182.1
     - 47.0 / 53.0
   * - tt, low passives
     - 89.4 / 4.7
     - 120.7 / 15.5
     - 0.425 / 0.569
     - 0.451 / 0.429
     - 75.5 / 71.5
     - 213.5 / 213.5
     - 52.1 / 48.6

The bow is gone at every corner and crossing, and with it the pair's shortfall of V_SD at
fs, 1.62 V, 85 C. The DC gain lost 3 to 5 dB where it had margin and 0.5 dB at that crossing,
where it is least. The tail's V_SD at ss_cold fell by 17 mV with the pair's higher V_SG. The
well replica was matched to the new well (Design failures, Balance of the first stage), and the
supply rejection now clears 40 dB at every crossing, where fs, 1.62 V, 85 C gave 37.5 dB before.

Margins at every corner and crossing
------------------------------------

Three crossings joined CI where a block nearly stopped: ss and ff at 1.62 V, -40 C with low
passives and ss at 1.62 V, 85 C with high passives. Their rows were first run on the sources of
commit 8cbaeba (``signoff sim`` of every bench of signoff/romad_crossings.toml at the three, extracted
core), before any change; the second figure of each cell is the CI run of commit 15e4a30, after
the margins were restored (Design failures, Phase margin and settling with room for the wiring,
and Recovery from an input outside the range). Before, Rz gm5 at vin 0.65 V missed its row at
ss, 1.62 V, -40 C, low passives, and the phase margin there was 0.3 deg over its row.

.. list-table::
   :header-rows: 1

   * - row
     - ss, 1.62 V, -40 C, low passives
     - ff, 1.62 V, -40 C, low passives
     - ss, 1.62 V, 85 C, high passives
   * - phase_margin (deg)
     - 55.3 / 61.4
     - 56.5 / 62.5
     - 63.7 / 69.1
   * - settle_time (ns)
     - 341 / 281
     - 339 / 258
     - 376 / 320
   * - dc_gain (dB)
     - 70.25 / 70.99
     - 69.70 / 70.44
     - 70.65 / 70.94
   * - rz_gm5_low
     - 1.230 / 1.267
     - 1.250 / 1.286
     - 1.274 / 1.300
   * - rz_gm5_high
     - 1.094 / 1.149
     - 1.111 / 1.165
     - 1.158 / 1.199
   * - function (uV)
     - 44.6 / 33.1
     - 34.7 / 22.5
     - 47.5 / 19.9
   * - wake_time (ns)
     - 1334 / 1341
     - 1147 / 1069
     - 1501 / 1419
   * - bias_start (ns)
     - 835 / 866
     - 656 / 716
     - 913 / 946
   * - vout_overshoot (V)
     - 0.040 / 0.014
     - 0.037 / 0.012
     - 0.010 / 0.000
   * - vbp_step (mV)
     - 8.2 / 8.6
     - 8.4 / 8.8
     - 8.3 / 8.7
   * - bias_overshoot_wake (%)
     - 0.0 / 0.0
     - 0.0 / 0.0
     - 0.0 / 0.0
   * - bias_overshoot_start (%)
     - 0.17 / 0.12
     - 0.16 / 0.11
     - 0.17 / 0.13
   * - psrr_1mhz (dB)
     - 40.4 / 40.3
     - 46.5 / 46.3
     - 53.8 / 57.9
   * - inl (uV)
     - 23.7 / 28.9
     - 8.8 / 5.3
     - 4.5 / 2.8
   * - pair_headroom (V)
     - 0.627 / 0.623
     - 0.525 / 0.520
     - 0.548 / 0.541
   * - tail_headroom (V)
     - 0.143 / 0.141
     - 0.271 / 0.269
     - 0.306 / 0.304
   * - noise (uV)
     - 184.8 / 174.2
     - 186.9 / 176.4
     - 200.7 / 190.6

The same figures at every corner and crossing. Before is ``signoff sim`` of the loop, settle,
noise and inl benches on the sources of commit 8cbaeba and of the overload bench (which came
later) on the same cells; after is the CI run of commit 15e4a30. The supply current at tt went
from 227.8 to 294.2 uA.

.. list-table::
   :header-rows: 1

   * - corner
     - phase margin (deg)
     - crossover (MHz)
     - settling (ns)
     - DC gain (dB)
     - Rz gm5, vin 0.25 V
     - Rz gm5, vin 0.65 V
     - overload recovery (ns)
     - noise (uV)
     - inl (uV)
   * - tt
     - 60.5 / 66.2
     - 4.55 / 4.64
     - 334 / 268
     - 71.72 / 72.52
     - 1.325 / 1.353
     - 1.207 / 1.253
     - 497 / 283
     - 196.2 / 185.8
     - 4.6 / 1.8
   * - ss_cold
     - 63.6 / 69.2
     - 3.96 / 4.06
     - 367 / 315
     - 70.64 / 71.36
     - 1.242 / 1.282
     - 1.106 / 1.163
     - 592 / 381
     - 158.4 / 150.1
     - 8.8 / 11.2
   * - ff_hot
     - 56.3 / 62.1
     - 5.38 / 5.46
     - 313 / 248
     - 71.40 / 72.06
     - 1.353 / 1.372
     - 1.251 / 1.287
     - 457 / 273
     - 236.8 / 223.7
     - 13.4 / 3.3
   * - sf, 1.62 V, 85 C
     - 60.2 / 65.8
     - 4.27 / 4.34
     - 365 / 288
     - 70.29 / 70.53
     - 1.274 / 1.299
     - 1.158 / 1.198
     - 488 / 300
     - 215.3 / 204.1
     - 1.4 / 4.4
   * - fs, 1.62 V, 85 C
     - 60.7 / 66.3
     - 4.03 / 4.07
     - 335 / 298
     - 68.32 / 68.46
     - 1.271 / 1.295
     - 1.155 / 1.195
     - 502 / 304
     - 219.1 / 207.7
     - 83.3 / 28.1
   * - ss, 1.62 V, 85 C
     - 60.0 / 65.6
     - 4.25 / 4.32
     - 368 / 290
     - 70.43 / 70.68
     - 1.265 / 1.289
     - 1.150 / 1.190
     - 502 / 299
     - 216.4 / 205.1
     - 4.3 / 4.3
   * - ss, 1.62 V, 85 C, low passives
     - 55.9 / 61.7
     - 5.11 / 5.20
     - 339 / 265
     - 70.12 / 70.29
     - 1.253 / 1.274
     - 1.140 / 1.178
     - 477 / 290
     - 235.6 / 222.8
     - 2.6 / 6.8
   * - ff, 1.62 V, 85 C
     - 60.8 / 66.4
     - 4.12 / 4.17
     - 333 / 292
     - 69.83 / 70.01
     - 1.281 / 1.305
     - 1.163 / 1.204
     - 487 / 298
     - 217.8 / 206.5
     - 23.2 / 9.8
   * - ff, 1.98 V, -40 C, high passives
     - 64.2 / 69.8
     - 4.38 / 4.49
     - 322 / 322
     - 71.66 / 72.41
     - 1.395 / 1.433
     - 1.263 / 1.318
     - 503 / 377
     - 159.7 / 151.2
     - 5.4 / 3.8
   * - sf, 1.98 V, -40 C
     - 59.6 / 65.6
     - 5.26 / 5.41
     - 321 / 248
     - 72.12 / 72.91
     - 1.382 / 1.419
     - 1.251 / 1.305
     - 501 / 287
     - 169.0 / 159.5
     - 1.0 / 1.1
   * - tt, high passives
     - 64.3 / 69.7
     - 3.87 / 3.95
     - 349 / 318
     - 71.84 / 72.61
     - 1.334 / 1.364
     - 1.215 / 1.262
     - 504 / 374
     - 182.1 / 172.8
     - 5.0 / 2.1
   * - tt, low passives
     - 56.2 / 62.1
     - 5.47 / 5.57
     - 320 / 248
     - 71.55 / 72.36
     - 1.313 / 1.338
     - 1.197 / 1.241
     - 429 / 276
     - 213.5 / 201.7
     - 4.7 / 1.2
   * - ss, 1.62 V, -40 C, low passives
     - 55.3 / 61.4
     - 5.62 / 5.76
     - 341 / 281
     - 70.25 / 70.99
     - 1.230 / 1.267
     - 1.094 / 1.149
     - 447 / 298
     - 184.8 / 174.2
     - 23.7 / 28.9
   * - ff, 1.62 V, -40 C, low passives
     - 56.5 / 62.5
     - 5.43 / 5.54
     - 339 / 258
     - 69.70 / 70.44
     - 1.250 / 1.286
     - 1.111 / 1.165
     - 448 / 289
     - 186.9 / 176.4
     - 8.8 / 5.3
   * - ss, 1.62 V, 85 C, high passives
     - 63.7 / 69.1
     - 3.62 / 3.68
     - 376 / 320
     - 70.65 / 70.94
     - 1.274 / 1.300
     - 1.158 / 1.199
     - 504 / 366
     - 200.7 / 190.6
     - 4.5 / 2.8

The phase margin rose by 5.4 to 6.1 deg everywhere with the crossover nearly unchanged, and the
settling fell by up to 81 ns, except at ff, 1.98 V, -40 C, high passives, where it is the same:
the second stage's current and the narrower mirror moved the second pole and the doublet away,
and the larger Cf put a lead in the feedback factor. The noise fell by 8 to 13 uV with the same
first stage, because gm5 rose. The bow at fs, 1.62 V, 85 C fell from 83 to 28 uV, and rose by
2 to 5 uV at ss_cold and three crossings, to 28.9 uV at worst (ss, 1.62 V, -40 C, low passives). The bias start is
31 to 60 ns slower at the three new crossings, because M6's larger gate on vbp takes more charge,
and its worst, at ss, 1.62 V, 85 C, went from 891 ns (CI run of commit f136807) to 952.8 ns,
against the 1000 ns limit. The wake bench's bias time (the last time the current on Rs is 5% off
its final value) now reads up to 60 ns after the release of the clamps at 9 of the 15 corners
and crossings: at ff_hot the bias is within 4.5% at the release and the release moves it back
over 5% for 19 ns. Every wake row is met; the release timer is re-sized when romad_pd is drawn.

Every row on the extracted leaves
---------------------------------

``make figures`` runs every bench of signoff/romad.toml and signoff/romad_crossings.toml with the
five leaves extracted, as CI does, and ``make schematic`` the same benches on the schematics;
``make wiring`` sets each row's two figures side by side in doc/wiring_rows.rst, with its margin
on the schematics (the distance to its nearest limit) and a mark where the wiring moved it by more
than a tenth of that margin. Both runs are on the sources of commit 5915b48. Every row of the
specification and of the project holds on the extracted leaves at every corner and crossing,
except the noise row at ff_hot and the two stretch rows, which are listed in signoff/pending
(217.9 uV at ff_hot, 181.7 and 147.4 uV at tt and ss_cold; drift -5.4 to 7.5 uV/C, 12 of 30
outside; the noise over 200 uV at four crossings). The marked rows, by cause:

- phase_margin and phase_margin_budget, 1.1 to 1.9 deg lower at every corner and crossing. The
  wiring adds to Cc (80 fF between o1 and out in stage 2, 44 fF of metal 4 over Cc) and to the
  second pole at o1 (124 fF to vss). The least is 62.3 deg (ss, 1.62 V, -40 C, low passives),
  against 58 and 55 deg.
- settle_time and settle_time_budget, 13 to 50 ns slower at tt, at 85 C and where the passives run low,
  14 to 21 ns faster where they run high. The most, 50 ns, is at ss, 1.62 V, -40 C, low passives,
  where a ringing lobe of the step's response sits just under the 160 uV band (Review of the
  balanced core, B1) and any added capacitance moves the last crossing of the band to a later
  lobe: 283 ns against the 360 ns row. Where the passives run high the extracted core had
  already shortened the slow tail before the other leaves were drawn; the share of each leaf there
  was not isolated. The worst is 332.9 ns (ff, 1.98 V, -40 C, high passives).
- wake_time, wake_after_rewake and park_time, 24 to 109 ns and 4 to 6 ns longer: the timer's
  node carries about 25 fF of wiring in the drawn romad_pd, which delays the release, and the
  bias lines carry the leaves' wiring. The worst wake is 1574 ns at ss_cold, against 2000 ns and
  the 1600 ns budget.
- bias_start, 11 to 43 ns later: the wiring on vbp and vbn in every leaf. The worst is 973.3 ns
  at ss, 1.62 V, 85 C, high passives, against 1000 ns.
- overload_recovery, 15 to 54 ns longer at 85 C and with low passives, 24 ns shorter at ss,
  1.62 V, 85 C, high passives: the wiring of the clamps on o1 and vout in romad_pd. The worst is
  391.6 ns at ss_cold, against 400 ns.
- psrr_1mhz, -10.9 to +9.3 dB. The well replica in romad_pd is matched to the well capacitance
  of the drawn core, which the schematic core lacks, so the schematics carry the mismatched
  replica. The least on the extracted leaves is 40.6 dB (ss, 1.62 V, -40 C, low passives).
- noise, 2.5 to 4.8 uV lower: the extracted Cc and its wiring (2.62 pF at tt through stage 2's
  nets, against 2.54 pF on the schematic) narrow the loop's noise bandwidth.
- function at ss_cold, 33 uV more (113.6 against 160 uV): the bias lines' tail after the step,
  which the leaves' wiring on vbp lengthens.
- rz_gm5_high at ff_hot and at sf, 1.98 V, -40 C, under 0.01: M5 drawn as
  24.75 um fingers with their own diffusion areas moves gm5 by under 0.7%.
- bias_overshoot_wake and bias_overshoot_start at ff, 1.98 V, -40 C, high passives and at sf,
  1.98 V, -40 C, 2.3 to 2.6 points more: the start-up's injection into the bias's
  wiring; at most 10.7% against 20%.
- tail_headroom at ss, 1.62 V, -40 C, low passives, 5 mV less: the drawn core's tail fingers of
  7.5 um against the schematic's 20 um unit, which moves the copies of vbp by a few percent.
- trimmed_offset, trim_range, trim_range_passives and model_trim_step: the extracted core's
  devices are drawn as more instances, each with its own mismatch, so the two runs draw different
  samples; the worst trimmed offset lies at opposite ends (-177.1 uV on the schematics, 168.9 uV
  extracted). The drawn trim units give a 0.49 mV smaller range (10.50 against 9 mV) and a
  15.6 uV smaller model trim step.
- model_agreement, 8.8% extracted against -5.3% on the schematics (row -15 to 15%): the model's
  two poles and one zero follow the extracted loop's lead less closely; not studied further.

.. include:: wiring_rows.rst

Stage 2 through its nets
------------------------

The loop deck and the model bench used to read gm5, Rz, Cc and M6's current from the devices of
romad_stage2 by their instance names, which extraction renumbers. The stage2 deck now takes them
through the nets o1, z and out of copies of stage 2 on the driver's vbp, each with its own supply:
Rz from the DC current that 10 mV between z and o1 drives, gm5 from out's current at o1 0.5 mV
either side with out held, M6's current from the copy's supply, and Cc from the imaginary part of
z's current at 1 MHz with o1 and out held. Both at tt on the schematics (``signoff sim --schematic``
of the stage2 deck and of the old loop deck's device probes, on the sources of commit 8660feb):

.. list-table::
   :header-rows: 1

   * - figure
     - devices, vin 0.25 / 0.65 V
     - nets, vin 0.25 / 0.65 V
   * - gm5 (uS)
     - 5105.9 / 4728.3
     - 5104.3 / 4726.9
   * - Rz (ohm)
     - 264.91 (one unit, times 2/13)
     - 264.56
   * - Cc (pF)
     - 2.5276
     - 2.5398
   * - M6's current (uA)
     - 242.21 / 235.65
     - 242.21 / 235.65
   * - Rz gm5
     - 1.3526 / 1.2526
     - 1.3504 / 1.2505
   * - zero (MHz)
     - 911.8 / 1178.8
     - 912.9 / 1182.3

The net figures carry what the device figures left out: Rz at the simulated temperature and the
capacitance that z sees besides Cc. The instance's resistance is the one at the model's nominal
temperature, so at ss_cold (-40 C) the device figure read 298.8 ohm against 291.0 through the
nets, and Rz gm5 1.282 and 1.162 against 1.248 and 1.132 (same sources, ``--schematic``). With stage 2 extracted, Rz gm5 at tt is 1.3504 and
1.2506 (the CI run, Results in the README), within 0.01% of the schematic.

Linearity bench against a slow ramp
-----------------------------------

``make ramp`` runs benches/inl.sp and benches/inl_ramp.sp at fs, 1.62 V, 85 C, where the
transfer bowed most. The ramp deck wakes the driver as the inl bench does and then ramps vin from
0.24 to 0.66 V at 1 mV/us, reading vout where vin crosses each of the 41 levels. On the sources of
commit 1cfff4a (the margins restored, without the overload clamps) the settled levels give
27.5 uV and the ramp 28.4 uV; on those of commit f136807, 83.3 and 84.0 uV. Before the balance,
the runs of Design review (N1) saw 4.6 mV from settled levels and 3.8 mV from a slow ramp there.
The ramp deck reads vout through meas, which keeps seven digits (1 uV above 1 V).

Mismatch, 300 samples and two further draws
-------------------------------------------

``make mismatch`` runs the production trim on 300 fixed-seed mismatch samples at tt, with the
extracted core, and ``make draws`` two further draws of 30 samples with seeds 2 and 3, which CI
does not use. Both were run on the sources of commit f136807. The 30-sample column is the CI run of
the same sources.

.. list-table::
   :header-rows: 1

   * - figure
     - 30 samples (CI)
     - seed 2, 30 samples
     - seed 3, 30 samples
     - 300 samples
     - limit
   * - untrimmed offset sigma (mV)
     - 0.84
     - 1.10
     - 1.12
     - 0.89
     - at most 2.5
   * - trimmed offset, extremes (uV)
     - -159 to 178
     - -162 to 152
     - -171 to 172
     - -178 to 178
     - -300 to 300
   * - trim range, smaller sign (mV)
     - 10.52 to 10.88
     - 10.53 to 10.84
     - 10.42 to 10.80
     - 10.37 to 10.92 (sigma 0.9%)
     - at least 9
   * - trimmed drift, extremes (uV/C)
     - -5.0 to 4.0
     - -5.5 to 7.1
     - -9.2 to 8.5
     - -6.7 to 8.8
     - -3 to 3 (stretch)

Before the balance the 300 samples gave a sigma of 0.89 mV, trimmed offsets of -181 to 182 uV,
ranges of 10.64 to 11.20 mV and drifts of -12.5 to 5.9 uV/C with 285 samples outside (sources of
commit 964b008). The drift is now spread about zero rather than shared by every part, and the
lowest range of 300 samples clears 9 mV by 1.4 mV.

Solver tolerance
----------------

``make accuracy`` runs the settle, function and wake decks again with reltol 1e-6 instead of 1e-5,
with the extracted core, on the sources of commit 964b008. The reltol 1e-5 column is the
``make check`` run of the same sources.

.. list-table::
   :header-rows: 1

   * - figure
     - corner
     - reltol 1e-5
     - reltol 1e-6
   * - settle_ns
     - tt, ss_cold, ff_hot
     - 257.01, 289.09, 210.88
     - 257.0, 289.07, 210.87
   * - function error_uv
     - tt, ss_cold, ff_hot
     - 7.360, 20.042, 6.804
     - 7.364, 19.194, 6.791
   * - wake_ns
     - tt, ss_cold, ff_hot
     - 930.81, 1283.98, 698.39
     - 930.81, 1274.2, 698.42

The settling and the function error at tt and ff_hot move by less than 0.2%. The function error
at ss_cold moves by 4.2% (20.0 to 19.2 uV, against a 160 uV limit) and the wake at ss_cold by
0.8%, inside the 5% that the settling rows can bear.

Distortion at 10 kHz
--------------------

``make distortion`` runs the model bench with ``--sine``: it fits the model at the corner, runs a
10 kHz sine over the whole output range (vin 0.45 V plus and minus 0.2 V through 2 kohm, gain 2
into 4 pF) through it for one period to settle and 16 periods on a 50 ns grid, and as its check
runs the same deck on the transistors, with the extracted core, for one period and then 4 periods.
romad_model/spectrum.py takes THD (harmonics 2 to 9), SFDR and the second and third harmonics from
an FFT of each coherent record. It was run at tt and at fs, 1.62 V, 85 C on the sources of commit
15e4a30 (README, Distortion, has the table): THD -89.9 dB on the model and -93.2 dB on the
transistors at tt, -87.2 and -87.5 dB at fs, 1.62 V, 85 C. The model's THD at ss_cold and ff_hot
(-84.7 and -93.5 dB) is from the CI run of the same commit, with no transistor record there. On
the sources of commit f136807, before the margins, the same target gave -90.0 / -93.2 dB at tt
and -79.7 / -79.8 dB at fs, 1.62 V, 85 C.

Before the balance (sources of commit b54ff6b) the same target gave -80.1 / -80.3 dB at tt,
-87.4 / -91.4 dB at ss_cold, -65.5 / -65.5 dB at ff_hot and -45.8 / -45.7 dB at fs, 1.62 V,
85 C, the second harmonic dominating and set by the offset's dependence on the input level. The
transistor record was checked against the simulator's own floor on the sources of commit 2c9dd86:
the same stimulus, step and tolerances through an ideal gain of 2 read -220 dB, and reltol 1e-5 or
1e-7 or a 20 ns step moved the transistor figures by under 0.01 dB.
