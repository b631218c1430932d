* good.spice with an ideal resistor R1 added
.subckt ilfd2_core OUT_P OUT_N INJ_P INJ_N TAIL VB VSS
*.PININFO OUT_P:B OUT_N:B INJ_P:I INJ_N:I TAIL:B VB:I VSS:B
XCtp OUT_P VSS cap_cmim w=14e-6 l=14e-6 m=1
XQ1 OUT_P OUT_N TAIL VSS npn13G2 Nx=4
XQ2 OUT_N OUT_P TAIL VSS npn13G2 Nx=4
R1 GINJ VSS 10k
XCtn OUT_N VSS cap_cmim w=14e-6 l=14e-6 m=1
XCinjp INJ_P GINJ cap_cmim w=28e-6 l=28e-6 m=1
XRbinj VB GINJ VSS rhigh w=0.5e-6 l=10e-6 m=1 b=0
XMinj TAIL GINJ VSS VSS sg13_lv_nmos w=54e-6 l=0.5e-6 ng=18 m=1
XMtail TAIL VB VSS VSS sg13_lv_nmos w=18e-6 l=0.5e-6 ng=6 m=1
XMdummy VSS GDUM VSS VSS sg13_lv_nmos w=54e-6 l=0.5e-6 ng=18 m=1
XRbdum VB GDUM VSS rhigh w=0.5e-6 l=10e-6 m=1 b=0
XCinjn INJ_N GDUM cap_cmim w=28e-6 l=28e-6 m=1
.ends
