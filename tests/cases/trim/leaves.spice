* Stand-in leaf for the trim tests: an offset source of 2.4 mV plus a 0.3 mV sigma draw,
* with a temperature coefficient of 1e-3/C and 1e-5/C^2 about 27 C
.subckt standin_offset vss vos
.param draw = {agauss(0, 1, 1)}
Ioffset vss vos {2.4u + 0.3u * draw}
Roffset vos vss 1k tc1=1e-3 tc2=1e-5
.ends standin_offset
