Romad datasheet
===============

Romad is the ADC driver hard macro for the 12-bit SAR converter of a SKY130 microcontroller. It
is a two-stage Miller op-amp in a resistive non-inverting gain of 2, so the 0.25 to 0.65 V input
becomes a 0.5 to 1.3 V output on the converter's 4 pF sampling capacitor. The first stage is a
pfet_01v8_lvt pair on an nfet_01v8_lvt mirror, and a 6-bit sign-magnitude current DAC in the mirror
trims the offset at production. Cc is in series with a res_high_po nulling resistor Rz, and a
constant-gm bias makes 1/gm5 track Rz, so the compensation zero stays in the left half-plane at
every corner. Between conversion bursts the driver sleeps in power-down, and after pd falls a
timer charged from the bias releases the output once the bias is close to its final current.

Every block is drawn by its own script, and every figure below was simulated with the netlists
extracted from those drawings.

.. image:: romad_leaves.png
   :width: 640

The five drawn leaves, rendered from their GDS by ``make picture``: romad_core (75.7 by 83.4 um),
romad_stage2 (93.6 by 81.4 um), romad_bias (69.7 by 26.3 um), romad_pd (76.2 by 79.2 um) and
romad_fb (68.3 by 21.9 um).

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - vdd
     - supply
     - analog supply
   * - vss
     - ground
     - analog ground and substrate
   * - vin
     - input
     - non-inverting input
   * - vout
     - output
     - to the converter's sampling switch and 4 pF
   * - pd
     - input, logic on vdd, high at vdd
     - 1 is power-down, and its falling edge starts the wake
   * - trim5
     - input, static logic on vdd, high at vdd
     - sign of the offset correction, 1 raises vout
   * - trim4 to trim0
     - input, static logic on vdd, high at vdd
     - magnitude of the offset correction, trim4 is the MSB

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - condition
     - min
     - typ
     - max
     - unit
   * - supply vdd
     - 1.62
     - 1.8
     - 1.98
     - V
   * - temperature
     - -40
     - 27
     - 85
     - C
   * - input vin
     - 0.25
     -
     - 0.65
     - V
   * - output vout
     - 0.5
     -
     - 1.3
     - V
   * - load on vout
     -
     - 4
     -
     - pF

The benches drive vin through 2 kohm, and pd and the trim pins from vdd. pd and trim5 to trim0
must be driven between vss and vdd by logic on Romad's own supply. With trim5 high below vdd, for
example from a separate 1.8 V logic supply, the trim5 inverter in romad_core conducts and the
power-down current exceeds the specification's 200 nA limit at ff_hot. The three corners of the
table are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot
(ff, 1.98 V, 85 C, resistors and capacitors low).

Electrical characteristics
--------------------------

The table is generated from the values of ``make figures`` (every bench of signoff/romad.toml and
signoff/romad_crossings.toml with the five leaves extracted, the simulations that ``signoff run``
makes in CI) on the sources of commit 5915b48, which the CI run of commit d9426c8 gave again digit
for digit, and of ``signoff run`` on each leaf's own configuration in that CI run. Each row is defined by its ``about`` text in signoff/romad.limits.toml,
signoff/romad.toml and the leaves' configurations.

Min and max are taken over tt, ss_cold and ff_hot, or over the mismatch samples where a row has
them. Typ is the tt figure, or for a row with samples the median of the samples. The worst crossing
is the figure nearest its limit over the crossings below. E marks a row whose run simulated the
netlists extracted from the drawn leaves; S would mark a row run on schematics alone, and none is.
The run column names the configuration, the bench and the corners.

.. include:: datasheet_rows.rst

Two rows are not met. The noise row, a project row, misses at ff_hot after four recorded attempts
(Design failures, Output noise over its budget and Output noise, fourth attempt), and the stretch
row for the trimmed offset drift misses after four recorded attempts (Design failures, Trimmed
drift). Both stand in signoff/pending, with the stretch row that prints the noise at the
crossings. The PSRR stretch row, taken at the worst of vin 0.25, 0.45 and 0.65 V, is met at the
three corners and at every crossing since the first stage was balanced and the well replica
matched to the new pair's well (40.3 dB at worst, ss, 1.62 V, -40 C, low passives).

The project's rows phase_margin_budget (58 deg) and settle_time_budget (360 ns) keep room over the
specification's phase margin and settling for the wiring between the blocks, which the macro
adds, and overload_recovery holds the recovery from an input at vss or vdd, stepped back to mid-scale after
2 us, to one acquisition (400 ns). All three are met at every corner and crossing.

Crossings
---------

