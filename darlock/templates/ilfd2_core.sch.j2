v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ilfd2_core} -800 -540 0 0 0.6 0.6 {}
T {from {{ source }}} -800 -500 0 0 0.3 0.3 {layer=8}
T {ports} -800 -460 0 0 0.3 0.3 {layer=8}
T {cross-coupled pair and tank} -440 -460 0 0 0.3 0.3 {layer=8}
T {injection and dummy} -660 -160 0 0 0.3 0.3 {layer=8}
T {load and band select} -800 160 0 0 0.3 0.3 {layer=8}
N -400 -380 -400 -330 {lab=OUT_P}
N -400 -270 -400 -220 {lab=VSS}
N -180 -380 -180 -330 {lab=OUT_P}
N -180 -270 -180 -220 {lab=TAIL}
N -240 -300 -180 -300 {lab=VSS}
N 180 -380 180 -330 {lab=OUT_N}
N 180 -270 180 -220 {lab=TAIL}
N 180 -300 240 -300 {lab=VSS}
N 400 -380 400 -330 {lab=OUT_N}
N 400 -270 400 -220 {lab=VSS}
N -560 -100 -560 -60 {lab=INJ_P}
N -440 -100 -440 -80 {lab=VB}
N -440 -20 -440 0 {lab=GINJ}
N -620 0 -560 0 {lab=GINJ}
N -560 0 -440 0 {lab=GINJ}
N -440 0 -280 0 {lab=GINJ}
N -240 -80 -240 -30 {lab=TAIL}
N -240 30 -240 80 {lab=SENSE}
N -240 0 -190 0 {lab=VSS}
N 240 -80 240 -30 {lab=VSS}
N 240 30 240 80 {lab=VSS}
N 190 0 240 0 {lab=VSS}
N 280 0 440 0 {lab=GDUM}
N 440 0 560 0 {lab=GDUM}
N 560 0 620 0 {lab=GDUM}
N 440 -20 440 0 {lab=GDUM}
N 440 -100 440 -80 {lab=VB}
N 560 -100 560 -60 {lab=INJ_N}
C {devices/iopin.sym} -780 -420 0 0 {name=p1 lab=OUT_P}
C {devices/iopin.sym} -780 -390 0 0 {name=p2 lab=OUT_N}
C {devices/ipin.sym} -760 -360 0 0 {name=p3 lab=INJ_P}
C {devices/ipin.sym} -760 -330 0 0 {name=p4 lab=INJ_N}
C {devices/iopin.sym} -780 -300 0 0 {name=p5 lab=TAIL}
C {devices/iopin.sym} -780 -270 0 0 {name=p6 lab=SENSE}
C {devices/ipin.sym} -760 -240 0 0 {name=p7 lab=VB}
{%- for bit in band_select %}
C {devices/ipin.sym} -760 {{ -210 + 30 * loop.index0 }} 0 0 {name=p{{ 8 + loop.index0 }} lab=CAL{{ loop.index0 }}}
{%- endfor %}
C {devices/iopin.sym} -780 {{ -210 + 30 * band_select | length }} 0 0 {name=p{{ 8 + band_select | length }} lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -400 -300 0 0 {name=Ctp
model=cap_cmim
w={{ tank_cap.w_um | si }}
l={{ tank_cap.l_um | si }}
spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} -160 -300 0 1 {name=Q1
model=npn13G2
spiceprefix=X
Nx={{ nx }}}
C {sg13g2_pr/npn13G2.sym} 160 -300 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx={{ nx }}}
C {sg13g2_pr/cap_cmim.sym} 400 -300 0 0 {name=Ctn
model=cap_cmim
w={{ tank_cap.w_um | si }}
l={{ tank_cap.l_um | si }}
spiceprefix=X}
C {devices/lab_pin.sym} -400 -380 0 0 {name=l1 sig_type=std_logic lab=OUT_P}
C {devices/lab_pin.sym} -400 -220 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -180 -380 0 0 {name=l3 sig_type=std_logic lab=OUT_P}
C {devices/lab_pin.sym} -180 -220 0 0 {name=l4 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} -240 -300 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -140 -300 0 1 {name=l6 sig_type=std_logic lab=OUT_N}
C {devices/lab_pin.sym} 140 -300 0 0 {name=l7 sig_type=std_logic lab=OUT_P}
C {devices/lab_pin.sym} 180 -380 0 1 {name=l8 sig_type=std_logic lab=OUT_N}
C {devices/lab_pin.sym} 180 -220 0 1 {name=l9 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 240 -300 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 -380 0 1 {name=l11 sig_type=std_logic lab=OUT_N}
C {devices/lab_pin.sym} 400 -220 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -560 -30 0 0 {name=Cinjp
model=cap_cmim
w={{ coupling_cap.w_um | si }}
l={{ coupling_cap.l_um | si }}
spiceprefix=X}
C {sg13g2_pr/rhigh.sym} -440 -50 0 0 {name=Rbinj
model=rhigh
w={{ bias_resistor.w_um | si }}
l={{ bias_resistor.l_um | si }}
b=0
body=VSS
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 0 0 0 {name=Minj
model={{ injection.model }}
w={{ injection.w_um | si }}
l={{ injection.l_um | si }}
ng={{ injection.ng }}
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 1 {name=Mdummy
model={{ injection.model }}
w={{ injection.w_um | si }}
l={{ injection.l_um | si }}
ng={{ injection.ng }}
spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 440 -50 0 0 {name=Rbdum
model=rhigh
w={{ bias_resistor.w_um | si }}
l={{ bias_resistor.l_um | si }}
b=0
body=VSS
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 560 -30 0 0 {name=Cinjn
model=cap_cmim
w={{ coupling_cap.w_um | si }}
l={{ coupling_cap.l_um | si }}
spiceprefix=X}
C {devices/lab_pin.sym} -560 -100 0 0 {name=l13 sig_type=std_logic lab=INJ_P}
C {devices/lab_pin.sym} -440 -100 0 0 {name=l14 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} -620 0 0 0 {name=l15 sig_type=std_logic lab=GINJ}
C {devices/lab_pin.sym} -240 -80 0 0 {name=l16 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} -240 80 0 0 {name=l17 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} -190 0 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 240 -80 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 240 80 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 190 0 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 -100 0 1 {name=l26 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 620 0 0 1 {name=l27 sig_type=std_logic lab=GDUM}
C {devices/lab_pin.sym} 560 -100 0 1 {name=l28 sig_type=std_logic lab=INJ_N}
N -720 190 -720 230 {lab=OUT_P}
N -720 290 -720 330 {lab=OUT_N}
C {sg13g2_pr/rppd.sym} -720 260 0 0 {name=Rload
model=rppd
w={{ load_resistor.w_um | si }}
l={{ load_resistor.l_um | si }}
b=0
body=VSS
spiceprefix=X}
C {devices/lab_pin.sym} -720 190 0 0 {name=l29 sig_type=std_logic lab=OUT_P}
C {devices/lab_pin.sym} -720 330 0 0 {name=l30 sig_type=std_logic lab=OUT_N}
{%- for bit in band_select %}
{%- set n = loop.index0 %}
{%- set bits = loop.length %}
{%- for side, output, x in (("p", "OUT_P", -600 + 200 * n), ("n", "OUT_N", -500 + 200 * (bits + n))) %}
{%- set node = "SB" ~ n ~ side | upper %}
{%- set label = 31 + 10 * n + (0 if side == "p" else 5) %}
N {{ x }} 190 {{ x }} 170 {lab={{ output }}}
N {{ x }} 250 {{ x }} 270 {lab={{ node }}}
N {{ x }} 270 {{ x }} 290 {lab={{ node }}}
N {{ x - 40 }} 320 {{ x - 90 }} 320 {lab=CAL{{ n }}}
N {{ x }} 350 {{ x }} 380 {lab=VSS}
N {{ x }} 320 {{ x + 50 }} 320 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} {{ x }} 220 0 0 {name=Cb{{ n }}{{ side }}
model=cap_cmim
w={{ bit.cap.w_um | si }}
l={{ bit.cap.l_um | si }}
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} {{ x - 20 }} 320 0 0 {name=Mb{{ n }}{{ side }}
model={{ bit.switch.model }}
w={{ bit.switch.w_um | si }}
l={{ bit.switch.l_um | si }}
ng={{ bit.switch.ng }}
spiceprefix=X}
C {devices/lab_pin.sym} {{ x }} 170 0 0 {name=l{{ label }} sig_type=std_logic lab={{ output }}}
C {devices/lab_pin.sym} {{ x - 90 }} 320 0 0 {name=l{{ label + 1 }} sig_type=std_logic lab=CAL{{ n }}}
C {devices/lab_pin.sym} {{ x }} 380 0 0 {name=l{{ label + 2 }} sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} {{ x + 50 }} 320 0 1 {name=l{{ label + 3 }} sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} {{ x }} 270 0 1 {name=l{{ label + 4 }} sig_type=std_logic lab={{ node }}}
{%- endfor %}
{%- endfor %}
