* bgr startup: VDDA ramped from 0 V to the corner's supply in 10 us, observed for 50 us
* The operating point comes first, from the DC value of the same source, and then the ramp from
* zero (uic). benches/bgr_figures.py compares VREF at 50 us with the operating point, and refuses
* an operating point with no current in the HBTs (R9).
* signoff supplies the models, the cell bgr and {vdd}.
* the tc bench's 1 TOhm shunt on every node (1 pA at 1 V, 1e-4 of the smallest HBT current),
* so that every bench of the cell solves the same circuit
.option rshunt=1e12 method=gear
VDDA VDDA 0 dc {vdd} pwl(0 0 10u {vdd})
* the bias cell holds IREF's drain at the divider's tail node, about 0.4 V at tt
VIREF IREF 0 0.4
X1 VDDA VREF IREF 0 bgr
.control
op
wrdata op.txt v(vref) v(x1.nb) v(x1.nb1)
tran 20n 50u uic
wrdata startup.txt v(vref)
.endc
.end
