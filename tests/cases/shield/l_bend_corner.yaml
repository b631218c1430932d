# L-bend on Metal3 with a hole in the Metal2 plane at its corner, 1.4 um long along the bend's centre line
nets: [INJ_P]
shapes:
  Metal3:
    - [0, 0, 10, 0.5]
    - [9.5, 0, 10, 10]
    - [-1, -1.5, 11.5, -0.5]
    - [10.5, -1.5, 11.5, 11]
    - [-1, 1.0, 9.0, 2.0]
    - [8.0, 1.0, 9.0, 11]
  Via2:
    - [11.0, 10.5, 11.2, 10.7]
    - [8.3, 10.5, 8.5, 10.7]
  Metal2:
    - [-1, -1.5, 11.5, -0.5]
    - [-1, -0.5, 8.8, 11]
    - [10.5, -0.5, 11.5, 11]
    - [8.8, 0.7, 10.5, 11]
labels:
  - [INJ_P, Metal3, 5, 0.25]
  - [VSS, Metal3, 5, 1.5]
expect:
  passed: false
  worst_gap_um: 1.4
