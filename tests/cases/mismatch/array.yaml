command: darlock array --m 8 --k 64 --runs 100 --seed 7 -o data/array.yaml
kit: ihp-sg13g2
array:
  group: 8
  unit_instances: 8
  k: 64
  single_instance_ua: 7.0
  rows: 6
  columns: 12
  active: 72
  dummies: 40
  sense: 1
  total: 113
  hbt_share_pct: 0.287
  runs: 100
  seed: 7
core:
  r1_ohm: 1750.0
  r2_ohm: 7500.0
  r3_ohm: 2125.0
