Runs outside CI
===============

These runs take longer than CI should, or answer a question once. Each is a make target, and the
figures below are from its last run, on the sources named with it.

Mismatch, 300 samples
---------------------

``make mismatch`` runs the production trim on 300 fixed-seed mismatch samples at tt, with the
extracted core. It was run on the sources of the commit that added the release timer's 288 fF,
and gave the same figures to the last digit as on the sources of the wake repairs before it. The
30-sample column is the CI run on the same sources.

.. list-table::
   :header-rows: 1

   * - figure
     - 30 samples (CI)
     - 300 samples
     - limit
   * - untrimmed offset sigma (mV)
     - 0.83
     - 0.87
     - at most 2.5
   * - trimmed offset, extremes (uV)
     - -163 to 175
     - -175 to 188
     - -300 to 300
   * - trim range, smaller sign (mV)
     - 10.68 to 11.13
     - 10.63 to 11.20 (sigma 0.9%)
     - at least 9
   * - trimmed drift, extremes (uV/C)
     - -10.1 to 2.6
     - -12.2 to 4.7 (276 outside)
     - -3 to 3 (stretch)

The lowest range of 300 samples still clears 9 mV by 1.6 mV. The drift is the stretch row that
stays missed (Design failures, Trimmed drift).

Solver tolerance
----------------

``make accuracy`` runs the settle, function and wake decks again with reltol 1e-6 instead of 1e-5,
with the extracted core, on the sources of the release timer's 288 fF. The reltol 1e-5 column is
the CI run of the same sources.

.. list-table::
   :header-rows: 1

   * - figure
     - corner
     - reltol 1e-5
     - reltol 1e-6
   * - settle_ns
     - tt, ss_cold, ff_hot
     - 258.63, 283.22, 209.57
     - 258.62, 283.21, 209.56
   * - function error_uv
     - tt, ss_cold, ff_hot
     - 6.029, 11.522, 4.997
     - 6.033, 11.524, 4.991
   * - wake_ns
     - tt, ss_cold, ff_hot
     - 882.77, 1207.79, 655.38
     - 882.78, 1207.8, 655.4

Every figure moves by less than 0.2%, far inside the 5% that the settling rows can bear.
