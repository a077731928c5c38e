Design failures
===============

Each entry is a failure met while designing Romad, with its cause and the fix that now stands.
Figures come from ``signoff sim`` runs of the named bench at the named corner, on the schematic
until the core was drawn and with the extracted core where that is named.

First-stage gain of a short pair
--------------------------------

The first loop run gave a loaded DC gain of 55.9 dB at tt against 66 dB. The operating point showed
a first-stage gain of only 23 dB: the pfet_01v8_lvt pair at L = 0.6 um had a gds of 14 uS for 15 uA.
The pair went to L = 2 um and the mirror load to L = 3 um, and M5 to L = 1 um at the same current
density, which brought the gain to 69.8 dB (loop bench, tt).

DC gain at the fast-N, slow-P hot corner
----------------------------------------

The crossing fs, 1.62 V, 85 C gave 65.3 dB. V_SD of the inp device is smallest there (0.27 V at
vin 0.25 V), and the pair's gds doubled against tt. Giving the pair more V_SD with a smaller W/L
did not help, because gm fell with it. The pair went to L = 3 um (same 300 um2 a side), and Rf and
Rg went from 20 to 40 kohm so that the divider loads the second stage half as much. The crossing
now gives 67.7 dB (romad_crossings, loop bench).

Settling tail from an oversized Cf
----------------------------------

With the 40 kohm divider, Cf was first raised to 0.8 pF for phase margin. The settle bench then
gave 405 ns at ss_cold and the function bench 180 uV at ss_cold, both over their limits, with no
overshoot. The error decayed with a single 45 ns time constant: a Cf above the pair's gate
capacitance leaves a pole-zero doublet in the feedback factor at Rf Cf, right at the loop
crossover. Cf went to 0.51 pF, about the gate capacitance at inn, which gives 274 ns at ss_cold and
still 58.6 deg of phase margin at ff_hot.

Trim step twice too large
-------------------------

The first trim DAC units (pfet_01v8 W = 0.86 um, L = 5 um on vbp) gave about 0.71 mV a step and
22 mV at full scale, so half a step alone used most of the 300 uV trimmed-offset limit, and code -31
of one sample moved vout 60.1 mV from the code-zero line, which the trim guard refused. The units
went to L = 11 um, which gives 0.36 mV a step and 11.1 to 11.3 mV at full scale over 30 samples.

Start-up branch of the bias
---------------------------

A weak pull-up with a detector drew about 130 nA all the time and took 390 ns to start the bias.
It was replaced by a latch that injects current into vbn until the PMOS mirror runs. With the
injector fed from vbp, the bias stuck at 2.5 uA at ss_cold, because the injector held vbp at vbn
and the latch never saw the mirror current. The injector was then fed from vdd; it drove the bias
past its final current, and the injector that stands is in Start-up overshoot below.

Bias start slowed by the output swing
-------------------------------------

With the whole circuit around it, the bias took 800 ns at ss_cold to come within 5% after a pd
release, against 245 ns on the block bench. The output runs from vss to vdd while the clamps hold
M5 off, and the gate-drain capacitance of the 360 um wide M6 kicks vbp, which halves the bias
current for a while. A 2 pF MIM capacitor from vbp to vdd was tried against the kick and made it
worse (1030 ns at ss_cold, over the 1000 ns limit), because the bias must then charge it as well.
It was taken out again. The figure stood at 800 ns, inside the limit, until the output clamp of
the wake repairs (Output released from vss overshoots) ended the swing.

Output released from vss overshoots
-----------------------------------

With the output clamp of the wake repairs in place but o1 still clamped at vss, the wake bench
gave vout 0.36 V over its final value at vin 0.25 V at tt (0.02 V at 0.65 V). At the release M5
is off until the first stage has charged o1 to its gate voltage, and M6 meanwhile drives the
4 pF alone. o1 is now held until the release at the gate voltage of M5 by a replica of M5 at its
current density, and the overshoot is 0.012 V at 0.25 V and 0.016 V at 0.65 V (wake bench, tt,
extracted core). The clamp on vout
also ends the output swing of the entry above: vout no longer runs to vdd while the bias wakes.

Start-up overshoot
------------------

The start-up latch's injector fed vbn from vdd through a fixed device, so the bias ran 113% over
its final current at tt after a pd release (wake and start benches, the bias as it stood before
the wake repairs). The injector is now a small pfet_01v8 from kp, the supply node of the kick
gate, which run turns off, and a weak pull on vbp carries vbp through the range where the PMOS
mirror is off: 0.1% on the start bench and 0% on the wake bench at tt.

