* ilfd2 bias loop: the macro fed as the bias bench feeds it, for benches/loop.py, which cuts
* the bias cell's loop at VB with the divider core, its rhigh and coupling capacitors and the
* injection ports on the load side, and adds the injections and the AC sweeps.
* signoff supplies the models, the cells and {vdd}.
.include $ROOT/benches/bgr_conditions.inc
VCC VCC 0 {vdd}
VDDA VDDA 0 {vdd}
RINJP INJ_P 0 50
RINJN INJ_N 0 50
VCAL0 CAL0 0 0
VCAL1 CAL1 0 0
VCAL2 CAL2 0 0
VCAL3 CAL3 0 0
X1 VCC VDDA 0 INJ_P INJ_N OUT_P OUT_N CAL0 CAL1 CAL2 CAL3 VREF ilfd2
.end
