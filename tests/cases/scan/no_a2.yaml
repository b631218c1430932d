# designs/ilfd2.yaml of 2026-12-22 with every fitted a2 taken out, for darlock lockscan's refusal
origin: written by darlock size ilfd
command: darlock size ilfd --fin 24e9 --ratio 2 --vinj 0.2 --itail 2m -o designs/ilfd2.yaml
kit: ihp-sg13g2
sense: ../design/sense.yaml
core:
  pair:
    model: npn13G2
    nx: 4
  injection:
    model: sg13_lv_nmos
    w_um: 165.0
    l_um: 0.13
    ng: 30
  coupling_cap:
    w_um: 20.0
    l_um: 20.0
  bias_resistor:
    w_um: 0.5
    l_um: 10.0
  tank_cap:
    w_um: 7.55
    l_um: 7.55
  load_resistor:
    w_um: 10.0
    l_um: 6.3
  band_select:
  - cap:
      w_um: 2.26
      l_um: 2.26
    switch:
      model: sg13_lv_nmos
      w_um: 5.29
      l_um: 0.13
      ng: 1
  - cap:
      w_um: 3.21
      l_um: 3.21
    switch:
      model: sg13_lv_nmos
      w_um: 10.58
      l_um: 0.13
      ng: 2
  - cap:
      w_um: 4.57
      l_um: 4.57
    switch:
      model: sg13_lv_nmos
      w_um: 21.16
      l_um: 0.13
      ng: 4
  - cap:
      w_um: 6.5
      l_um: 6.5
    switch:
      model: sg13_lv_nmos
      w_um: 42.32
      l_um: 0.13
      ng: 8
tank_inductor:
  w_um: 6.0
  s_um: 2.1
  d_um: 164.5
  turns: 2
