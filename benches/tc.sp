* bgr tc: VREF over temperature, -40 to 125 C, at the corner's process and supply
* benches/bgr_figures.py gives the box TC from tc.txt. signoff supplies the models, the cell bgr
* and {vdd}.
* a 1 TOhm shunt on every node (1 pA at 1 V, 1e-4 of the smallest HBT current): temperature
* sweeps at the slow corners lose their pivots without it
.option rshunt=1e12 method=gear
VDDA VDDA 0 {vdd}
* the bias cell holds IREF's drain at the divider's tail node, about 0.4 V at tt
VIREF IREF 0 0.4
X1 VDDA VREF IREF 0 bgr
.control
dc temp -40 125 5
wrdata tc.txt v(vref)
.endc
.end
