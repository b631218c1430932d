* a line that is not a list of name=value
.param iref_v = 0.4 ramp_s
