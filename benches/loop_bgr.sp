* bgr loop: the cell fed as the tc, vref and startup benches feed it, for benches/loop.py,
* which cuts the amplifier loops at pg and cg and adds the injections and the AC sweeps.
* signoff supplies the models, the cell bgr and {vdd}.
.option rshunt=1e12 method=gear
VDDA VDDA 0 dc {vdd}
* the bias cell holds IREF's drain at the divider's tail node, about 0.4 V at tt
VIREF IREF 0 0.4
X1 VDDA VREF IREF 0 bgr
.end
