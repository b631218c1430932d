* bgr startup: VDDA ramped from 0 V to the corner's supply, VREF observed after the ramp's start
* The operating point comes first, from the DC value of the same source, and then the ramp from
* zero (uic). benches/bgr_figures.py compares VREF at the end with the operating point, and refuses
* an operating point with no current in the HBTs (R9).
* signoff supplies the models, the cell bgr and {vdd}.
.include $ROOT/benches/bgr_conditions.inc
VDDA VDDA 0 dc {vdd} pwl(0 0 {ramp_s} {vdd})
VIREF IREF 0 {iref_v}
X1 VDDA VREF IREF 0 bgr
.control
op
wrdata op.txt v(vref) v(x1.nb) v(x1.nb1)
tran 20n $&observe_s uic
wrdata startup.txt v(vref)
.endc
.end
