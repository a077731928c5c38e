# Romad

Romad is the ADC driver hard macro for the 12-bit SAR converter of a SKY130 microcontroller. It is a two-stage Miller op-amp wired as a non-inverting gain of 2, so the 0.25 to 0.65 V input becomes a 0.5 to 1.3 V output on the converter's 4 pF sampling capacitor. A 6-bit current DAC in the first-stage load trims the offset at production, and the driver sleeps between conversion bursts and wakes within 2 us of power-down release (972 ns at the slowest corner). Every block is hand-written SPICE on the kit's 1.8 V devices, res_high_po resistors and cap_mim_m3_1 capacitors.

What sets the design apart is the compensation. Cc is a 2 pF MIM capacitor in series with a res_high_po nulling resistor Rz, drawn from the same poly as the bias resistor Rs. The constant-gm bias makes gm of the output device M5 track 1/Rs, so Rz stays 1.1 to 1.4 times 1/gm5 at the three table corners (loop bench) and the compensation zero stays in the left half-plane, near 1 GHz.

```
                  vdd
                   |
   pd ------> romad_pd -- pdb --> romad_bias --+-- vbp (PMOS sources, trim DAC units)
                   |  clamps o1 and x until     +-- vbn
                   |  the bias-timed release
                   v
 vin --------> inp +-----------------+ o1  +--------------+ out
               inn | romad_core      |---->| romad_stage2 |------+----> vout --[ADC switch]-- 4 pF
                ^  | tail, lvt pair, |     | M5, M6,      |      |
                |  | mirror, trim DAC|<----| Cc + Rz      |      |
                |  +-----------------+     +--------------+      |
                |        ^ trim5..trim0                          |
                +------------------ romad_fb (Rf, Rg, Cf) <------+
```

## Ports

| port | direction | range | function |
|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | analog supply |
| vss | ground | 0 V | analog ground and substrate |
| vin | input | 0.25 to 0.65 V | non-inverting input |
| vout | output | 0.5 to 1.3 V | to the converter's sampling switch and 4 pF |
| pd | input | 1.8 V logic | 1 is power-down; its falling edge starts the wake |
| trim5 | input | static logic | sign of the offset correction; 1 raises vout |
| trim4 to trim0 | input | static logic | magnitude of the correction, trim4 is the MSB |

## Blocks

| cell | contents |
|---|---|
| cells/romad_bias.spice | beta multiplier (nfet_01v8_lvt M1 and 4 x M2, Rs 5.2 kohm), start-up latch, park switches |
| cells/romad_core.spice | pfet_01v8 tail (30 uA), pfet_01v8_lvt pair (300 um2 a side), nfet_01v8_lvt mirror, 31-unit trim DAC with NMOS steering |
| cells/romad_stage2.spice | nfet_01v8_lvt M5, pfet_01v8 M6 (180 uA), Cc 2 pF, Rz 340 ohm |
| cells/romad_pd.spice | pdb inverter, bias-timed release timer with a Schmitt inverter, clamps on o1 and x |
| cells/romad_fb.spice | Rf = Rg = 40 kohm in 10 kohm units, Cf 0.51 pF |
| cells/romad_amp.spice, cells/romad.spice | the two levels above, included by the benches |

The trim DAC units sit on vbp, as the tail does, so an error of the bias moves the trim step and gm1 together. There is no separate DAC reference branch, and vbn has no load outside the bias.

## Power-down and wake

While pd is high, the bias is parked (vbp at vdd, vbn at vss), the clamps hold o1 and x at vss and
vout is pulled to vss through the divider. When pd falls the bias starts, and a release timer fed
from the bias current lets the clamps go 370 ns later at tt (590 ns at ss_cold, 260 ns at ff_hot, wake bench). Note that vout
runs up to vdd during that wait, because M6 is already biased while M5 is still held off, and then
settles to its final value after the release. The converter must not sample until 2 us after pd
falls. A pd pulse of any length discharges the timer, so the clamps are never left half released.

## Results