The crossings are corners of the specification's ranges that no table corner reaches: skewed
process at the hot end with the low supply, and resistors and capacitors at one end against
transistors at the other. They run the rows that those conditions can break (loop, settling, trim
range, function, wake, bias start, PSRR, linearity and first-stage headroom) in
signoff/romad_crossings.toml, and print the output noise without judging it. Their worst figures
are also in the worst crossing column above.

.. include:: datasheet_crossings.rst

DC linearity and distortion
---------------------------

The converter sees the driver's transfer curve as it is, so we judge its shape by the distance of
vout from the straight line through its two end points, vin 0.25 V and 0.65 V. Offset and gain
error do not enter this figure, because the line passes through both ends. The inl bench
(benches/inl.sp) holds vin at 41 levels 10 mV apart after a pd release and averages vout over the
last 100 ns of each 1 us level. Distortion is the THD of a 10 kHz sine over the whole output
range on the Verilog-A model (model.thd_db), and Behavioural model and distortion below has the
transistor check.

Most of the bow comes from the first stage. When the mirror's diode side x sits well above o1, the
inn device, whose drain is x, is left short of V_SD. The core bench prints x_minus_o1_mv (x above
o1 at mid-scale), and its rows judge the least V_SD of the four pair devices (pair_headroom) and
the V_SD of the tail at vin 0.65 V (tail_headroom).
signoff/romad_core.toml judges the pair on the core alone against a looser limit, and its row is
listed as pair_headroom (romad_core).

The table is generated by ``make datasheet`` from the same run as the tables above, with the worst
crossing from signoff/romad_crossings.toml. A figure of this section that no row judges is named
under the table.

.. include:: datasheet_linearity.rst

.. image:: plots/inl.png

vout minus its end-point line against vin at tt, ss_cold and ff_hot (upper panel) and at the
fs_hot_low crossing (lower panel), with the limit shaded. The runs are ``signoff sim
signoff/romad.toml inl --corner C -j 1 --out build/plots/inl_C`` for C = tt, ss_cold and ff_hot and
``signoff sim signoff/romad_crossings.toml inl --corner fs_hot_low -j 1 --out
build/plots/inl_fs_hot_low`` (``make plots``), on the sources of commit 5915b48 with every leaf
extracted. fs_hot_low is the crossing where the transfer bowed most before the first stage was
balanced (24.2 uV now); the worst crossing is now ss, 1.62 V, -40 C, low passives (29.1 uV).

The first stage is balanced (x within 24 mV of o1 at every corner and crossing), so both
pair devices keep their V_SD over the input range. Before the balance the same bench gave 447 uV
at ff_hot and 4578 uV at fs_hot_low (Runs outside CI, Balance of the first stage).

Wake sequence
-------------

While pd is high the bias is parked, x, o1 and vout are emptied to vss, and the supply draws
leakage only (row pd_current). When pd falls the bias starts, and the clamps hold x and vout at
vss and o1 at the gate voltage of M5 until the release timer fires. The clamps then let go
together, and vout rises once to its final value. The converter must not sample before 2 us after
pd falls.

The times below are from the wake bench of the same run (make figures, sources of commit
5915b48), with the bias current taken from the voltage on Rs.

.. list-table::
   :header-rows: 1

   * - event after pd falls
     - tt (ns)
     - ss_cold (ns)
     - ff_hot (ns)
   * - bias within 5% of its final current
     - 674
     - 941
     - 522
   * - release of the clamps on x, o1 and vout
     - 813
     - 1094
     - 639
   * - vout within 160 uV of final, vin 0.25 V
     - 1082
     - 1479
     - 924
   * - vout within 160 uV of final, vin 0.65 V
     - 1193
     - 1574
     - 978
   * - converter may sample
     - 2000
     - 2000
     - 2000

The release timer is the gate of an nfet_01v8 charged by a tenth of the bias unit, so its
capacitance follows the transistors, as the bias's settling does, and not the MIM corner. The
release comes after the bias is within 5% of its final current at every corner and crossing, and
the release no longer moves the bias back out: the o1 precharge source has its own copy of vbp,
which lets go just before its switch opens. signoff/romad_pd.toml holds this on the drawn block
(release row, at most 1600 ns, charged as failed when the bias is not within 5% from the release
on).

A pd pulse of any length discharges the timer and parks the bias, so a new wake always starts from
the same state. The rows park_time, wake_after_pulse and wake_after_rewake (mode bench) give the
park time and the wake after a short pulse and after pd is raised again during a wake.

Offset trim
-----------

