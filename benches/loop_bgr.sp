* bgr loop: the cell fed as the tc, vref and startup benches feed it, for benches/loop.py,
* which cuts the amplifier loops at pg and cg and adds the injections and the AC sweeps.
* signoff supplies the models, the cell bgr and {vdd}.
.include $ROOT/benches/bgr_conditions.inc
VDDA VDDA 0 dc {vdd}
VIREF IREF 0 {iref_v}
X1 VDDA VREF IREF 0 bgr
.end
