* good.spice without XCtn
.subckt ilfd2_core OUT_P OUT_N INJ_P INJ_N TAIL SENSE VB CAL0 CAL1 CAL2 CAL3 VSS
*.PININFO OUT_P:B OUT_N:B INJ_P:I INJ_N:I TAIL:B SENSE:B VB:I CAL0:I CAL1:I CAL2:I CAL3:I VSS:B
XCtp OUT_P VSS cap_cmim w=8e-6 l=8e-6 m=1
XQ1 OUT_P OUT_N TAIL VSS npn13G2 Nx=4
XQ2 OUT_N OUT_P TAIL VSS npn13G2 Nx=4
XCinjp INJ_P GINJ cap_cmim w=26e-6 l=26e-6 m=1
XRbinj VB GINJ VSS rhigh w=0.5e-6 l=10e-6 m=1 b=0
XMinj TAIL GINJ SENSE VSS sg13_lv_nmos w=253e-6 l=0.13e-6 ng=46 m=1
XMdummy VSS GDUM VSS VSS sg13_lv_nmos w=253e-6 l=0.13e-6 ng=46 m=1
XRbdum VB GDUM VSS rhigh w=0.5e-6 l=10e-6 m=1 b=0
XCinjn INJ_N GDUM cap_cmim w=26e-6 l=26e-6 m=1
XRload OUT_P OUT_N VSS rppd w=10e-6 l=7.7e-6 m=1 b=0
XCb0p OUT_P SB0P cap_cmim w=3e-6 l=3e-6 m=1
XMb0p SB0P CAL0 VSS VSS sg13_lv_nmos w=4e-6 l=0.13e-6 ng=1 m=1
XCb0n OUT_N SB0N cap_cmim w=3e-6 l=3e-6 m=1
XMb0n SB0N CAL0 VSS VSS sg13_lv_nmos w=4e-6 l=0.13e-6 ng=1 m=1
XCb1p OUT_P SB1P cap_cmim w=4.25e-6 l=4.25e-6 m=1
XMb1p SB1P CAL1 VSS VSS sg13_lv_nmos w=8e-6 l=0.13e-6 ng=2 m=1
XCb1n OUT_N SB1N cap_cmim w=4.25e-6 l=4.25e-6 m=1
XMb1n SB1N CAL1 VSS VSS sg13_lv_nmos w=8e-6 l=0.13e-6 ng=2 m=1
XCb2p OUT_P SB2P cap_cmim w=6e-6 l=6e-6 m=1
XMb2p SB2P CAL2 VSS VSS sg13_lv_nmos w=16e-6 l=0.13e-6 ng=4 m=1
XCb2n OUT_N SB2N cap_cmim w=6e-6 l=6e-6 m=1
XMb2n SB2N CAL2 VSS VSS sg13_lv_nmos w=16e-6 l=0.13e-6 ng=4 m=1
XCb3p OUT_P SB3P cap_cmim w=8.5e-6 l=8.5e-6 m=1
XMb3p SB3P CAL3 VSS VSS sg13_lv_nmos w=32e-6 l=0.13e-6 ng=8 m=1
XCb3n OUT_N SB3N cap_cmim w=8.5e-6 l=8.5e-6 m=1
XMb3n SB3N CAL3 VSS VSS sg13_lv_nmos w=32e-6 l=0.13e-6 ng=8 m=1
.ends
