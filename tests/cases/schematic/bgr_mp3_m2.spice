* bgr_good.spice with m=2 on XMP3
.subckt bgr VDDA VREF IREF VSS
*.PININFO VDDA:B VREF:O IREF:O VSS:B
XQA0 na na VSS VSS npn13G2 Nx=1
XQA1 na na VSS VSS npn13G2 Nx=1
XQA2 na na VSS VSS npn13G2 Nx=1
XQA3 na na VSS VSS npn13G2 Nx=1
XQA4 na na VSS VSS npn13G2 Nx=1
XQA5 na na VSS VSS npn13G2 Nx=1
XQA6 na na VSS VSS npn13G2 Nx=1
XQA7 na na VSS VSS npn13G2 Nx=1
XQA8 na na VSS VSS npn13G2 Nx=1
XQA9 na na VSS VSS npn13G2 Nx=1
XQA10 na na VSS VSS npn13G2 Nx=1
XQA11 na na VSS VSS npn13G2 Nx=1
XQA12 na na VSS VSS npn13G2 Nx=1
XQA13 na na VSS VSS npn13G2 Nx=1
XQA14 na na VSS VSS npn13G2 Nx=1
XQA15 na na VSS VSS npn13G2 Nx=1
XQA16 na na VSS VSS npn13G2 Nx=1
XQA17 na na VSS VSS npn13G2 Nx=1
XQS cs na VSS VSS npn13G2 Nx=1
XQB0_0 nb1 nb1 VSS VSS npn13G2 Nx=1
XQB0_1 nb1 nb1 VSS VSS npn13G2 Nx=1
XQB0_2 nb1 nb1 VSS VSS npn13G2 Nx=1
XQB0_3 nb1 nb1 VSS VSS npn13G2 Nx=1
XQB0_4 nb1 nb1 VSS VSS npn13G2 Nx=1
XQB0_5 nb1 nb1 VSS VSS npn13G2 Nx=1
XQB0_6 nb1 nb1 VSS VSS npn13G2 Nx=1
XQB0_7 nb1 nb1 VSS VSS npn13G2 Nx=1
XQB0_8 nb1 nb1 VSS VSS npn13G2 Nx=1
XQB1_0 nb1 nb1 VSS VSS npn13G2 Nx=1
XQB1_1 nb1 nb1 VSS VSS npn13G2 Nx=1
XQB1_2 nb1 nb1 VSS VSS npn13G2 Nx=1
XQB1_3 nb1 nb1 VSS VSS npn13G2 Nx=1
XQB1_4 nb1 nb1 VSS VSS npn13G2 Nx=1
XQB1_5 nb1 nb1 VSS VSS npn13G2 Nx=1
XQB1_6 nb1 nb1 VSS VSS npn13G2 Nx=1
XQB1_7 nb1 nb1 VSS VSS npn13G2 Nx=1
XQB1_8 nb1 nb1 VSS VSS npn13G2 Nx=1
XQB2_0 nb1 nb1 VSS VSS npn13G2 Nx=1
XQB2_1 nb1 nb1 VSS VSS npn13G2 Nx=1
XQB2_2 nb1 nb1 VSS VSS npn13G2 Nx=1
XQB2_3 nb1 nb1 VSS VSS npn13G2 Nx=1
XQB2_4 nb1 nb1 VSS VSS npn13G2 Nx=1
XQB2_5 nb1 nb1 VSS VSS npn13G2 Nx=1
XQB2_6 nb1 nb1 VSS VSS npn13G2 Nx=1
XQB2_7 nb1 nb1 VSS VSS npn13G2 Nx=1
XQB2_8 nb1 nb1 VSS VSS npn13G2 Nx=1
XQB3_0 nb1 nb1 VSS VSS npn13G2 Nx=1
XQB3_1 nb1 nb1 VSS VSS npn13G2 Nx=1
XQB3_2 nb1 nb1 VSS VSS npn13G2 Nx=1
XQB3_3 nb1 nb1 VSS VSS npn13G2 Nx=1
XQB3_4 nb1 nb1 VSS VSS npn13G2 Nx=1
XQB3_5 nb1 nb1 VSS VSS npn13G2 Nx=1
XQB3_6 nb1 nb1 VSS VSS npn13G2 Nx=1
XQB3_7 nb1 nb1 VSS VSS npn13G2 Nx=1
XQB3_8 nb1 nb1 VSS VSS npn13G2 Nx=1
XQB4_0 nb1 nb1 VSS VSS npn13G2 Nx=1
XQB4_1 nb1 nb1 VSS VSS npn13G2 Nx=1
XQB4_2 nb1 nb1 VSS VSS npn13G2 Nx=1
XQB4_3 nb1 nb1 VSS VSS npn13G2 Nx=1
XQB4_4 nb1 nb1 VSS VSS npn13G2 Nx=1
XQB4_5 nb1 nb1 VSS VSS npn13G2 Nx=1
XQB4_6 nb1 nb1 VSS VSS npn13G2 Nx=1
XQB4_7 nb1 nb1 VSS VSS npn13G2 Nx=1
XQB4_8 nb1 nb1 VSS VSS npn13G2 Nx=1
XQB5_0 nb1 nb1 VSS VSS npn13G2 Nx=1
XQB5_1 nb1 nb1 VSS VSS npn13G2 Nx=1
XQB5_2 nb1 nb1 VSS VSS npn13G2 Nx=1
XQB5_3 nb1 nb1 VSS VSS npn13G2 Nx=1
XQB5_4 nb1 nb1 VSS VSS npn13G2 Nx=1
XQB5_5 nb1 nb1 VSS VSS npn13G2 Nx=1
XQB5_6 nb1 nb1 VSS VSS npn13G2 Nx=1
XQB5_7 nb1 nb1 VSS VSS npn13G2 Nx=1
XQB5_8 nb1 nb1 VSS VSS npn13G2 Nx=1
XQB6_0 nb1 nb1 VSS VSS npn13G2 Nx=1
XQB6_1 nb1 nb1 VSS VSS npn13G2 Nx=1
XQB6_2 nb1 nb1 VSS VSS npn13G2 Nx=1
XQB6_3 nb1 nb1 VSS VSS npn13G2 Nx=1
XQB6_4 nb1 nb1 VSS VSS npn13G2 Nx=1
XQB6_5 nb1 nb1 VSS VSS npn13G2 Nx=1
XQB6_6 nb1 nb1 VSS VSS npn13G2 Nx=1
XQB6_7 nb1 nb1 VSS VSS npn13G2 Nx=1
XQB6_8 nb1 nb1 VSS VSS npn13G2 Nx=1
XQB7_0 nb1 nb1 VSS VSS npn13G2 Nx=1
XQB7_1 nb1 nb1 VSS VSS npn13G2 Nx=1
XQB7_2 nb1 nb1 VSS VSS npn13G2 Nx=1
XQB7_3 nb1 nb1 VSS VSS npn13G2 Nx=1
XQB7_4 nb1 nb1 VSS VSS npn13G2 Nx=1
XQB7_5 nb1 nb1 VSS VSS npn13G2 Nx=1
XQB7_6 nb1 nb1 VSS VSS npn13G2 Nx=1
XQB7_7 nb1 nb1 VSS VSS npn13G2 Nx=1
XQB7_8 nb1 nb1 VSS VSS npn13G2 Nx=1
XQD0 VSS VSS VSS VSS npn13G2 Nx=1
XQD1 VSS VSS VSS VSS npn13G2 Nx=1
XQD2 VSS VSS VSS VSS npn13G2 Nx=1
XQD3 VSS VSS VSS VSS npn13G2 Nx=1
XQD4 VSS VSS VSS VSS npn13G2 Nx=1
XQD5 VSS VSS VSS VSS npn13G2 Nx=1
XQD6 VSS VSS VSS VSS npn13G2 Nx=1
XQD7 VSS VSS VSS VSS npn13G2 Nx=1
XQD8 VSS VSS VSS VSS npn13G2 Nx=1
XQD9 VSS VSS VSS VSS npn13G2 Nx=1
XQD10 VSS VSS VSS VSS npn13G2 Nx=1
XQD11 VSS VSS VSS VSS npn13G2 Nx=1
XQD12 VSS VSS VSS VSS npn13G2 Nx=1
XQD13 VSS VSS VSS VSS npn13G2 Nx=1
XQD14 VSS VSS VSS VSS npn13G2 Nx=1
XQD15 VSS VSS VSS VSS npn13G2 Nx=1
XQD16 VSS VSS VSS VSS npn13G2 Nx=1
XQD17 VSS VSS VSS VSS npn13G2 Nx=1
XQD18 VSS VSS VSS VSS npn13G2 Nx=1
XQD19 VSS VSS VSS VSS npn13G2 Nx=1
XQD20 VSS VSS VSS VSS npn13G2 Nx=1
XQD21 VSS VSS VSS VSS npn13G2 Nx=1
XQD22 VSS VSS VSS VSS npn13G2 Nx=1
XQD23 VSS VSS VSS VSS npn13G2 Nx=1
XQD24 VSS VSS VSS VSS npn13G2 Nx=1
XQD25 VSS VSS VSS VSS npn13G2 Nx=1
XQD26 VSS VSS VSS VSS npn13G2 Nx=1
XQD27 VSS VSS VSS VSS npn13G2 Nx=1
XQD28 VSS VSS VSS VSS npn13G2 Nx=1
XQD29 VSS VSS VSS VSS npn13G2 Nx=1
XQD30 VSS VSS VSS VSS npn13G2 Nx=1
XQD31 VSS VSS VSS VSS npn13G2 Nx=1
XQD32 VSS VSS VSS VSS npn13G2 Nx=1
XQD33 VSS VSS VSS VSS npn13G2 Nx=1
XQD34 VSS VSS VSS VSS npn13G2 Nx=1
XQD35 VSS VSS VSS VSS npn13G2 Nx=1
XQD36 VSS VSS VSS VSS npn13G2 Nx=1
XQD37 VSS VSS VSS VSS npn13G2 Nx=1
XQD38 VSS VSS VSS VSS npn13G2 Nx=1
XQD39 VSS VSS VSS VSS npn13G2 Nx=1
XQD40 VSS VSS VSS VSS npn13G2 Nx=1
XQD41 VSS VSS VSS VSS npn13G2 Nx=1
XMPA na pg VDDA VDDA sg13_lv_pmos w=145.92e-6 l=2.5e-6 ng=32 m=1
XMPB nb pg VDDA VDDA sg13_lv_pmos w=25.4e-6 l=13.93e-6 ng=1 m=1
XMP3 d3 pg VDDA VDDA sg13_lv_pmos w=25.4e-6 l=13.93e-6 ng=1 m=2
XMPR dr pg VDDA VDDA sg13_lv_pmos w=145.92e-6 l=2.5e-6 ng=32 m=1
XMPT nbias pg VDDA VDDA sg13_lv_pmos w=18.24e-6 l=2.5e-6 ng=4 m=1
XMc3 VREF cg d3 d3 sg13_lv_pmos w=3.125e-6 l=0.3e-6 ng=1 m=1
XMcR IREF cg dr dr sg13_lv_pmos w=100e-6 l=0.3e-6 ng=32 m=1
XMl1 o1x o1x VDDA VDDA sg13_lv_pmos w=12e-6 l=13e-6 ng=1 m=1
XMl2 pg o1x VDDA VDDA sg13_lv_pmos w=12e-6 l=13e-6 ng=1 m=1
XMn1 o1x nb t1 VSS sg13_lv_nmos w=8e-6 l=15e-6 ng=1 m=1
XMn2 pg na t1 VSS sg13_lv_nmos w=8e-6 l=15e-6 ng=1 m=1
XMt1 t1 nbias VSS VSS sg13_lv_nmos w=8e-6 l=2e-6 ng=4 m=1
XCpg0 pg VDDA cap_cmim w=30e-6 l=30e-6 m=1
XCpg1 pg VDDA cap_cmim w=30e-6 l=30e-6 m=1
XMl3 o2x o2x VDDA VDDA sg13_lv_pmos w=10e-6 l=1e-6 ng=1 m=1
XMl4 o2 o2x VDDA VDDA sg13_lv_pmos w=10e-6 l=1e-6 ng=1 m=1
XM6 cg o2 VDDA VDDA sg13_lv_pmos w=20e-6 l=1e-6 ng=2 m=1
XMn3 o2x d3 t2 VSS sg13_lv_nmos w=4e-6 l=4e-6 ng=1 m=1
XMn4 o2 na t2 VSS sg13_lv_nmos w=4e-6 l=4e-6 ng=1 m=1
XMt2 t2 nbias VSS VSS sg13_lv_nmos w=2e-6 l=2e-6 ng=1 m=1
XM7 cg nbias VSS VSS sg13_lv_nmos w=2e-6 l=2e-6 ng=1 m=1
XCc2 cg o2 cap_cmim w=20e-6 l=20e-6 m=1
XMps nbias VSS VDDA VDDA sg13_lv_pmos w=0.15e-6 l=20e-6 ng=1 m=1
XMnb nbias nbias VSS VSS sg13_lv_nmos w=8e-6 l=2e-6 ng=4 m=1
XMpd cs cs VDDA VDDA sg13_lv_pmos w=4e-6 l=1e-6 ng=1 m=1
XMpd2 s cs VDDA VDDA sg13_lv_pmos w=4e-6 l=1e-6 ng=1 m=1
XMst na s VDDA VDDA sg13_lv_pmos w=1e-6 l=0.5e-6 ng=1 m=1
XMpdn s VDDA VSS VSS sg13_lv_nmos w=0.15e-6 l=20e-6 ng=1 m=1
XMsb nbias s VDDA VDDA sg13_lv_pmos w=0.15e-6 l=5e-6 ng=1 m=1
XR1_0 nb r1_1 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR1_1 r1_1 r1_2 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR1_2 r1_2 r1_3 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR1_3 r1_3 r1_4 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR1_4 r1_4 r1_5 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR1_5 r1_5 r1_6 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR1_6 r1_6 r1_7 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR1_7 r1_7 r1_8 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR1_8 r1_8 r1_9 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR1_9 r1_9 r1_10 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR1_10 r1_10 r1_11 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR1_11 r1_11 r1_12 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR1_12 r1_12 r1_13 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR1_13 r1_13 r1_14 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR1_14 r1_14 r1_15 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR1_15 r1_15 r1_16 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR1_16 r1_16 r1_17 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR1_17 r1_17 r1_18 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR1_18 r1_18 r1_19 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR1_19 r1_19 r1_20 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR1_20 r1_20 r1_21 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR1_21 r1_21 r1_22 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR1_22 r1_22 r1_23 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR1_23 r1_23 r1_24 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR1_24 r1_24 r1_25 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR1_25 r1_25 r1_26 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR1_26 r1_26 r1_27 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR1_27 r1_27 r1_28 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR1_28 r1_28 r1_29 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR1_29 r1_29 r1_30 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR1_30 r1_30 r1_31 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR1_31 r1_31 r1_32 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR1_32 r1_32 r1_33 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR1_33 r1_33 r1_34 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR1_34 r1_34 r1_35 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR1_35 r1_35 r1_36 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR1_36 r1_36 r1_37 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR1_37 r1_37 r1_38 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR1_38 r1_38 r1_39 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR1_39 r1_39 nb1 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2a_0 na r2a_1 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2a_1 r2a_1 r2a_2 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2a_2 r2a_2 VSS VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_0 nb r2b_1 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_1 r2b_1 r2b_2 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_2 r2b_2 r2b_3 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_3 r2b_3 r2b_4 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_4 r2b_4 r2b_5 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_5 r2b_5 r2b_6 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_6 r2b_6 r2b_7 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_7 r2b_7 r2b_8 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_8 r2b_8 r2b_9 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_9 r2b_9 r2b_10 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_10 r2b_10 r2b_11 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_11 r2b_11 r2b_12 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_12 r2b_12 r2b_13 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_13 r2b_13 r2b_14 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_14 r2b_14 r2b_15 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_15 r2b_15 r2b_16 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_16 r2b_16 r2b_17 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_17 r2b_17 r2b_18 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_18 r2b_18 r2b_19 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_19 r2b_19 r2b_20 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_20 r2b_20 r2b_21 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_21 r2b_21 r2b_22 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_22 r2b_22 r2b_23 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_23 r2b_23 r2b_24 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_24 r2b_24 r2b_25 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_25 r2b_25 r2b_26 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_26 r2b_26 r2b_27 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_27 r2b_27 r2b_28 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_28 r2b_28 r2b_29 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_29 r2b_29 r2b_30 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_30 r2b_30 r2b_31 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_31 r2b_31 r2b_32 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_32 r2b_32 r2b_33 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_33 r2b_33 r2b_34 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_34 r2b_34 r2b_35 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_35 r2b_35 r2b_36 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_36 r2b_36 r2b_37 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_37 r2b_37 r2b_38 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_38 r2b_38 r2b_39 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_39 r2b_39 r2b_40 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_40 r2b_40 r2b_41 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_41 r2b_41 r2b_42 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_42 r2b_42 r2b_43 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_43 r2b_43 r2b_44 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_44 r2b_44 r2b_45 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_45 r2b_45 r2b_46 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_46 r2b_46 r2b_47 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_47 r2b_47 r2b_48 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_48 r2b_48 r2b_49 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_49 r2b_49 r2b_50 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_50 r2b_50 r2b_51 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_51 r2b_51 r2b_52 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_52 r2b_52 r2b_53 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_53 r2b_53 r2b_54 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_54 r2b_54 r2b_55 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_55 r2b_55 r2b_56 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_56 r2b_56 r2b_57 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_57 r2b_57 r2b_58 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_58 r2b_58 r2b_59 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_59 r2b_59 r2b_60 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_60 r2b_60 r2b_61 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_61 r2b_61 r2b_62 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_62 r2b_62 r2b_63 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_63 r2b_63 r2b_64 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_64 r2b_64 r2b_65 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_65 r2b_65 r2b_66 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_66 r2b_66 r2b_67 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_67 r2b_67 r2b_68 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_68 r2b_68 r2b_69 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_69 r2b_69 r2b_70 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_70 r2b_70 r2b_71 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_71 r2b_71 r2b_72 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_72 r2b_72 r2b_73 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_73 r2b_73 r2b_74 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_74 r2b_74 r2b_75 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_75 r2b_75 r2b_76 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_76 r2b_76 r2b_77 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_77 r2b_77 r2b_78 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_78 r2b_78 r2b_79 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_79 r2b_79 r2b_80 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_80 r2b_80 r2b_81 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_81 r2b_81 r2b_82 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_82 r2b_82 r2b_83 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_83 r2b_83 r2b_84 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_84 r2b_84 r2b_85 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_85 r2b_85 r2b_86 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_86 r2b_86 r2b_87 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_87 r2b_87 r2b_88 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_88 r2b_88 r2b_89 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_89 r2b_89 r2b_90 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_90 r2b_90 r2b_91 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_91 r2b_91 r2b_92 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_92 r2b_92 r2b_93 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_93 r2b_93 r2b_94 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_94 r2b_94 r2b_95 VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR2b_95 r2b_95 VSS VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
XR3_0 VREF VSS VSS rppd w=1e-6 l=14.3e-6 m=1 b=0
.ends
