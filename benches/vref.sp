* bgr vref: the operating point at the corner's supply; the row vref_spread holds VREF over
* 40 mismatch samples. signoff supplies the models, the cell bgr and {vdd}.
* the tc bench's 1 TOhm shunt on every node (1 pA at 1 V, 1e-4 of the smallest HBT current),
* so that every bench of the cell solves the same circuit
.option rshunt=1e12 method=gear
VDDA VDDA 0 {vdd}
* the bias cell holds IREF's drain at the divider's tail node, about 0.4 V at tt
VIREF IREF 0 0.4
X1 VDDA VREF IREF 0 bgr
.control
op
let vref_v = v(vref)
print vref_v
.endc
.end