The first CI run of the overshoot rows then failed at the crossing ff, 1.98 V, -40 C with high
resistors: 23.7% on both benches. There the final current is least and the injector (a pfet_01v8
W = 0.42, L = 1) strongest, and the latch lets go about 130 ns after the bias has passed 90%.
Doubling the latch's mirror moved that by only 8 ns. The injector went to L = 2, which gives 14.4%
there, and costs 60 ns of bias start at ss_cold (662 ns) and 90 ns at ss, 1.62 V, 85 C (690 ns),
start and wake benches. A longer vbp pull as well (L = 12) gave 9.7%, but the bias took 300 ns
more to reach 90% at ss_cold (a diagnostic copy of the wake deck).

Release before the bias has settled
-----------------------------------

The weaker injector left the bias slowest at ss, 1.62 V, 85 C with low resistors, where its final
current is largest. The release timer let go with the bias at 92% of its final current, and vbp
then moved 20.03 mV as the bias settled, over the project's 20 mV row (second CI run, crossings,
wake bench). The timer capacitor went from 242 to 288 fF: 15.6 mV there, and the wake at ss_cold
from 1155 to 1208 ns (wake bench).

Short pd pulse with a strong vbn park switch
--------------------------------------------

With the vbn park switch at W = 1, L = 0.5, a 5 ns pd pulse on an awake driver emptied vbn faster
than vbp rose, vbp stayed low enough to hold the start-up latch's run node, and the wake after the
pulse took 1263 ns at ss_cold. With W = 0.42, L = 4 it takes 757 ns (a copy of the mode bench with
a 5 ns pulse, ss_cold, extracted core).

Output noise over its budget
----------------------------

The noise bench gave 222 uV rms at tt and 279 uV at ff_hot against the project's 200 uV row. The
device shares from the same deck showed the mirror load as the largest part (44% at tt), ahead of
the divider (19%) and the pair (15%): the weak-inversion mirror had a gm of 245 uS against 177 uS
for the pair. Three attempts were made, each judged first by the DC gain at fs, 1.62 V, 85 C, where
the pair is shortest of headroom.

1. Each mirror device got a 5 kohm res_high_po source resistor (37 mV at tt) and went from W = 40
   to W = 20 um. The noise fell to 193 uV at tt and 237 uV at ff_hot, the gain at the crossing rose
   from 67.7 to 69.3 dB because the mirror's output resistance went up, and the phase margin rose by
   2 deg. A 10 kohm resistor gave 182 and 221 uV but took V_SD of the inn device at the crossing to
   0.11 V and the gain to 65.9 dB, and the wider W = 40 mirror put its doublet near the crossover
   (52.2 deg at ff_hot). This attempt is kept.
2. Rf and Rg from 40 to 20 kohm on top of attempt 1: 183 uV at tt, 223 uV at ff_hot, but the gain
   at the crossing fell to 67.8 dB, under the 68 dB the review asks for, and 301 ns of settling at
   ss_cold. Stage 2 could not recover the gain without a longer, slower M5. Taken back.
3. Tail current from 30 to 45 uA with Cc from 2 to 3 pF on top of attempt 1, so that gm1 rises and
   the crossover holds: 168 uV at tt and 205 uV at ff_hot, 68.6 dB at the crossing, but settling
   at tt rose from 203 to 270 ns, the supply by 15 uA and Cc's area by half, and the trim units
   would have to grow with gm1. With Cc at 2.45 pF the settling was 251 ns and the noise 225 uV at
   ff_hot, and tail 50 uA with Cc 2.6 pF gave 223 uV. Taken back.

The noise stays over 200 uV at ff_hot only (237 uV), where kT and the loop bandwidth are highest,
and the row is listed as pending with that figure. What is left scales with the loop bandwidth,
which the settling row needs.

Trimmed drift
-------------

The trimmed drift is a stretch row (3 uV/C). The first circuit gave -5.9 to 4.8 uV/C over the 30
samples at tt, because the units sit on vbp: the step is I_unit/gm1, and with a near-weak-inversion
pair that is proportional to absolute temperature. The degenerated mirror of the noise fix made it
-13.4 to 5.5 uV/C. Its diode side sits 91.5 mV above o1 at tt (72.5 mV at -40 C, 109.7 mV at
85 C), from the 38 mV of degeneration and a mirror current density five times that of M5, and
through the drain conductance of the pair and mirror that gives every part about -0.9 mV of
systematic offset, drifting by -4.3 uV/C cold and -7.5 uV/C hot. A trim step of any temperature
coefficient scales with the code, so it cannot cancel a drift that every part shares. Three attempts
were made in copies of romad_core, each run with the trim bench over 30 samples at tt.

