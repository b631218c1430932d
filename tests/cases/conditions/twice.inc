* a name given twice
.param iref_v=0.4
.csparam IREF_V=0.5
