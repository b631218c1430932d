command: written for tests/test_mismatch.py, a single unit of 16 beside units of 8
kit: ihp-sg13g2
array:
  group: 8
  single_instances: 16
  unit_instances: 8
  k: 64
  single_instance_ua: 7.0
  rows: 8
  columns: 10
  active: 80
  dummies: 40
  sense: 1
  total: 121
  hbt_share_pct: 0.287
  runs: 100
  seed: 7
core:
  r1_ohm: 1750.0
  r2_ohm: 7500.0
  r3_ohm: 2125.0
