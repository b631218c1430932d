{#- MOS #}
{%- macro mos(kind, name, x, y, drain, gate, source, body, w, l, ng) %}
{%- set top, bottom = (drain, source) if kind == "nmos" else (source, drain) %}
C {sg13g2_pr/sg13_lv_{{ kind }}.sym} {{ x }} {{ y }} 0 0 {name={{ name }}
model=sg13_lv_{{ kind }}
w={{ w | si }}
l={{ l | si }}
ng={{ ng }}
spiceprefix=X}
N {{ x + 20 }} {{ y - 30 }} {{ x + 20 }} {{ y - 50 }} {lab={{ top }}}
N {{ x + 20 }} {{ y + 30 }} {{ x + 20 }} {{ y + 50 }} {lab={{ bottom }}}
N {{ x - 20 }} {{ y }} {{ x - 40 }} {{ y }} {lab={{ gate }}}
N {{ x + 20 }} {{ y }} {{ x + 100 }} {{ y }} {lab={{ body }}}
C {devices/lab_pin.sym} {{ x + 20 }} {{ y - 50 }} 0 1 {name=l{{ name }}t sig_type=std_logic lab={{ top }}}
C {devices/lab_pin.sym} {{ x + 20 }} {{ y + 50 }} 0 1 {name=l{{ name }}b sig_type=std_logic lab={{ bottom }}}
C {devices/lab_pin.sym} {{ x - 40 }} {{ y }} 0 0 {name=l{{ name }}g sig_type=std_logic lab={{ gate }}}
C {devices/lab_pin.sym} {{ x + 100 }} {{ y }} 0 1 {name=l{{ name }}s sig_type=std_logic lab={{ body }}}
{%- endmacro %}
{#- CAPACITOR #}
{%- macro cap(name, x, y, top, bottom, plate) %}
C {sg13g2_pr/cap_cmim.sym} {{ x }} {{ y }} 0 0 {name={{ name }}
model=cap_cmim
w={{ plate.w_um | si }}
l={{ plate.l_um | si }}
spiceprefix=X}
N {{ x }} {{ y - 30 }} {{ x }} {{ y - 50 }} {lab={{ top }}}
N {{ x }} {{ y + 30 }} {{ x }} {{ y + 50 }} {lab={{ bottom }}}
C {devices/lab_pin.sym} {{ x }} {{ y - 50 }} 0 1 {name=l{{ name }}t sig_type=std_logic lab={{ top }}}
C {devices/lab_pin.sym} {{ x }} {{ y + 50 }} 0 1 {name=l{{ name }}b sig_type=std_logic lab={{ bottom }}}
{%- endmacro %}
{#- HBT CLUSTER #}
{%- macro cluster(prefix, count, x, y, net, nx=1) %}
{%- for index in range(count) %}
{%- set column = index % 12 %}
{%- set px = x + 100 * column %}
{%- set py = y + 160 * (index // 12) %}
C {sg13g2_pr/npn13G2.sym} {{ px }} {{ py }} 0 0 {name={{ prefix }}{{ index }}
model=npn13G2
spiceprefix=X
Nx={{ nx }}}
N {{ px - 20 }} {{ py }} {{ px - 20 }} {{ py - 50 }} {lab={{ net }}}
N {{ px - 20 }} {{ py - 50 }} {{ px + 20 }} {{ py - 50 }} {lab={{ net }}}
N {{ px + 20 }} {{ py - 50 }} {{ px + 20 }} {{ py - 30 }} {lab={{ net }}}
N {{ px + 20 }} {{ py }} {{ px + 20 }} {{ py + 30 }} {lab=VSS}
N {{ px + 20 }} {{ py + 30 }} {{ px + 20 }} {{ py + 50 }} {lab=VSS}
{%- if column < 11 and index < count - 1 %}
N {{ px + 20 }} {{ py - 50 }} {{ px + 80 }} {{ py - 50 }} {lab={{ net }}}
N {{ px + 20 }} {{ py + 50 }} {{ px + 120 }} {{ py + 50 }} {lab=VSS}
{%- endif %}
{%- if column == 0 %}
C {devices/lab_pin.sym} {{ px - 20 }} {{ py - 50 }} 0 0 {name=l{{ prefix }}{{ index }}c sig_type=std_logic lab={{ net }}}
C {devices/lab_pin.sym} {{ px + 20 }} {{ py + 50 }} 0 0 {name=l{{ prefix }}{{ index }}e sig_type=std_logic lab=VSS}
{%- endif %}
{%- endfor %}
{%- endmacro %}
{#- RESISTOR CHAIN #}
{%- macro chain(name, key, start, end, count, x, y, plate) %}
{%- for index in range(count) %}
{%- set top = start if index == 0 else key ~ "_" ~ index %}
{%- set bottom = end if index == count - 1 else key ~ "_" ~ (index + 1) %}
{%- set px = x + 120 * (index // 16) %}
{%- set py = y + 80 * (index % 16) %}
C {sg13g2_pr/rppd.sym} {{ px }} {{ py }} 0 0 {name={{ name }}_{{ index }}
model=rppd
w={{ plate.w_um | si }}
l={{ plate.l_um | si }}
b=0
body=VSS
spiceprefix=X}
{%- if index % 16 == 0 %}
N {{ px }} {{ py - 30 }} {{ px }} {{ py - 50 }} {lab={{ top }}}
C {devices/lab_pin.sym} {{ px }} {{ py - 50 }} 0 1 {name=l{{ name }}_{{ index }}p sig_type=std_logic lab={{ top }}}
{%- endif %}
{%- if index % 16 != 15 and index != count - 1 %}
N {{ px }} {{ py + 30 }} {{ px }} {{ py + 50 }} {lab={{ bottom }}}
{%- endif %}
C {devices/lab_pin.sym} {{ px }} {{ py + 30 }} 0 1 {name=l{{ name }}_{{ index }}m sig_type=std_logic lab={{ bottom }}}
{%- endfor %}
{%- endmacro %}
{#- RESISTOR #}
{%- macro res(model, name, x, y, top, bottom, plate) %}
C {sg13g2_pr/{{ model }}.sym} {{ x }} {{ y }} 0 0 {name={{ name }}
model={{ model }}
w={{ plate.w_um | si }}
l={{ plate.l_um | si }}
b=0
body=VSS
spiceprefix=X}
N {{ x }} {{ y - 30 }} {{ x }} {{ y - 50 }} {lab={{ top }}}
N {{ x }} {{ y + 30 }} {{ x }} {{ y + 50 }} {lab={{ bottom }}}
C {devices/lab_pin.sym} {{ x }} {{ y - 50 }} 0 1 {name=l{{ name }}t sig_type=std_logic lab={{ top }}}
C {devices/lab_pin.sym} {{ x }} {{ y + 50 }} 0 1 {name=l{{ name }}b sig_type=std_logic lab={{ bottom }}}
{%- endmacro %}
