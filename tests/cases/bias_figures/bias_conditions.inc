* bias bench conditions for tests/test_bias_figures.py
.param vcc_step_s=60e-6
.csparam vcc_end_s=80e-6