1. A unit current of V/R, the K7 correction: R is 30 res_high_po segments of the width of Rs, V is
   V_SG of an lvt pfet (W = 2, L = 6) held across R by a follower loop, and the current reaches a
   16-unit diode bank through a 5:3 NMOS mirror. The step then moves by 1 to 3% from 27 C to either
   end, against -19% and +14% before, and the spread of drift across the samples fell from 19 to
   4 uV/C. But the step no longer hides the mirror's shared drift, and every sample misses: -9.8 to
   -6.1 uV/C. Range 9.86 mV at least, step 0.33 mV, 3 uA more supply.
2. Attempt 1 with a pedestal of seven vbp units feeding x at every code, a PTAT offset of about
   +2.5 mV against the mirror's drift: 1.8 to 3.7 uV/C, 6 samples outside. The mirror's drift is
   twice as steep hot as cold, and a PTAT pedestal is straight, so the cold end overshoots.
3. Six pedestal units, 32 resistor segments and an L = 8 um V_SG device: -2.9 to 2.5 uV/C on the
   30 samples, none outside. The same attempt on the leaf netlists as they stood when it started
   (which changes the mismatch draws) gave -3.4 to 2.5 uV/C, one sample outside. Its follower loop
   rang at 5 MHz until a 0.25 pF MIM damped it, it needs 31 dummy devices on vbp to keep the load
   that the settling relies on, the range sigma rose to 2.8% against the 2% budget, the function
   error at tt went from 3 to 9 uV and the supply by 4.3 uA.

None of the three was taken into the product. The third meets the row on one set of draws and
misses it on another, it cancels a systematic drift with a pedestal that was balanced at tt only,
and it costs the range budget. The root cause is the gap between x and o1, and a mirror that closes
it costs the DC gain margin: W = 60, L = 1 with a 2.9 kohm degeneration brings
the gap to 2 mV but the gain at fs, 1.62 V, 85 C to 66.1 dB, and W = 40, L = 1.5 leaves 40 mV and
67.8 dB. The row stays listed as pending with the figure of the circuit as built.

A fourth attempt came with the balance of the first stage (Balance of the first stage below),
which removes the drift that every part shared. On the extracted core the 30 samples give -5.0 to
4.0 uV/C, 9 outside, against -10.1 to 3.4 uV/C and 28 outside before (CI run). What remains is the
step's own proportionality to absolute temperature, of either sign with the trim code, which the
V/R unit of attempt 1 would address. The balance cost the range 0.16 mV at its lowest (10.52 mV)
and left the supply current at 228 uA. The row stays listed as pending.

PSRR at 1 MHz
-------------

The stretch row asks for 40 dB of input-referred supply rejection at 1 MHz, and the circuit gave
26.8 dB at tt, 25.2 dB at ss_cold and 28.6 dB at ff_hot (psrr bench). A diagnostic copy of the
psrr deck gave each block its own supply, with vbp held to it by an ideal source. Of the 91.4 mV/V
that reaches the output at tt, 91.3 mV/V comes from the n-well of the input pair, which sits on
vdd. The pair's gate and well capacitance carry the supply into inn, where the 20 kohm of Rf and Rg
in parallel turn it into an input error, while inp sees only the 2 kohm of its source. vbp follows
vdd to within 2.3% at 1 MHz, and its error reaches the output through the tail and through M6 with
about 5 mV/V each, in nearly opposite phase. The well and the divider are fixed, so the error has
to be cancelled rather than removed. Three attempts were made, in copies of the leaf cells, each
run at the three corners.

1. A 2 pF MIM capacitor from vbp to vdd in the bias left the rejection within 0.02 dB (26.8, 25.2
   and 28.6 dB), since vbp is not the path. The bias start took 1043 ns at ss_cold (start bench),
   over the 1000 ns limit, as in Bias start slowed by the output swing, and the wake took 1549 ns
   there. Taken back.
