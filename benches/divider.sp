* divider: DC ratio of romad_fb at mid-scale output
.include cells/romad_fb.spice

Vout out 0 0.9
Xdut out inn 0 romad_fb

.control
save v(out) v(inn) i(vout)
op
let ratio = v(inn)/v(out)
let rf_kohm = (v(out) - v(inn))/(-i(vout))/1e3
let rg_kohm = v(inn)/(-i(vout))/1e3
echo "ratio = $&ratio"
echo "rf_kohm = $&rf_kohm"
echo "rg_kohm = $&rg_kohm"
.endc
.end
