command: none, a test case of darlock schematic and not the output of darlock size bgr
kit: ihp-sg13g2
cell: bgr
supply_v: 1.2
array:
  group: 8
  single_instances: 18
  unit_instances: 9
  k: 32
  rows: 9
  columns: 10
  dummies: 42
  sense: 1
  single_instance_ua: 3.5
  emitters: {single: 1, group: [1, 1, 1, 1, 1, 1, 1, 1]}
resistors:
  unit: {w_um: 1.0, l_um: 14.3}
  r1_segments: 40
  r2a_segments: 3
  r2b_segments: 96
  r3_segments: 1
mirror:
  finger: {w_um: 4.56, l_um: 2.5}
  a_fingers: 32
  copy: {w_um: 25.4, l_um: 13.93}
  iref_fingers: 32
  bias_fingers: 4
devices:
  cascode: {w_um: 100.0, l_um: 0.3, ng: 32}
  cascode_r3: {w_um: 3.125, l_um: 0.3}
  standing: {w_um: 0.15, l_um: 20.0}
  tail: {w_um: 8.0, l_um: 2.0, ng: 4}
  tail_second: {w_um: 2.0, l_um: 2.0}
  pair: {w_um: 8.0, l_um: 15.0}
  load: {w_um: 12.0, l_um: 13.0}
  pair_second: {w_um: 4.0, l_um: 4.0}
  load_second: {w_um: 10.0, l_um: 1.0}
  output_second: {w_um: 20.0, l_um: 1.0, ng: 2}
  sense_mirror: {w_um: 4.0, l_um: 1.0}
  release_pull: {w_um: 0.15, l_um: 20.0}
  start_bias: {w_um: 0.15, l_um: 5.0}
  start: {w_um: 1.0, l_um: 0.5}
capacitors:
  compensation: {w_um: 30.0, l_um: 30.0}
  compensation_instances: 2
  miller: {w_um: 20.0, l_um: 20.0}
sizing:                         # IREF at tt that the top's ratio check reads: 32 x 7.8125 uA
  iref_finger_ua: 7.8125
  iref_fingers: 32
