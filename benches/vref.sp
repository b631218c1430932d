* bgr vref: the operating point at the corner's supply; the row vref_spread holds VREF over
* 40 mismatch samples. signoff supplies the models, the cell bgr and {vdd}.
.include $ROOT/benches/bgr_conditions.inc
VDDA VDDA 0 {vdd}
VIREF IREF 0 {iref_v}
X1 VDDA VREF IREF 0 bgr
.control
op
let vref_v = v(vref)
print vref_v
.endc
.end
