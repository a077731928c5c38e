Design failures
===============

Each entry is a failure met while designing Romad, with its cause and the fix that now stands.
Figures come from ``signoff sim`` runs of the named bench at the named corner, on the schematic.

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
and the latch never saw the mirror current. The injector is now fed from vdd, and what remains once
the bias runs is 0.3 to 3 nA of leakage.

Bias start slowed by the output swing
-------------------------------------

With the whole circuit around it, the bias took 800 ns at ss_cold to come within 5% after a pd
release, against 245 ns on the block bench. The output runs from vss to vdd while the clamps hold
M5 off, and the gate-drain capacitance of the 360 um wide M6 kicks vbp, which halves the bias
current for a while. A 2 pF MIM capacitor from vbp to vdd was tried against the kick and made it
worse (1030 ns at ss_cold, over the 1000 ns limit), because the bias must then charge it as well.
It was taken out again. The figure stands at 800 ns, inside the limit.
