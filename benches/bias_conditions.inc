* bias bench conditions: read by signoff's decks and benches/bias_figures.py
* VCC steps from 0 V long after VDDA's ramp, once the bandgap has settled, and the run ends here
.param vcc_step_s=60e-6
.csparam vcc_end_s=80e-6
