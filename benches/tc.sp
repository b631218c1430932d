* bgr tc: VREF over temperature, -40 to 125 C, at the corner's process and supply
* benches/bgr_figures.py gives the box TC from tc.txt. signoff supplies the models, the cell bgr
* and {vdd}.
.include $ROOT/benches/bgr_conditions.inc
VDDA VDDA 0 {vdd}
VIREF IREF 0 {iref_v}
X1 VDDA VREF IREF 0 bgr
.control
dc temp -40 125 5
wrdata tc.txt v(vref)
.endc
.end
