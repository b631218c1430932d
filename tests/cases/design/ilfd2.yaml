# The starting values of designs/ilfd2.yaml, chosen before sizing. The loader's tests edit this
# copy and the committed netlists of tests/cases/schematic were written for it, so that a new
# sizing run changes neither.
origin: starting values, chosen before sizing
command: null
kit: ihp-sg13g2
sense: sense.yaml              # Rs and Rref, the sense cell of the tail

core:
  pair:                       # Q1, Q2
    model: npn13G2
    nx: 4
  injection:                  # Minj; Mdummy is a copy
    model: sg13_lv_nmos
    w_um: 253.0
    l_um: 0.13
    ng: 46
  coupling_cap:               # INJ_P and INJ_N to the gates, cap_cmim
    w_um: 26.0
    l_um: 26.0
  bias_resistor:              # VB to each injection gate, rhigh
    w_um: 0.5
    l_um: 10.0
  tank_cap:                   # OUT_P and OUT_N to VSS, cap_cmim
    w_um: 8.0
    l_um: 8.0
  load_resistor:              # OUT_P to OUT_N, rppd
    w_um: 10.0
    l_um: 7.7
  band_select:                # CAL0 to CAL3; on each side a cap_cmim to a switch to VSS
    - cap: {w_um: 3.0, l_um: 3.0}
      switch: {model: sg13_lv_nmos, w_um: 4.0, l_um: 0.13, ng: 1}
    - cap: {w_um: 4.25, l_um: 4.25}
      switch: {model: sg13_lv_nmos, w_um: 8.0, l_um: 0.13, ng: 2}
    - cap: {w_um: 6.0, l_um: 6.0}
      switch: {model: sg13_lv_nmos, w_um: 16.0, l_um: 0.13, ng: 4}
    - cap: {w_um: 8.5, l_um: 8.5}
      switch: {model: sg13_lv_nmos, w_um: 32.0, l_um: 0.13, ng: 8}

tank_inductor:                # inductor3 from OUT_P to OUT_N, centre tap to VCC
  w_um: 5.0
  s_um: 2.1
  d_um: 160.0
  turns: 2                    # the PCell leaves the outer turn open at an odd count
sizing:                       # the tail the core is sized for, which the top's ratio check reads
  itail_a: 0.002