2. A MIM capacitor from vdd to x in romad_pd. A current into the diode side of the mirror is taken
   out of o1, against the well's error. 1.44 pF alone gave 45.1, 42.2 and 47.6 dB, but it loads x
   and lowers the mirror doublet: the phase margin fell to 52.6 deg at ff_hot (loop bench) and the
   noise rose to 200.0 uV at tt. With 20 kohm of res_high_po in series it gave 50.0, 46.8 and
   51.0 dB and 57.8 deg at ff_hot, but the settling rose to 317, 385 and 238 ns (settle bench) from
   a doublet at the loop crossover, and series resistors from 5 to 40 kohm gave 371 to 485 ns at
   ss_cold. Taken back.
3. The same capacitor on the source s of a common-gate pfet_01v8 (W = 20, L = 0.5 um) whose drain
   is x. An lvt source on vbp feeds it about 2.7 uA at tt, and a second one feeds o1 the same
   current so that the mirror stays balanced. x then sees only a drain. The rejection at
   mid-scale was 55.7, 53.9 and 53.0 dB, and at least 42.2 dB on the crossings (sf, 1.62 V, 85 C). The phase margin
   rises by under 1 deg and the settling grows by at most 8 ns. The DC gain falls by up to 0.5 dB,
   to 68.7 dB at fs, 1.62 V, 85 C. The sources are lvt at L = 16 um, because sources at the bias
   unit's density (pfet_01v8, W = 4, L = 1 um) took the noise at tt to 199.3 uV. The common-gate
   device's gate was taken from pd, because on vss it let the capacitor drain into x while pd was
   high, and the park took 87 ns at tt against 42 ns. This attempt is kept, as changed below.

As first kept, the attempt cost 5.4 uA of supply, 1.2 uV of noise at tt, 2 mV more vbp step
(17.5 mV at ss, 1.62 V, 85 C, low resistors), up to 114 ns more bias start (777 ns at ss, 1.62 V,
85 C) and up to 374 ns more wake (1417 ns at sf, 1.62 V, 85 C). The wake cost was traced with a
copy of the wake deck that probes s: while pd is high the leakage of the common-gate device's well
pulls s down, to 30 mV at sf, 1.62 V, 85 C against 0.95 V at tt, and after the release the 2.7 uA
source takes 1244 ns to bring it back to 0.86 V. Until then x misses the current that o1 receives,
and vout settles with it.

A review of the attempt (Design review, Review of the well replica) then showed three faults, and
the replica was changed again:

* The common-gate device took its gate from the pd pin, which is conducting while awake, so a
  signal on pd reached vout through the replica capacitor: the pd-pin rejection at 1 MHz fell from
  96 to 27 dB at tt. Its gate is now pdi, pd buffered by a second inverter on pdb inside romad_pd:
  95.5, 94.9 and 95.9 dB (psrr bench, which prints it now).
* The o1 source worked at a V_SD of vdd - o1 and the x source at vdd - s, so their currents
  differed and followed the supply apart. The supply reached the output at -50.9 dB at 1 kHz at
  ss_cold, against -76.7 dB before the replica. The o1 source now feeds o1 through a copy of the
  common-gate device: -91.3, -98.3 and -74.0 dB at mid-scale at tt, ss_cold and ff_hot.
* The psrr deck ran at mid-scale only. It now takes the worst of vin 0.25, 0.45 and 0.65 V, and at
  fs, 1.62 V, 85 C with vin 0.25 V the rejection is 37.5 dB, where the inp device is short of
  headroom and the supply reaches the output at -37 dB already at 1 kHz (27.5 dB there before the
  replica). That crossing misses the stretch row, and it stays in signoff/pending.

The copy of the common-gate device also carries a copy of the capacitor, from s2 to vss, so that
after a long power-down s and s2 recharge alike and x and o1 stay matched while they do. The wake
at sf, 1.62 V, 85 C went from 1417 to 1290 ns (wake bench, crossings). The replica as it stands
gives 55.5, 53.0 and 52.1 dB at tt, ss_cold and ff_hot, at the worst end of the input range, and
costs 5.3 uA of supply, 1.5 uV of noise at tt, two 1.44 pF MIM capacitors (about 1440 um2) and
up to 247 ns of wake (1290 ns against 1043 ns at sf, 1.62 V, 85 C). A 10% error of the replica
capacitor against the well leaves about 46 dB at tt (review runs), so a change of the core's layout
must be followed by a psrr run at the corners and crossings.

Gain against output level, from the closed-loop sweep
------------------------------------------------------