The offset is trimmed once at production, at 27 C, with the part awake. The code is signed:
trim5 gives the sign and trim4 to trim0 the magnitude, from 0 to 31.

.. list-table::
   :header-rows: 1

   * - pins
     - meaning
   * - trim5
     - 1 raises vout (positive code), 0 lowers it
   * - trim4 to trim0
     - number of DAC units, trim4 is the MSB
   * - all low
     - code zero, no correction

One code moves the input-referred offset by 316 to 388 uV (neighbouring codes measured in the
search, over the 30 samples), and the full 31 codes by at least 10.50 mV in the weaker sign
(``signoff sim signoff/romad.toml trim --corner tt --samples 30 --out build/plots/trim_tt``, 30
samples, every leaf extracted). The production procedure is the one in Production trim,
How it works:

1. Set code zero and measure vout at vin 0.25 V and 0.65 V. The offset is the input-referred
   intercept of the line through the two points, Vos = vout(0.25) / slope - 0.25 V, with
   slope = (vout(0.65) - vout(0.25)) / 0.4.
2. Set trim5 against the offset. A positive Vos means vout is high, so trim5 = 0.
3. Decide trim4 to trim0 by successive approximation from the MSB, keeping a bit while the
   correction has not yet overshot.
4. Measure the codes one step either side of the result and keep the code with the smallest
   magnitude of Vos.

A part takes 10 to 11 steps. For example, sample 14 of that run, with -0.73 mV at code zero,
tries +16, +8, +4, +2 and +3, and keeps +2 (-12.6 uV), against +3 (+335 uV) and +1 (-378 uV). ``python3 -m
romad_trim`` runs this procedure on one part in ngspice, and signoff runs it as the trim bench on
every mismatch sample, which gives the rows offset_sigma, trimmed_offset and trim_range.

Plots
-----

Each plot names in its bottom line the ``signoff sim`` run that made it, its corner, which leaves
were extracted, and the last commit that changed the simulated sources ("dirty" when the work tree
differed from it).
``make plots`` makes them all again with doc/plots.py.

.. image:: plots/settle.png

The rising 0.8 V step into 4 pF at tt, ss_cold and ff_hot, with the 160 uV band around the final
value in the lower panel.

.. image:: plots/loop.png

Loop gain and phase at tt for vin 0.25 V and 0.65 V, with the unity crossing and its phase margin.

.. image:: plots/wake.png

The wake at tt, pd, vout at both inputs and the bias current (from the voltage on Rs) against time
after pd falls, with the release and the settling times marked.

.. image:: plots/offset_trim.png

The input-referred offset of each of the 30 mismatch samples at code zero and at its trimmed code,
against the 300 uV limit.

.. image:: plots/drift.png

The drift of each trimmed sample from 27 C to -40 C and to 85 C, against the 3 uV/C stretch limit
that most samples miss.

.. image:: plots/noise.png

The output noise density at mid-scale at tt, whose integral to 1 GHz is the noise row's figure.

.. image:: plots/model.png

The settle bench's stimulus through the Verilog-A model and through the transistors at tt, and
their difference. The model settles in 292.4 ns against 268.7 ns (row model_agreement).

Behavioural model and distortion
--------------------------------

model/romad.va is a model of romad_amp (same ports) for system simulation of the converter, with
the gain, both poles, the compensation zero, tanh slew, the output current of M6, the offset
against input level and trim code, and pd as a continuous input. ``make model`` compiles it for
ngspice with OpenVAF. Its parameters are fitted at each corner from block runs of the circuit by
the model bench (``python3 -m romad_model``), which writes them as a subcircuit card romad_fit
into its run folder. The README lists the parameters and where each comes from.

A 10 kHz sine over the whole output range at gain 2 into 4 pF gives the following. The model's
figures at the three corners are from ``make figures`` on the sources of commit 5915b48, with every
leaf extracted. The fs_hot_low column and the transistor check at tt are from ``make distortion``
(Runs outside CI) on the sources of commit 15e4a30, with the core alone extracted; that target was
not run again on the drawn leaves. The model runs 16 periods, the transistors 4 as its check.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - fs_hot_low
   * - THD, model (dB)
     - -89.6
     - -84.4
     - -93.2
     - -87.2
   * - THD, transistors (dB)
     - -93.2
     -
     -
     - -87.5
   * - SFDR, transistors (dB)
     - 93.3
     -
     -
     - 87.7

The second harmonic dominates. It comes from what is left of the offset's dependence on the input
level, at most 29 uV of bow at any crossing, so the driver holds better than 12-bit distortion
(-74 dB) at every corner and at that crossing.
