* ilfd2 vcc_late: VCC stepped up long after VDDA, the start-up case of review R15
* VDDA ramps from 0 V in ramp_s, the bandgap settles, and VCC steps from 0 V at vcc_step_s in
* 100 ns. The 1 ns step limit does not resolve the 12 GHz tank, whose oscillation does not
* build up here, so VCC's current is the bias's own. benches/bias_figures.py reads its peak.
* signoff supplies the models, the cells and {vdd}.
.include $ROOT/benches/bgr_conditions.inc
.include $ROOT/benches/bias_conditions.inc
VCC VCC 0 pwl(0 0 {vcc_step_s} 0 {vcc_step_s + 100e-9} {vdd})
VDDA VDDA 0 pwl(0 0 {ramp_s} {vdd})
RINJP INJ_P 0 50
RINJN INJ_N 0 50
VCAL0 CAL0 0 0
VCAL1 CAL1 0 0
VCAL2 CAL2 0 0
VCAL3 CAL3 0 0
X1 VCC VDDA 0 INJ_P INJ_N OUT_P OUT_N CAL0 CAL1 CAL2 CAL3 VREF ilfd2
.control
tran 2n $&vcc_end_s 0 1n uic
wrdata vcc.txt i(vcc) v(x1.vb)
.endc
.end