sizing:
  fin_hz: 24000000000.0
  vinj_vpp: 0.2
  itail_a: 0.002
  inductance_target_h: 1.5000000000000002e-09
  runs: 247
  tank:
    l_diff_ph: 1500.7
    k: 0.5928
    q: 12.42
  calibration_target_mhz: 24174.3
  prediction_over_transient_tt:
  - 0.841
  - 1.191
  choices:
    inductor:
      l_diff_ph: 1500.679878143551
      k: 0.5928354420621936
      q: 12.421430429627028
      candidates:
      - w_um: 4.0
        d_um: 157.5
        l_diff_ph: 1497.5
        q: 8.53
      - w_um: 5.0
        d_um: 161.5
        l_diff_ph: 1502.3
        q: 10.16
      - w_um: 6.0
        d_um: 164.5
        l_diff_ph: 1500.7
        q: 12.42
    injection:
      fingers: 30
      saturation:
        '30': 0.9766
        '38': 0.9761
        '46': 0.9755
        '54': 0.9747
    coupling:
      side_um: 20.0
      gate_mv:
        '15.0': 15.79
        '20.0': 16.84
        '26.0': 17.37
        '30.0': 17.55
    load:
      length_um: 6.3
      swing_mvpp:
        tt:
          '4.0': 232.9
          '6.0': 399.9
          '8.0': 552.7
          '10.0': 706.7
          '13.0': 946.2
          '16.0': 1173.1
        slow_cold:
          '4.0': 286.5
          '6.0': 458.8
          '8.0': 632.3
          '10.0': 813.1
          '13.0': 1103.7
          '16.0': 1355.8
        fast_hot:
          '4.0': 117.8
          '6.0': 327.4
          '8.0': 475.1
          '10.0': 612.3
          '13.0': 813.0
          '16.0': 1004.0
    band:
      rounds:
      - step_f: 5.3126792764781095e-15
        fixed_f: 1.0175167581646194e-13
        spread_f: 3.696787648421414e-14
        limit_f: 5.3126792764781095e-15
        efficiency: 0.7887328472324875
        target_hz: 24174258731.926113
        residues:
          tt_k0.59_model: 0.00035
          tt_k0.50: 0.0019
          tt_k0.75: 0.00022
          slow_cold_k0.59_model: 0.0273
          slow_cold_k0.50: 0.02572
          slow_cold_k0.75: 0.00499
          fast_hot_k0.59_model: 0.00414
          fast_hot_k0.50: 0.002
          fast_hot_k0.75: 0.00392
      - step_f: 5.2319253793851175e-15
        fixed_f: 8.67321200035832e-14
        spread_f: 3.7116809821213654e-14
        limit_f: 5.2319253793851175e-15
        efficiency: 0.6532415533225652
        target_hz: 24174258731.926113
        residues:
          tt_k0.59_model: 0.00405
          tt_k0.50: 0.00479
          tt_k0.75: 0.00389
          slow_cold_k0.59_model: 0.00034
          slow_cold_k0.50: 0.00011
          slow_cold_k0.75: 0.00441
          fast_hot_k0.59_model: 0.00384
          fast_hot_k0.50: 0.00545
          fast_hot_k0.75: 0.00027
      switch_ohm_um: 876.2172457055525
      centre_offset_hz: -174258731.92611313
      target_hz: 24174258731.926113
  cases:
    tt_k0.59_model:
      k: 0.5928
      k_from: model
      gate_bias_v: 0.5427
      tail_node_v: 0.3763
      free_running_2fo_mhz:
      - 24833.7
      - 24579.7
      - 24272.3
      - 24033.0
      - 23714.3
      - 23489.5
      - 23217.5
      - 23005.0
      code: 2
      free_2fo_mhz: 24272.3
      free_swing_mvpp: 419.1
      free_current_ma: 2.106
      lock:
        23.5 GHz:
          sideband_dbc: -60.0
          locked: true
          swing_mvpp: 432.6
          core_current_ma: 2.129
          gate_mv: 21.97
        24 GHz:
          sideband_dbc: -59.8
          locked: true
          swing_mvpp: 449.4
          core_current_ma: 2.123
          gate_mv: 17.69
        24.5 GHz:
          sideband_dbc: -60.0
          locked: true
          swing_mvpp: 454.4
          core_current_ma: 2.115
          gate_mv: 13.34
      edges_mhz:
      - 23071.9
      - 25119.9
      half_range_pct:
      - 4.945
      - 3.492
      edge_resolution_pct:
      - 0.047
      - 0.047
      a2_small_a_per_v2: 0.279
      a2_hand_a_per_v2: 0.362
      gate_vin_mv: 16.74
      predicted_half_range_pct: 4.158
    tt_k0.50:
      k: 0.5
      k_from: forced
      gate_bias_v: 0.5427
      tail_node_v: 0.3763
      free_running_2fo_mhz:
      - 24834.5
      - 24587.9
      - 24290.1
      - 24055.0
      - 23743.2
      - 23520.1
      - 23251.6
      - 23039.7
      code: 2
      free_2fo_mhz: 24290.1
      free_swing_mvpp: 398.4
      free_current_ma: 2.087
      lock:
        23.5 GHz:
          sideband_dbc: 14.6
          locked: false
          swing_mvpp: 422.1
          core_current_ma: 2.114
          gate_mv: 20.85
        24 GHz:
          sideband_dbc: -62.0
          locked: true
          swing_mvpp: 413.9
          core_current_ma: 2.123
          gate_mv: 21.47
        24.5 GHz:
          sideband_dbc: -61.4
          locked: true
          swing_mvpp: 422.4
          core_current_ma: 2.117
          gate_mv: 20.71
      edges_mhz:
      - 23601.3
      - 24956.2
      half_range_pct:
      - 2.836
      - 2.742
      edge_resolution_pct:
      - 0.047
      - 0.047
    tt_k0.75:
      k: 0.75
      k_from: forced
      gate_bias_v: 0.5427
      tail_node_v: 0.3763
      free_running_2fo_mhz:
      - 25631.3
      - 25332.4
      - 24977.2
      - 24699.9
      - 24337.4
      - 24080.3
      - 23774.1
      - 23533.9
      code: 5
      free_2fo_mhz: 24080.3
      free_swing_mvpp: 427.6
      free_current_ma: 2.112
      lock:
        23.5 GHz:
          sideband_dbc: -59.3
          locked: true
          swing_mvpp: 465.2
          core_current_ma: 2.162
          gate_mv: 28.98
        24 GHz:
          sideband_dbc: -58.8
          locked: true
          swing_mvpp: 483.9
          core_current_ma: 2.16
          gate_mv: 26.95
        24.5 GHz:
          sideband_dbc: -58.6
          locked: true
          swing_mvpp: 491.2
          core_current_ma: 2.148
          gate_mv: 23.3
      edges_mhz:
      - 22562.1
      - 25350.1
      half_range_pct:
      - 6.305
      - 5.273
      edge_resolution_pct:
      - 0.047
      - 0.047
    slow_cold_k0.59_model:
      k: 0.5928
      k_from: model
      gate_bias_v: 0.6417
      tail_node_v: 0.1903
      free_running_2fo_mhz:
      - 24182.5
      - 23920.7
      - 23604.8
      - 23358.3
      - 23031.6
      - 22800.2
      - 22521.5
      - 22303.1
      code: 0
      free_2fo_mhz: 24182.5
      free_swing_mvpp: 492.7
      free_current_ma: 2.208
      lock:
        23.5 GHz:
          sideband_dbc: -58.3
          locked: true
          swing_mvpp: 500.6
          core_current_ma: 2.201
          gate_mv: 21.62
        24 GHz:
          sideband_dbc: -76.6
          locked: true
          swing_mvpp: 532.6
          core_current_ma: 2.265
          gate_mv: 16.28
        24.5 GHz:
          sideband_dbc: -62.0
          locked: true
          swing_mvpp: 525.0
          core_current_ma: 2.199
          gate_mv: 10.79
      edges_mhz:
      - 23065.9
      - 24981.6
      half_range_pct:
      - 4.617
      - 3.305
      edge_resolution_pct:
      - 0.047
      - 0.047
      a2_small_a_per_v2: 0.292
      a2_hand_a_per_v2: 0.471
      gate_vin_mv: 16.22
      predicted_half_range_pct: 3.961
    slow_cold_k0.50:
      k: 0.5
      k_from: forced
      gate_bias_v: 0.6417
      tail_node_v: 0.1903
      free_running_2fo_mhz:
      - 24176.9
      - 23922.7
      - 23616.6
      - 23373.3
      - 23053.5
      - 22823.1
      - 22547.8
      - 22329.4
      code: 0
      free_2fo_mhz: 24176.9
      free_swing_mvpp: 459.6
      free_current_ma: 2.153
      lock:
        23.5 GHz:
          sideband_dbc: -10.6
          locked: false
          swing_mvpp: 482.5
          core_current_ma: 2.175
          gate_mv: 20.98
        24 GHz:
          sideband_dbc: -74.5
          locked: true
          swing_mvpp: 482.1
          core_current_ma: 2.218
          gate_mv: 20.48
        24.5 GHz:
          sideband_dbc: -74.2
          locked: true
          swing_mvpp: 492.5
          core_current_ma: 2.225
          gate_mv: 19.49
      edges_mhz:
      - 23513.9
      - 24805.9
      half_range_pct:
      - 2.742
      - 2.602
      edge_resolution_pct:
      - 0.047
      - 0.047
    slow_cold_k0.75:
      k: 0.75
      k_from: forced
      gate_bias_v: 0.6417
      tail_node_v: 0.1903
      free_running_2fo_mhz:
      - 25042.4
      - 24728.2
      - 24357.6
      - 24067.7
      - 23691.7
      - 23423.9
      - 23107.7
      - 22859.9
      code: 3
      free_2fo_mhz: 24067.7
      free_swing_mvpp: 502.9
      free_current_ma: 2.203
      lock:
        23.5 GHz:
          sideband_dbc: -58.8
          locked: true
          swing_mvpp: 541.1
          core_current_ma: 2.254
          gate_mv: 29.9
        24 GHz:
          sideband_dbc: -57.9
          locked: true
          swing_mvpp: 562.4
          core_current_ma: 2.248
          gate_mv: 27.26
        24.5 GHz:
          sideband_dbc: -57.3
          locked: true
          swing_mvpp: 567.7
          core_current_ma: 2.224
          gate_mv: 22.64
      edges_mhz:
      - 22618.0
      - 25258.0
      half_range_pct:
      - 6.023
      - 4.945
      edge_resolution_pct:
      - 0.047
      - 0.047
    fast_hot_k0.59_model:
      k: 0.5928
      k_from: model
      gate_bias_v: 0.4127
      tail_node_v: 0.5984
      free_running_2fo_mhz:
      - 25559.3
      - 25317.5
      - 25020.8
      - 24792.1
      - 24482.9
      - 24267.0
      - 24002.4
      - 23797.7
      code: 5
      free_2fo_mhz: 24267.0
      free_swing_mvpp: 339.1
      free_current_ma: 2.048
      lock:
        23.5 GHz:
          sideband_dbc: -65.5
          locked: true
          swing_mvpp: 357.0
          core_current_ma: 2.069
          gate_mv: 21.65
        24 GHz:
          sideband_dbc: -65.2
          locked: true
          swing_mvpp: 373.4
          core_current_ma: 2.065
          gate_mv: 18.45
        24.5 GHz:
          sideband_dbc: -65.4
          locked: true
          swing_mvpp: 377.5
          core_current_ma: 2.061
          gate_mv: 15.36
      edges_mhz:
      - 23089.7
      - 25103.1
      half_range_pct:
      - 4.852
      - 3.445
      edge_resolution_pct:
      - 0.047
      - 0.047
      a2_small_a_per_v2: 0.2168
      a2_hand_a_per_v2: 0.2496
      gate_vin_mv: 17.91
      predicted_half_range_pct: 4.1
    fast_hot_k0.50:
      k: 0.5
      k_from: forced
      gate_bias_v: 0.4127
      tail_node_v: 0.5984
      free_running_2fo_mhz:
      - 25593.7
      - 25352.9
      - 25059.1
      - 24830.1
      - 24522.8
      - 24306.0
      - 24041.8
      - 23835.8
      code: 5
      free_2fo_mhz: 24306.0
      free_swing_mvpp: 325.3
      free_current_ma: 2.041
      lock:
        23.5 GHz:
          sideband_dbc: 17.0
          locked: false
          swing_mvpp: 349.7
          core_current_ma: 2.062
          gate_mv: 21.59
        24 GHz:
          sideband_dbc: -66.6
          locked: true
          swing_mvpp: 342.0
          core_current_ma: 2.067
          gate_mv: 22.29
        24.5 GHz:
          sideband_dbc: -66.4
          locked: true
          swing_mvpp: 351.0
          core_current_ma: 2.064
          gate_mv: 21.49
      edges_mhz:
      - 23650.9
      - 24938.3
      half_range_pct:
      - 2.695
      - 2.602
      edge_resolution_pct:
      - 0.047
      - 0.047
    fast_hot_k0.75:
      k: 0.75
      k_from: forced
      gate_bias_v: 0.4127
      tail_node_v: 0.5984
      free_running_2fo_mhz:
      - 26144.8
      - 25868.9
      - 25536.0
      - 25278.7
      - 24936.6
      - 24696.6
      - 24406.2
      - 24180.8
      code: 7
      free_2fo_mhz: 24180.8
      free_swing_mvpp: 343.6
      free_current_ma: 2.048
      lock:
        23.5 GHz:
          sideband_dbc: -64.9
          locked: true
          swing_mvpp: 376.8
          core_current_ma: 2.087
          gate_mv: 27.36
        24 GHz:
          sideband_dbc: -64.3
          locked: true
          swing_mvpp: 395.4
          core_current_ma: 2.086
          gate_mv: 25.98
        24.5 GHz:
          sideband_dbc: -64.0
          locked: true
          swing_mvpp: 403.9
          core_current_ma: 2.08
          gate_mv: 23.26
      edges_mhz:
      - 22758.3
      - 25421.9
      half_range_pct:
      - 5.883
      - 5.133
      edge_resolution_pct:
      - 0.047
      - 0.047
