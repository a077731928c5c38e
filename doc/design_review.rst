Design review
=============

The plan was read against the specification by reviewers who had no part in it, and a second
reading added four cases. Each finding below gives the failing case, its severity, what the design
does about it and the test or run that shows it. "Loop bench" and the other bench names are the
decks under benches/; the crossings are the corners of signoff/romad_crossings.toml. All figures
are from the schematic.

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
     - Loop bench prints V_SD and V_DSsat of the pair at both inputs at every corner (ff_hot:
       0.48 V against 0.17 V) and the dc_gain row (71.8 dB at ff_hot). Crossing fs 1.62 V 85 C:
       0.33 V, 67.7 dB.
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
     - Trim bench offset_mv, 30 samples at tt: sigma 1.20 mV. Loop bench prints gm of pair and
       mirror. ``make mismatch``, 300 samples: sigma 1.05 mV.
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
     - ``make noise`` at tt: 222 uV rms at vout from 100 Hz to 1 GHz, over the 200 uV budget. One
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
