* a SPICE suffix that the reader refuses, so that it and ngspice never disagree
.param iref_v=0.4 ramp_s=10u
