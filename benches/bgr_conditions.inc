* bgr bench conditions: read by signoff's decks, darlock size bgr and benches/bgr_figures.py
* a 1 TOhm shunt on every node (1 pA at 1 V, 1e-4 of the smallest HBT current): temperature
* sweeps at the slow corners lose their pivots without it. 1 fF on every node lets the transient
* operating point finish where the DC one fails, as it did for one of 200 mismatch samples at tt
.option rshunt=1e12 method=gear cshunt=1e-15
* IREF's drain in the macro: Rref's 25 mV and the drop of the bias cell's run switch, at tt
.param iref_v=0.067
* VDDA's ramp from 0 V, and VREF read this long after the ramp's start
.param ramp_s=10e-6
.csparam observe_s=50e-6
