Runs outside CI
===============

These runs take longer than CI should, or answer a question once. Each is a make target, and the
figures below are from its last run, on the sources named with it.

Mismatch, 300 samples
---------------------

``make mismatch`` runs the production trim on 300 fixed-seed mismatch samples at tt, with the
extracted core. It was last run on the sources of commit 964b008, with the reviewed well replica
in romad_pd, in about 1.5 minutes on 8 cores. The 30-sample column is the ``make check`` run of the
same sources. The run before the well replica (the sources of the release timer's 288 fF) gave a
sigma of 0.87 mV, trimmed offsets of -175 to 188 uV, ranges of 10.63 to 11.20 mV and drifts of
-12.2 to 4.7 uV/C.

.. list-table::
   :header-rows: 1

   * - figure
     - 30 samples (make check)
     - 300 samples
     - limit
   * - untrimmed offset sigma (mV)
     - 0.85
     - 0.89
     - at most 2.5
   * - trimmed offset, extremes (uV)
     - -168 to 161
     - -181 to 182
     - -300 to 300
   * - trim range, smaller sign (mV)
     - 10.68 to 11.13
     - 10.64 to 11.20 (sigma 0.9%)
     - at least 9
   * - trimmed drift, extremes (uV/C)
     - -10.1 to 3.4
     - -12.5 to 5.9 (285 outside)
     - -3 to 3 (stretch)

The lowest range of 300 samples still clears 9 mV by 1.6 mV. The drift is the stretch row that
stays missed (Design failures, Trimmed drift).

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

``make distortion`` runs a 10 kHz sine over the whole output range (vin 0.45 V plus and minus
0.2 V through 2 kohm, gain 2 into 4 pF) at tt, ss_cold and ff_hot. The model bench fits the model
at the corner and then runs the sine through it for one period to settle and 16 periods on a 50 ns
grid. As its check, the same bench runs the same deck on the transistors, with the extracted core,
for one period and then 4 periods. romad_model/spectrum.py takes THD (harmonics 2 to 9), SFDR and the second and
third harmonics from an FFT of each coherent record. The run was made on the sources of commit
964b008, and repeated with the same figures to the last digit after the transistor record moved
from a deck of its own into the model bench.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - THD, model (dB)
     - -80.3
     - -87.4
     - -65.9
   * - THD, transistors (dB)
     - -80.3
     - -91.4
     - -65.5
   * - SFDR, model / transistors (dB)
     - 80.3 / 80.5
     - 87.4 / 91.6
     - 65.9 / 66.0
   * - second harmonic, model / transistors (dB)
     - -80.3 / -80.5
     - -87.4 / -91.6
     - -65.9 / -66.0
   * - third harmonic, model / transistors (dB)
     - -117.2 / -92.8
     - -109.0 / -105.9
     - -116.3 / -76.0

The model's THD is within 0.4 dB of the transistors' at tt and ff_hot and 4.0 dB above it at
ss_cold. Both are set by the second harmonic. The model holds only quadratics in the input and
output levels, so its third harmonic lies 3 to 40 dB under the transistors' and does not count in
either THD. Setting one pair of the model's coefficients to zero at a time shows where the second
harmonic comes from (same card and stimulus, ngspice alone):

.. list-table::
   :header-rows: 1

   * - model THD (dB)
     - tt
     - ff_hot
   * - as fitted
     - -80.3
     - -65.9
   * - gm1 flat against the input level
     - -81.0
     - -66.0
   * - gain flat against the output level
     - -80.3
     - -65.9
   * - offset flat against the input level
     - -93.2
     - -97.7

The offset's dependence on the input level dominates: at ff_hot it bows by about 200 uV over the
input range (vos_k2 = -5.0 mV/V2), so the driver's linearity at the hot corner is set by its
common-mode rejection, not by the gain. The transistor record was checked against the simulator's
own floor on the sources of commit 2c9dd86, before the well replica: the same stimulus, step and
tolerances through an ideal gain of 2 read -220 dB, and reltol 1e-5 or 1e-7 or a 20 ns step moved
the transistor figures by under 0.01 dB.
