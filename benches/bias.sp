* ilfd2 bias: the macro's operating point with the injection at zero amplitude
* The tail current is VCC's, since nothing else draws from VCC. A second bgr beside the macro
* gives IREF as the bandgap delivers it at this corner: its drain is swept from the operating
* point up and down, and benches/bias_figures.py reads it at the voltage of the macro's own IREF
* node and compares the tail with mirror_ratio (Rref over Rs) times it. The sweeps start from
* the operating point's iref_v, because a second operating point at another voltage is a fresh solve.
* signoff supplies the models, the cells ilfd2 and bgr and {vdd}.
.include $ROOT/benches/bgr_conditions.inc
.include $ROOT/build/spice/ilfd2_bench.inc
* the macro's operating point failed in gmin and source stepping in one of 40 samples at tt;
* with gmin at 1e-13 (the default is 1e-12) it converges
.option gmin=1e-13
VCC VCC 0 {vdd}
VDDA VDDA 0 {vdd}
RINJP INJ_P 0 50
RINJN INJ_N 0 50
VCAL0 CAL0 0 0
VCAL1 CAL1 0 0
VCAL2 CAL2 0 0
VCAL3 CAL3 0 0
X1 VCC VDDA 0 INJ_P INJ_N OUT_P OUT_N CAL0 CAL1 CAL2 CAL3 VREF ilfd2
VIREF IREF 0 {iref_v}
X2 VDDA VREF2 IREF 0 bgr
.csparam iref_start={iref_v}
.control
op
wrdata bias.txt i(vcc) i(viref) v(x1.iref) v(x1.sense) v(x1.ref) v(x1.xbgr.nb) v(x1.xbgr.nb1) v(x2.nb) v(x2.nb1)
dc viref $&iref_start 0.3 0.005
wrdata iref_up.txt i(viref)
dc viref $&iref_start 0 -0.005
wrdata iref_down.txt i(viref)
.endc
.end
