# Core sizes at the corners of the range the sizing may choose, applied over designs/ilfd2.yaml.
# A mapping replaces the keys it names, a list replaces the whole entry. signoff's drc, lvs and
# pex passed on each set.

small:                        # least capacitors, resistor and switches, the most fingers
  injection: {w_um: 99.0, ng: 60}
  coupling_cap: {w_um: 15.0, l_um: 15.0}
  tank_cap: {w_um: 4.0, l_um: 4.0}
  load_resistor: {w_um: 2.0, l_um: 2.0}
  band_select:
    - &least {cap: {w_um: 2.0, l_um: 2.0}, switch: {model: sg13_lv_nmos, w_um: 1.0, l_um: 0.13, ng: 1}}
    - *least
    - *least
    - *least

large:                        # greatest capacitors, resistor and switches, the fewest fingers
  injection: {w_um: 300.0, ng: 20}
  coupling_cap: {w_um: 30.0, l_um: 30.0}
  tank_cap: {w_um: 20.0, l_um: 20.0}
  load_resistor: {w_um: 20.0, l_um: 20.0}
  band_select:
    - &greatest {cap: {w_um: 12.0, l_um: 12.0}, switch: {model: sg13_lv_nmos, w_um: 48.0, l_um: 0.13, ng: 8}}
    - *greatest
    - *greatest
    - *greatest

wide_resistor:                # a short, wide load resistor and rising bits
  injection: {w_um: 300.0, ng: 60}
  coupling_cap: {w_um: 30.0, l_um: 30.0}
  tank_cap: {w_um: 12.0, l_um: 12.0}
  load_resistor: {w_um: 20.0, l_um: 2.0}
  band_select:
    - {cap: {w_um: 2.0, l_um: 2.0}, switch: {model: sg13_lv_nmos, w_um: 6.0, l_um: 0.13, ng: 1}}
    - {cap: {w_um: 7.0, l_um: 7.0}, switch: {model: sg13_lv_nmos, w_um: 14.0, l_um: 0.13, ng: 4}}
    - {cap: {w_um: 12.0, l_um: 12.0}, switch: {model: sg13_lv_nmos, w_um: 8.0, l_um: 0.13, ng: 8}}
    - {cap: {w_um: 17.0, l_um: 17.0}, switch: {model: sg13_lv_nmos, w_um: 16.0, l_um: 0.13, ng: 8}}

long_resistor:                # a long, narrow load resistor and falling bits
  injection: {w_um: 100.0, ng: 20}
  coupling_cap: {w_um: 15.0, l_um: 15.0}
  tank_cap: {w_um: 4.0, l_um: 4.0}
  load_resistor: {w_um: 2.0, l_um: 20.0}
  band_select:
    - {cap: {w_um: 12.0, l_um: 12.0}, switch: {model: sg13_lv_nmos, w_um: 48.0, l_um: 0.13, ng: 8}}
    - {cap: {w_um: 5.0, l_um: 5.0}, switch: {model: sg13_lv_nmos, w_um: 2.0, l_um: 0.13, ng: 2}}
    - {cap: {w_um: 2.0, l_um: 2.0}, switch: {model: sg13_lv_nmos, w_um: 6.0, l_um: 0.13, ng: 1}}
    - {cap: {w_um: 1.6, l_um: 1.6}, switch: {model: sg13_lv_nmos, w_um: 4.0, l_um: 0.13, ng: 1}}

uneven:                       # sizes off the round numbers, plates that are not square, odd fingers
  injection: {w_um: 185.25, ng: 39}
  coupling_cap: {w_um: 21.13, l_um: 19.41}
  tank_cap: {w_um: 13.57, l_um: 6.03}
  load_resistor: {w_um: 3.71, l_um: 17.39}
  band_select:
    - {cap: {w_um: 2.37, l_um: 2.37}, switch: {model: sg13_lv_nmos, w_um: 8.19, l_um: 0.13, ng: 3}}
    - {cap: {w_um: 7.07, l_um: 3.19}, switch: {model: sg13_lv_nmos, w_um: 5.05, l_um: 0.13, ng: 5}}
    - {cap: {w_um: 11.93, l_um: 11.93}, switch: {model: sg13_lv_nmos, w_um: 41.93, l_um: 0.13, ng: 7}}
    - {cap: {w_um: 9.83, l_um: 4.41}, switch: {model: sg13_lv_nmos, w_um: 29.61, l_um: 0.13, ng: 9}}

narrow_injection:             # the least Minj, 4 fingers, beside the widest coupling capacitors
  injection: {w_um: 22.0, ng: 4}
  coupling_cap: {w_um: 30.0, l_um: 30.0}
  tank_cap: {w_um: 10.0, l_um: 10.0}
  load_resistor: {w_um: 10.0, l_um: 6.3}
  band_select:
    - {cap: {w_um: 1.8, l_um: 1.8}, switch: {model: sg13_lv_nmos, w_um: 4.0, l_um: 0.13, ng: 1}}
    - {cap: {w_um: 2.6, l_um: 2.6}, switch: {model: sg13_lv_nmos, w_um: 8.0, l_um: 0.13, ng: 2}}
    - {cap: {w_um: 3.6, l_um: 3.6}, switch: {model: sg13_lv_nmos, w_um: 16.0, l_um: 0.13, ng: 4}}
    - {cap: {w_um: 5.1, l_um: 5.1}, switch: {model: sg13_lv_nmos, w_um: 32.0, l_um: 0.13, ng: 8}}

eight_fingers:                # Minj of 8 fingers and the least tank capacitor
  injection: {w_um: 44.0, ng: 8}
  coupling_cap: {w_um: 15.0, l_um: 15.0}
  tank_cap: {w_um: 4.0, l_um: 4.0}
  load_resistor: {w_um: 10.0, l_um: 6.3}
  band_select:
    - {cap: {w_um: 1.8, l_um: 1.8}, switch: {model: sg13_lv_nmos, w_um: 4.0, l_um: 0.13, ng: 1}}
    - {cap: {w_um: 2.6, l_um: 2.6}, switch: {model: sg13_lv_nmos, w_um: 8.0, l_um: 0.13, ng: 2}}
    - {cap: {w_um: 3.6, l_um: 3.6}, switch: {model: sg13_lv_nmos, w_um: 16.0, l_um: 0.13, ng: 4}}
    - {cap: {w_um: 5.1, l_um: 5.1}, switch: {model: sg13_lv_nmos, w_um: 32.0, l_um: 0.13, ng: 8}}