Every figure below comes from one `make check` run on these sources (`signoff run signoff/romad.toml` and `signoff run signoff/romad_crossings.toml`), on the schematic with junction areas and estimated wire loads. No layout has been drawn yet, so no figure is extracted. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, resistors and capacitors low).

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| function, error 400 ns after a step (uV) | at most 160 | 6.5 | 6.1 | 4.0 | met |
| settling of 0.8 V into 4 pF to 160 uV (ns) | at most 400 | 254 | 274 | 207 | met |
| loop phase margin (deg) | at least 55 | 63.6 | 67.5 | 58.6 | met |
| open-loop DC gain, loaded (dB) | at least 66 | 72.2 | 71.6 | 71.8 | met |
| untrimmed offset sigma, 30 samples (mV) | at most 2.5 | 1.20 | | | met |
| trimmed offset, worst of 30 samples (uV) | -300 to 300 | -170 to 159 | | | met |
| trim range, smaller sign, worst of 30 samples (mV) | at least 9 | 11.11 | | | met |
| wake to 160 uV (ns) | at most 2000 | 673 | 972 | 537 | met |
| bias start, worse of supply ramp and pd release (ns) | at most 1000 | 511 | 800 | 352 | met |
| power-down current (nA) | at most 200 | | | 4.1 | met |
| supply current at 1.3 V out (uA) | at most 400 | 225 | | | met |
| model settling against transistors (%) | -15 to 15 | | | | pending, no model yet |
| stretch: trimmed offset drift, worst of 30 samples (uV/C) | -3 to 3 | -5.9 to 4.8 | | | missed |
| stretch: PSRR at 1 MHz (dB) | at least 40 | 27.0 | 25.4 | 28.8 | missed |

The crossings configuration holds the loop, settle, function, wake and start rows at nine more corners: sf, fs, ss and ff at 1.62 V and 85 C, ss at 1.62 V and 85 C with low passives, ff at 1.98 V and -40 C with high passives, sf at 1.98 V and -40 C, and tt with the passives at either end. Its worst figures are 57.8 deg of phase margin (ss, 85 C, low passives), 67.7 dB of DC gain (fs, 1.62 V, 85 C), 283 ns of settling (fs, 1.62 V, 85 C), 805 ns of wake and 596 ns of bias start (tt, high passives), and a trim range of 11.18 mV (tt, high passives).

Runs that CI does not make are recorded in doc/runs.rst: 300 mismatch samples of the trim (offset sigma 1.05 mV, trimmed offset -181 to 185 uV, range at least 10.91 mV), the settling decks at reltol 1e-6 (every figure within 0.1%), and the output noise, an estimate from `.noise` at tt of 222 uV rms. The noise is above the 200 uV design budget, which has no row.

Open items are listed in signoff/pending, and CI prints that list.

## Running

The sign-off tool `signoff` must be installed on the machine, with ngspice, libngspice and the sky130A PDK under PDK_ROOT. Only a run whose last line reads SIGNOFF PASS is signed off. While the items in signoff/pending are open, the main configuration ends SIGNOFF OPEN.

| command | what it does |
|---|---|
| `make run` | the whole circuit at typical: the function bench at tt |
| `make check` | the tests, then `signoff run` on each configuration in signoff/ |
| `make test` | the pytest tests alone |
| `make sim BENCH=loop CORNER=ss_cold` | one bench at one corner while designing |
| `make mismatch`, `make accuracy`, `make noise` | the runs outside CI of doc/runs.rst |

The production trim is `python3 -m romad_trim` (see romad_trim/README.md). It needs Python 3 with numpy and pytest for its tests.

## Files

| folder | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block |
| benches/ | plain ngspice decks: function, settle, loop, wake, start, idd, psrr, noise |
| romad_trim/ | the production trim procedure |
| signoff/ | the configurations, the locked limits and the pending list |
| tests/ | pytest tests, their inputs under tests/cases/, planted faults under tests/faults/ |
| doc/ | the design review, the design failures and the runs outside CI |
