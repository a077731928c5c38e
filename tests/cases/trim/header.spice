* Stand-in header for the trim tests: no kit, a fixed seed, tt supply and temperature
.option seed=5
.temp 27
.param vdd=1.8
