Runs outside CI
===============

These runs take longer than CI should, or answer a question once. Each is a make target, and the
figures below are from its last run on the schematic, on the sources of the commit that added them.

Mismatch, 300 samples
---------------------

``make mismatch`` runs the production trim on 300 fixed-seed mismatch samples at tt.

.. list-table::
   :header-rows: 1

   * - figure
     - 30 samples (CI)
     - 300 samples
     - limit
   * - untrimmed offset sigma (mV)
     - 1.20
     - 1.05
     - at most 2.5
   * - trimmed offset, extremes (uV)
     - -170 to 159
     - -181 to 185
     - -300 to 300
   * - trim range, smaller sign (mV)
     - 11.11 to 11.33
     - 10.91 to 11.50 (sigma 0.87%)
     - at least 9
   * - trimmed drift, extremes (uV/C)
     - -5.9 to 4.8
     - -7.8 to 7.2
     - -3 to 3 (stretch)

The trim range sigma of 0.87% is well inside the 2% budget, and the lowest of 300 samples still
clears 9 mV by 1.9 mV.

Solver tolerance
----------------

``make accuracy`` runs the settle, function and wake decks again with reltol 1e-6 instead of 1e-5.

.. list-table::
   :header-rows: 1

   * - figure
     - corner
     - reltol 1e-5
     - reltol 1e-6
   * - settle_ns
     - tt, ss_cold, ff_hot
     - 254.06, 274.42, 207.00
     - 254.06, 274.41, 206.99
   * - function error_uv
     - tt, ss_cold, ff_hot
     - 6.481, 6.082, 4.044
     - 6.477, 6.085, 4.046
   * - wake_ns
     - tt, ss_cold, ff_hot
     - 672.66, 972.02, 536.83
     - 672.67, 972.03, 536.86

Every figure moves by less than 0.1%, far inside the 5% that the settling rows can bear.

Noise
-----

``make noise`` is an estimate from ``.noise`` at tt, mid-scale input, 100 Hz to 1 GHz at vout:
222 uV rms, against a design budget of 200 uV that has no row. One 10 kohm unit of Rg alone gives
33.7 uV, so the kit's res_high_po does make noise in ``.noise``, and the divider's eight units
give about 95 uV of the total.
