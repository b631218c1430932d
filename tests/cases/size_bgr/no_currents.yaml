# an array study without its currents, a test case of darlock size bgr
kit: ihp-sg13g2
array:
  group: 8
  unit_instances: 9
  k: 32
  rows: 9
  columns: 9
  dummies: 40
  sense: 1
  single_instance_ua: 3.5
  hbt_share_pct: 0.29
core: {r1_ohm: 149202.8, r2_ohm: 348489.9, r3_ohm: 100369.4}
dvbe_check_pct: 0.595
