# Production trim

`python3 -m romad_trim` trims the offset of one Romad part in ngspice, the way the tester will at production. Signoff runs it as the trim command bench, once per mismatch sample, from the project root.

## How it works

The deck is written once into the run folder (trim.sp) and loaded once into libngspice. It contains the header, the core that signoff hands over (schematic or extracted), the other leaves and the two levels above from cells/, one romad instance supplied from `{vdd}`, vin through 2 kohm, pd held low through 10 kohm, each trim pin driven through 1 kohm, and 4 pF on vout. Between steps only the trim sources, the vin source and the temperature are changed (`alter`, `option temp=`), so every step sees the same mismatch draw. The netlist is never parsed again.

Each step is a pair of operating points at vin = 0.25 V and 0.65 V. The offset is the input-referred intercept of the line through them:

    slope = (vout(0.65) - vout(0.25)) / 0.4
    Vos   = vout(0.25) / slope - 0.25 V

The resistor ratio and the finite loop gain only change the slope, so they show up as gain_error_pct and not as offset.

The search measures code zero at 27 C, sets trim5 against the offset (a positive Vos means vout is high, so trim5 = 0), and decides trim4 to trim0 by successive approximation. A bit is kept while the correction has not yet overshot. The codes next to the result (one LSB either way in signed code, which reaches code zero or the other sign near zero) are then measured, and the smallest |Vos| wins. Codes +31 and -31 give the range, and the chosen code is measured again at -40 C and 85 C for the drift. A part needs 10 to 12 steps, so at most 24 operating points.

For example, a part with +2.19 mV at code zero tries -16, -8, -4, -6 and -7, keeps -7 (+94 uV), and finds -8 (-206 uV) and -6 (+394 uV) worse.

## Figures

| figure | unit | meaning |
|---|---|---|
| offset_mv | mV | untrimmed input-referred offset, code zero |
| trimmed_offset_uv | uV | offset at the chosen code, 27 C |
| code | | chosen signed code, -31 to +31, positive when trim5 = 1 |
| range_mv | mV | smaller of range_pos_mv and range_neg_mv |
| range_pos_mv | mV | \|Vos(+31) - Vos(0)\| |
| range_neg_mv | mV | \|Vos(-31) - Vos(0)\| |
| drift_uv_per_c | uV/C | the end below with the larger magnitude, signed |
| drift_cold_uv_per_c | uV/C | (Vos(-40 C) - Vos(27 C)) / (-40 - 27) at the chosen code |
| drift_hot_uv_per_c | uV/C | (Vos(85 C) - Vos(27 C)) / (85 - 27) at the chosen code |
| gain_error_pct | % | slope at code zero against the nominal gain of 2 |
| supply_ua | uA | supply current at code zero |
| operating_points | | operating points simulated |

Every figure is printed on stdout as `name = number`, and nothing else is. The run folder also receives ngspice.log (every command and every line ngspice printed), console.log (anything the library wrote outside its callbacks) and steps.csv (one row per step).

## Failures

A step stops the search, and the command exits with 1 and a one-line message on stderr, when:
- The supply current is under half its nominal value. The bias has a zero-current state that the operating point can land on.
- ngspice fell back to a transient operating point ("Transient op started").
- vout at either input lies more than 60 mV from the code-zero line. The trim moves vout by about 20 mV at full scale, and a dead bias is hundreds of mV away.
- The gain at code zero is more than 25% away from 2.
- ngspice printed an error, made no new plot or did not report the requested temperature, or a value is missing or not a number.

A missing header, netlist, cell file, run folder or supply exits with 2 before ngspice is loaded.

## Options

| option | default | meaning |
|---|---|---|
| --header | $SIGNOFF_HEADER | kit header to include first |
| --netlist | $SIGNOFF_NETLIST | romad_core, as signoff hands it over |
| --dir | $SIGNOFF_DIR | run folder, the only place written |
| --vdd | $SIGNOFF_VDD | supply, also the high level of the trim pins |
| --cells | the other leaves, romad_amp and romad under cells/ | files to include, relative to the project root |
| --temp | 27 | trim temperature in C |
| --cold, --hot | -40, 85 | ends of the drift in C |
| --vin-low, --vin-high | 0.25, 0.65 | the two inputs in V |
| --nominal-ua | 235 | nominal supply current |
| --window-mv | 60 | allowed distance from the code-zero line |
| --library | /usr/local/lib/libngspice.so | shared ngspice |

Note that the trim always runs at --temp, whatever `.temp` the header sets, because production trims at room temperature.

## Tests

`python3 -m pytest tests/test_trim.py` runs in about 2 s. The search is tested on synthetic parts with known answers. One test drives the real ngspice session on a behavioural stand-in for romad (tests/cases/trim), whose offset is 2.4 mV plus a seeded 0.3 mV draw, with DAC steps of 0.32 mV (trim5 = 1) and 0.30 mV (trim5 = 0) and a known temperature coefficient, and the command line is run on the same stand-in, on a dead-bias copy and on a broken one.