The model bench first took the open-loop gain at each output level from a closed-loop DC sweep of
vin, as the slope of the output against the input difference. That gave a gain of 93,000 at mid
scale and a negative one at the low end (model bench, tt), because the input difference moves
with the common-mode level as well as with the output. Over the input range the finite gain adds
about 118 uV to the input difference, and the offset's move with the input level, about -110 uV,
cancels most of it. The bench now holds inp
at mid-scale and moves the output with a DC source between the divider and inn, so the sweep
shows the gain alone (76.3, 76.6 and 76.4 dB at 0.5, 0.9 and 1.3 V out, tt), and what the
closed-loop sweep holds beyond it is kept as the offset against input level.

DC sweep of the transfer falls onto the dead bias
-------------------------------------------------

The linearity bench was first a DC sweep of vin, with its first point found by a transient from
zero (ngspice's optran) so that the bias could not start at its zero-current solution. Under the
signoff start-up file the sweep lost convergence at its third point, fell back on gmin and source
stepping and landed on the dead bias (vout 0 V from vin 0.27 V on, tt). Forcing the transient at
every point took 90 s a corner and moved the result with the transient's length (79.3 and 79.5 uV
at tt). The bench now holds 41 levels in one transient after a pd release, 1 us each, and reads
each over the last 100 ns of its hold: 79.6 uV at tt against 79.5 uV from the DC sweep when it
converges, and the same to 0.01 uV with 2 us holds.

Balance of the first stage
--------------------------

The mirror's diode side x sat 95 to 145 mV above o1 at every corner and crossing (core bench,
extracted core, commit 7a411f2): the mirror ran at five times M5's current density and carried
37 mV on its degeneration. At fs, 1.62 V, 85 C that left the inn device 0.198 V of V_SD at vin
0.25 V, and vout bowed 4578 uV from its end-point line there (447 uV at ff_hot, inl bench). Each
attempt below was run in a copy of the cells on the schematic with the core, loop, noise, settle
and inl benches at tt, ss_cold, ff_hot, fs, 1.62 V, 85 C and ss, 1.62 V, 85 C with low passives,
and judged first by the DC gain at fs, 1.62 V, 85 C (68.9 dB on the schematic before).

1. The mirror at lower density with little degeneration, L = 3 um (W = 60 to 80 um a device, 0.5
   to 1 kohm). x came within -8 to 10 mV of o1 at tt and ff_hot and the bow at fs, 1.62 V, 85 C fell
   to 18 to 91 uV. But without its degeneration the mirror's output resistance fell, and the DC gain
   there with it, to 67.3 to 67.4 dB, and the gate capacitance at x took the phase margin at ss,
   1.62 V, 85 C, low passives to 53.7 to 56.0 deg. Stage 2 scaled by 22/18 (M5, M6 and six Rz
   units) gave back 1 deg and 0.3 dB, and the noise at tt rose to 231 uV, the mirror's share from
   104 to 140 uV. Taken back.
2. The 5 kohm degeneration kept, for the noise, and the density lowered further. At L = 3 um the
   mirror needs W = 172 um for balance: 8 and 14 mV at tt and ff_hot, 68.8 dB, but 46.7 deg and
   218 uV of noise at tt, the loop now peaking. Shorter mirrors with a pair at W/L = 12.5 (same L,
   smaller area), whose lower capacitance gives phase back: W = 86 to 100 um at L = 1.5 um gave
   58 to 62 deg and 193 to 198 uV but 67.0 dB, and W = 99 um at L = 1 um held x within 19 to 23 mV
   at every corner with 59 to 64 deg and 191 to 194 uV, but 66.1 to 66.5 dB. A pair at L = 4 um
   for less drain conductance cost 5 to 10 deg. Taken back for the gain.
