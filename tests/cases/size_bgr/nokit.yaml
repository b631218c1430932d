# data/array.yaml with its kit renamed nokit, a test case of darlock size bgr
command: darlock array --m 4,6,8,9,10,12,16 --k 4,8,16,32,64 --ratio 8 --budget 150
  --runs 100 --seed 7 -o data/array.yaml
kit: nokit
array:
  group: 8
  unit_instances: 9
  k: 32
  single_instance_ua: 3.5
  rows: 9
  columns: 9
  active: 81
  dummies: 40
  sense: 1
  total: 122
  hbt_share_pct: 0.2941
  runs: 100
  seed: 7
currents:
  single_instance_ua:
    -40: 2.6882
    27: 3.5
    125: 4.7232
  group_instance_na:
    -40: 10.501
    27: 13.672
    125: 18.45
dvbe_check_pct: 0.595
dvbe_check_met: false
core:
  r1_ohm: 149202.763
  r2_ohm: 348489.926
  r3_ohm: 100369.435
study:
- m: 4
  k: 4
  total: 65
  hbt_share_pct: 0.6777
  single_instance_ua: 0.8
  group_instance_na:
    -40: 19.202
    125: 33.732
  dvbe_check_pct: 0.1758
  faults:
  - share
  - dVbe
- m: 6
  k: 4
  total: 89
  hbt_share_pct: 0.5561
  single_instance_ua: 0.8
  group_instance_na:
    -40: 19.202
    125: 33.732
  dvbe_check_pct: 0.1758
  faults:
  - share
  - dVbe
- m: 8
  k: 4
  total: 113
  hbt_share_pct: 0.505
  single_instance_ua: 0.8
  group_instance_na:
    -40: 19.202
    125: 33.732
  dvbe_check_pct: 0.1758
  faults:
  - share
  - dVbe
- m: 9
  k: 4
  total: 122
  hbt_share_pct: 0.4592
  single_instance_ua: 0.8
  group_instance_na:
    -40: 19.202
    125: 33.732
  dvbe_check_pct: 0.1758
  faults:
  - share
  - dVbe
- m: 10
  k: 4
  total: 137
  hbt_share_pct: 0.4403
  single_instance_ua: 0.8
  group_instance_na:
    -40: 19.202
    125: 33.732
  dvbe_check_pct: 0.1758
  faults:
  - share
  - dVbe
- m: 12
  k: 4
  total: 155
  hbt_share_pct: 0.4198
  single_instance_ua: 0.8
  group_instance_na:
    -40: 19.202
    125: 33.732
  dvbe_check_pct: 0.1758
  faults:
  - share
  - budget
  - dVbe
- m: 16
  k: 4
  total: 197
  hbt_share_pct: 0.3574
  single_instance_ua: 0.8
  group_instance_na:
    -40: 19.202
    125: 33.732
  dvbe_check_pct: 0.1758
  faults:
  - share
  - budget
  - dVbe
- m: 4
  k: 8
  total: 65
  hbt_share_pct: 0.5807
  single_instance_ua: 0.88
  group_instance_na:
    -40: 10.561
    125: 18.56
  dvbe_check_pct: 0.1239
  faults:
  - share
  - dVbe
- m: 6
  k: 8
  total: 89
  hbt_share_pct: 0.4759
  single_instance_ua: 0.88
  group_instance_na:
    -40: 10.561
    125: 18.56
  dvbe_check_pct: 0.1239
  faults:
  - share
  - dVbe
- m: 8
  k: 8
  total: 113
  hbt_share_pct: 0.4327
  single_instance_ua: 0.88
  group_instance_na:
    -40: 10.561
    125: 18.56
  dvbe_check_pct: 0.1239
  faults:
  - share
  - dVbe
- m: 9
  k: 8
  total: 122
  hbt_share_pct: 0.3934
  single_instance_ua: 0.88
  group_instance_na:
    -40: 10.561
    125: 18.56
  dvbe_check_pct: 0.1239
  faults:
  - share
  - dVbe
- m: 10
  k: 8
  total: 137
  hbt_share_pct: 0.3772
  single_instance_ua: 0.88
  group_instance_na:
    -40: 10.561
    125: 18.56
  dvbe_check_pct: 0.1239
  faults:
  - share
  - dVbe
- m: 12
  k: 8
  total: 155
  hbt_share_pct: 0.3595
  single_instance_ua: 0.88
  group_instance_na:
    -40: 10.561
    125: 18.56
  dvbe_check_pct: 0.1239
  faults:
  - share
  - budget
  - dVbe
- m: 16
  k: 8
  total: 197
  hbt_share_pct: 0.306
  single_instance_ua: 0.88
  group_instance_na:
    -40: 10.561
    125: 18.56
  dvbe_check_pct: 0.1239
  faults:
  - share
  - budget
  - dVbe
- m: 4
  k: 16
  total: 65
  hbt_share_pct: 0.4967
  single_instance_ua: 1.75
  group_instance_na:
    -40: 10.501
    125: 18.452
  dvbe_check_pct: 0.2964
  faults:
  - share
  - dVbe