3. Attempt 2's mirror at L = 1.5 um, with M5, M1, M2 and the o1 precharge replica moved together
   to L = 1.5 um at their density. That halves gds5 and lowers o1 by about 15 mV, for 1.5 dB at the
   crossing, and costs 4.5 deg and about 15 uV of noise (M5 and the bias). Cc went from 2 to
   2.4 pF, which gives the phase and the noise back and costs settling. With the mirror at
   W = 180 um (a sixth of M5's density) x is 6 to 14 mV above o1 at every corner and crossing, the
   bow is at most 38 uV, the gain at the crossing 68.3 dB, the phase margin at least 57.7 deg and
   the noise 194.8 uV at tt (schematic). Settling went from 211 to 292 ns to 285 to 339 ns, the
   wake from at most 1290 to at most 1446 ns (sf, 1.62 V, 85 C), and the park from at most 59 to
   72 ns. This attempt is kept; the trim units went from L = 11 to 12 um with gm1, which fell by
   10%, so that the step stays 0.36 mV.

The well replica in romad_pd had been matched to the old pair's well, and with the smaller pair
the rejection at 1 MHz fell to 31 to 38 dB (psrr bench, schematic). Its two capacitors were swept
from 15 to 26.8 um a side: 21 um (0.88 pF) gives 55.8, 46.7 and 61.2 dB at tt, ss_cold and ff_hot
and 45.6 dB at fs, 1.62 V, 85 C on the schematic.

Output noise, fourth attempt
----------------------------

On the balanced core the noise was 194.0, 157.0 and 233.7 uV at tt, ss_cold and ff_hot
(schematic). The tail went from 30 to 40 uA with Cc from 2.4 to 3.0 pF and the mirror widened to
W = 240 um for the same balance: 68.5 dB at fs, 1.62 V, 85 C, 180.8 uV at tt but 218.4 uV at
ff_hot, with the settling at ss_cold at 382 ns against the 400 ns limit and 10 uA more supply.
With Cc at 2.85 pF the settling was 364 ns and the noise 232.1 uV at ff_hot. Taken back, and the
row stays missed at ff_hot only.

Phase margin and settling with room for the wiring
--------------------------------------------------

After the balance the phase margin fell to 55.3 deg at ss, 1.62 V, -40 C with low passives, where
Rz gm5 at vin 0.65 V also missed its row (1.094 against 1.097), and the settling took 376 ns at
ss, 1.62 V, 85 C with high passives (loop and settle benches, extracted core, commit 8cbaeba).
Low resistors raise every current and gm1 while the second pole stays held by M5's 7.9 pF of gate
at o1, and the mirror's doublet (its pole at x near 12 to 14 MHz) costs about 13 deg at the
crossover. The budgets are 58 deg and 360 ns at every corner and crossing. Each attempt was run
with the loop and settle benches at the corners and crossings where each is least, on the
extracted core unless the schematic is named.

1. More current through the same M5: M6 from 18 to 24 units (240 uA), M1, M2 and the o1 replica
   narrowed to M5's new density (W = 49.5 and 99 um), Rz re-divided as 13 parallel strings of two
   units (265 ohm) so that Rz gm5 stays a count, and Cc 2.45 pF. gm5 rises while the gate
   capacitance stays: 58.5 deg at worst (ss, 1.62 V, -40 C, low passives), 357 ns at worst
   (ss, 1.62 V, 85 C, high passives), 68.42 dB at fs, 1.62 V, 85 C and both Rz gm5 rows met, for
   292 uA at tt. The budgets are met with nothing left for the wiring. Kept as the base of the
   next two.
2. The feedback factor. Cf from 0.51 to 0.6 pF, a little above the pair's gate capacitance at inn,
   puts a lead in the feedback factor: 60.2 deg and 337 ns. At 0.7 pF it gave 61.7 deg but a slow
   Rf Cf tail where the passives run high (385 ns at ss, 1.62 V, 85 C and 384 ns at tt, high
   passives, with no overshoot). Cc at 2.6 pF alone gave 59.8 deg and 364 ns. Cf 0.6 pF with Cc
   2.5 pF gave 60.7 deg and 338 ns, and is kept.
3. The mirror's doublet. At L = 1 um with the same W (schematic), +3.4 deg, but the DC gain fell
   to 67.6 dB at fs, 1.62 V, 85 C, under the 68 dB row. At L = 1.5 um and W = 120 um (schematic),
   +3 deg and 0.1 dB more gain, but x rose to 27.8 mV above o1 at ff, 1.98 V, -40 C, high passives
   and the bow at fs, 1.62 V, 85 C to 92.5 uV. W = 150 um gave +1.5 deg with x 25.5 mV above o1
   there (extracted). W = 160 um is kept: 61.6 deg at worst, 323 ns at worst, 68.46 dB, x 0 to
   23 mV above o1 and the bow at most 29 uV at every corner and crossing.

The higher density of M5 lifted o1 by about 10 mV and brought x to 4 mV above o1 at tt. The
narrower mirror of attempt 3 sets it back to 10 mV. Two routes that the design review's runs
had already closed (sources of commit 8cbaeba, not repeated here): M5 narrower at the same current
cost the DC gain and the Rz rows, and M5 wider with its current barely moved the second pole.

Recovery from an input outside the range
----------------------------------------

With the input held at vss or vdd for 2 us and then stepped back to mid-scale (overload bench),
the output took up to 629 ns to come within 160 uV of its final value at ss_cold (403 ns at tt)
on the sizes of the entry above, against the 400 ns of one acquisition. Above the range the tail
pulls o1 to vss, and M5's 7.9 pF of gate and Cc are then recharged from the tail's 30 uA before
the output can slew. vout sits on the rail meanwhile, M6 is in triode, and as vout leaves the rail
M6's gate charge kicks vbp by 13 mV, which the bias takes about 250 ns to settle at ss_cold.
Below the range M5 goes into triode and o1 rises about 100 mV over its normal level.

Ideas were first tried on the overload bench at ss_cold alone, with ideal clamps in a throw-away
copy: a floor under o1 alone gave 468 ns, a ceiling on vout alone 478 ns, both together 314 ns,
and a stiff vbp alone 528 ns. A clamp from vout into o1, sensed from vbp, oscillated and left a
slow tail (734 to 848 ns), and was dropped. One attempt was then made with the kit's devices in
romad_pd, where vbn and hold are at hand, and kept. Each clamp compares a sensed current with a
copy of the bias and acts only past it, so over the normal range it leaks under 0.14 nA into o1:

- an o1 floor, which holds o1 50 to 110 mV under vbn above the range, through a follower that hold
  switches off during the wake (at half its width and without the switch the follower leaked
  170 nA at ff_hot in power-down);
- an o1 ceiling, which holds o1 40 to 65 mV over vbn below the range;
- a vout ceiling, which sinks M6's current once vout is 110 to 190 mV under vdd, so M6 stays in
  saturation and vbp is not kicked. Its sense has a local copy of vbp, because with its gate on
  vbp itself the wake at ss_cold took 130 ns longer.

Minimum-width mirror diodes in a first cut gave current ratios near 2000, and the clamps
oscillated. Recovery is now at most 381 ns (ss_cold) at every corner and crossing, and every
other row moved little: the DC gain fell by 0.4 to 0.5 dB at the hot 1.62 V crossings (not at fs,
1.62 V, 85 C, where it is least), the function error rose by up to 6 uV and the wake by up to
19 ns. The clamps need about 0.5 us of overload to engage: after only 0.4 us at vdd the recovery
at ss_cold is 427 ns (564 ns without the clamps).

Operating point of the tight-tolerance decks
--------------------------------------------

The inl deck ran with reltol 1e-6 from its first line. At ff, 1.62 V, -40 C with low passives the
operating point of the parked driver then failed gmin and source stepping and ngspice fell back to
a transient operating point; CI's own run at sf, 1.98 V, -40 C fell back the same way, and ss_cold
was saved by source stepping. The deck still printed a figure (8.8 uV there), but the model bench,
which refuses a transient operating point, could make no model at that crossing. The deck now
solves the operating point at the default tolerance, stops at its second time point, long before
the pd release, sets reltol 1e-6 and resumes. The option command reaches the transient only
between run and resume, so the deck's stop time stands on a .tran line. The tight tolerance
applies to the measurement: the transient takes 6935 time points against 4869 at the default
tolerance (tt, sources of commit 8cbaeba), and at tt and ff_hot the inl figure is the old deck's
to the last digit. Where the old operating point had taken source stepping or the transient
fallback, the levels sat 0.15 to 0.33 uV higher than from a clean start. The model bench's held-level decks and the slow
ramp deck take the same sequence, and the model bench has no DC sweep or operating-point figure
left.

Second stage drawn: drain straps that kick the bias
---------------------------------------------------

The first drawing of romad_stage2 contacted M6's drains over the whole 20 um of each finger. Its
extraction put 27.7 fF between out and vbp, 2.1 fF for each drain column from the straps' fringe
to the gates beside them. With stage 2 extracted, the settling at ss_cold rose from 315 to 453 ns
(settle bench, rising step). The rising step kicked vbp by 3.7 mV against 2.2 mV, and while the
bias recovered, with a time constant of about 115 ns, vout stood up to 240 uV past its final
value. On the schematic, 28 fF from out to vbp alone gave 435 ns, while the other added
capacitances of the extraction (80 fF from o1 to out, 107 fF from out to z and 124 fF from o1 to
vss) moved the settling by under 8 ns each. M6's drains are now contacted over their top 2.5 um
only, away from the gate bar, which leaves 5.4 fF, and the settling at ss_cold is 315 ns with the
core and stage 2 extracted (signoff sim of the settle bench).

Metal 4 over a MIM capacitor
----------------------------

Magic counts metal 4 over metal 3 inside capm as wiring in parallel with the capacitor, at
84 aF/um2, although the top plate lies between them. A top plate covered in metal 4 read 107 fF
more on Cc (4%) and 26 fF more on Cf, and the latter alone took 12 ns from the settling at
ff, 1.98 V, -40 C, high passives. Each MIM now takes its top plate up through via3 columns under
metal 4 strips 5 um apart, joined along one edge: 44 fF on Cc and 12 fF on Cf remain.

DRC and LVS of the second stage
-------------------------------

The tap strips between M5's rows stopped at the ring's inner edge, leaving 0.03 um gaps in local
interconnect and metal 1 against the ring's frame (li.3, m1.2); their li and metal 1 now run over
the whole strip into the frame. The tap strip above Rz had its implant 0.27 um from the
resistors' psdm (psdm.1) and moved up by 0.2 um. When M6's drain track moved to the top of its
fingers, it sat above the track of M5's lowest row, and the out riser, which started at M6's
track, no longer reached that row: LVS found its drains on a net of their own. The riser now
spans every drain track.

The bias drawn: mirror fingers in another bin
---------------------------------------------

romad_bias's PMOS mirror was first drawn interdigitated, MP1 and MP2 as eight fingers of
W = 2.5 um in A B A B B A B A. A finger that narrow falls in another bin of pfet_01v8's model, so
the reference no longer matched the W = 20 um units that copy vbp: vbp at ss_cold rose by 29 mV,
the driver's supply current fell from 212.6 to 132.9 uA, and the wake at ss_cold took 2107 ns
against its 2000 ns limit. Even W = 10 um fingers, in the same bin, moved the supply current by 3%.
MP1 and MP2 are now one W = 20 um finger each, side by side on a shared source between dummies of
the same size. M1 and M2's full drain straps beside the vbn gates put 16.8 fF between vbn and vbp
and slowed the start at ss, 1.62 V, 85 C by 10 ns; their drains are contacted over the top fifth
of the fingers, which leaves 7.2 fF and 1.9 ns.

Release before the bias had settled
-----------------------------------

With stage 2 at 240 uA the release came before the bias was within 5% of its final current at
ff_hot (4.5% off), at ss, 1.62 V, 85 C (5.0%) and with low passives there (7.4%), and the release
itself pushed the bias further out, by 0.6 to 0.9%: when the o1 precharge switch opened, the
drain of the 20 uA precharge source jumped to vdd and lifted vbp by 2.6 mV through its gate. The
precharge source now has its own gate, pg, a copy of vbp that an NMOS switch driven by hold lets
go of just before the precharge switch opens; a PMOS switch on pdb holds pg at vdd in power-down.
The push is gone at every corner and crossing, and the vbp excursion at the release fell from 17.1
to 5.8 mV at worst (wake bench, every leaf extracted, make figures on the sources of commit 5915b48). A local copy of vbp fed with 1 uA from vbn lagged the wake, and at ss, 1.62 V, 85 C with
low passives left o1 at 0.31 V at the release. A 20% larger MIM timer met the release but followed
the capacitor corner, which the bias settling does not, and took the wake at ss_cold towards
1613 ns. The timer is now the gate of an nfet_01v8 of W = L = 8.6 um, which tracks the bias across
the passive corners: the release comes at least 53.7 ns after the bias is within 5% at every
corner and crossing (release bench with romad_pd drawn and the other leaves schematic, signoff sim
at each corner and crossing).

DRC and LVS of the other leaves
-------------------------------

Each of romad_bias, romad_fb and romad_pd first failed LVS on its wire-load capacitors, which a
drawn block must lose. In romad_pd the via2 and via3 stacks left metal 3 pads of 0.16 um2 (m3.6),
a metal 4 strap sat 0.3 um from a MIM's wide top plate (m4.5), and the o1 riser started above one
well's o1 track, so that track's drain was left on a net of its own.

Command benches on the core alone
---------------------------------

The trim and model benches are commands of cell romad_core, so signoff handed them the core's
netlist alone, and they included the other leaves from cells/. Once those were drawn, every row
of the two benches still ran on their schematics while the deck benches ran on their extraction:
the model bench read Cc as 2.540 pF at tt where the stage2 deck read 2.616 pF. Their cell now
lists the five leaves, so the netlist holds every leaf as extracted, the benches include only the
two levels above, and the model bench stops on a netlist that lacks a leaf. A first try that kept
the included schematics beside the extracted leaves defined each leaf twice without an error, and
its figures differed from the run with each leaf defined once (settle_error_pct 9.16% against
8.84% at tt).