- m: 6
  k: 16
  total: 89
  hbt_share_pct: 0.4065
  single_instance_ua: 1.75
  group_instance_na:
    -40: 10.501
    125: 18.452
  dvbe_check_pct: 0.2964
  faults:
  - share
  - dVbe
- m: 8
  k: 16
  total: 113
  hbt_share_pct: 0.37
  single_instance_ua: 1.75
  group_instance_na:
    -40: 10.501
    125: 18.452
  dvbe_check_pct: 0.2964
  faults:
  - share
  - dVbe
- m: 9
  k: 16
  total: 122
  hbt_share_pct: 0.3365
  single_instance_ua: 1.75
  group_instance_na:
    -40: 10.501
    125: 18.452
  dvbe_check_pct: 0.2964
  faults:
  - share
  - dVbe
- m: 10
  k: 16
  total: 137
  hbt_share_pct: 0.3227
  single_instance_ua: 1.75
  group_instance_na:
    -40: 10.501
    125: 18.452
  dvbe_check_pct: 0.2964
  faults:
  - share
  - dVbe
- m: 12
  k: 16
  total: 155
  hbt_share_pct: 0.3074
  single_instance_ua: 1.75
  group_instance_na:
    -40: 10.501
    125: 18.452
  dvbe_check_pct: 0.2964
  faults:
  - share
  - budget
  - dVbe
- m: 16
  k: 16
  total: 197
  hbt_share_pct: 0.2616
  single_instance_ua: 1.75
  group_instance_na:
    -40: 10.501
    125: 18.452
  dvbe_check_pct: 0.2964
  faults:
  - budget
  - dVbe
- m: 4
  k: 32
  total: 65
  hbt_share_pct: 0.434
  single_instance_ua: 3.5
  group_instance_na:
    -40: 10.501
    125: 18.45
  dvbe_check_pct: 0.595
  faults:
  - share
  - dVbe
- m: 6
  k: 32
  total: 89
  hbt_share_pct: 0.3547
  single_instance_ua: 3.5
  group_instance_na:
    -40: 10.501
    125: 18.45
  dvbe_check_pct: 0.595
  faults:
  - share
  - dVbe
- m: 8
  k: 32
  total: 113
  hbt_share_pct: 0.3233
  single_instance_ua: 3.5
  group_instance_na:
    -40: 10.501
    125: 18.45
  dvbe_check_pct: 0.595
  faults:
  - share
  - dVbe
- m: 9
  k: 32
  total: 122
  hbt_share_pct: 0.2941
  single_instance_ua: 3.5
  group_instance_na:
    -40: 10.501
    125: 18.45
  dvbe_check_pct: 0.595
  faults:
  - dVbe
- m: 10
  k: 32
  total: 137
  hbt_share_pct: 0.282
  single_instance_ua: 3.5
  group_instance_na:
    -40: 10.501
    125: 18.45
  dvbe_check_pct: 0.595
  faults:
  - dVbe
- m: 12
  k: 32
  total: 155
  hbt_share_pct: 0.2684
  single_instance_ua: 3.5
  group_instance_na:
    -40: 10.501
    125: 18.45
  dvbe_check_pct: 0.595
  faults:
  - budget
  - dVbe
- m: 16
  k: 32
  total: 197
  hbt_share_pct: 0.2284
  single_instance_ua: 3.5
  group_instance_na:
    -40: 10.501
    125: 18.45
  dvbe_check_pct: 0.595
  faults:
  - budget
  - dVbe
- m: 4
  k: 64
  total: 65
  hbt_share_pct: 0.386
  single_instance_ua: 7.0
  group_instance_na:
    -40: 10.501
    125: 18.449
  dvbe_check_pct: 1.1233
  faults:
  - share
  - dVbe
- m: 6
  k: 64
  total: 89
  hbt_share_pct: 0.315
  single_instance_ua: 7.0
  group_instance_na:
    -40: 10.501
    125: 18.449
  dvbe_check_pct: 1.1233
  faults:
  - share
  - dVbe
- m: 8
  k: 64
  total: 113
  hbt_share_pct: 0.2875
  single_instance_ua: 7.0
  group_instance_na:
    -40: 10.501
    125: 18.449
  dvbe_check_pct: 1.1233
  faults:
  - dVbe
- m: 9
  k: 64
  total: 122
  hbt_share_pct: 0.2616
  single_instance_ua: 7.0
  group_instance_na:
    -40: 10.501
    125: 18.449
  dvbe_check_pct: 1.1233
  faults:
  - dVbe
- m: 10
  k: 64
  total: 137
  hbt_share_pct: 0.2508
  single_instance_ua: 7.0
  group_instance_na:
    -40: 10.501
    125: 18.449
  dvbe_check_pct: 1.1233
  faults:
  - dVbe
- m: 12
  k: 64
  total: 155
  hbt_share_pct: 0.2386
  single_instance_ua: 7.0
  group_instance_na:
    -40: 10.501
    125: 18.449
  dvbe_check_pct: 1.1233
  faults:
  - budget
  - dVbe
- m: 16
  k: 64
  total: 197
  hbt_share_pct: 0.203
  single_instance_ua: 7.0
  group_instance_na:
    -40: 10.501
    125: 18.449
  dvbe_check_pct: 1.1233
  faults:
  - budget
  - dVbe
