# slots of 0.6 um under INJ_P and 1.3 um under INJ_N in the Metal2 plane, INJ_N named first
nets: [INJ_N, INJ_P]
shapes:
  Metal3:
    - [0, 1.0, 20, 1.5]
    - [0, -1.5, 20, -1.0]
    - [-1, 2.0, 21, 3.0]
    - [-1, -0.5, 21, 0.5]
    - [-1, -3.0, 21, -2.0]
  Via2:
    - [-0.8, 2.4, -0.6, 2.6]
    - [-0.8, -0.1, -0.6, 0.1]
    - [-0.8, -2.6, -0.6, -2.4]
  Metal2:
    - [-1, -0.5, 21, 0.5]
    - [-1, 0.5, 12.0, 3.0]
    - [12.6, 0.5, 21, 3.0]
    - [-1, -3.0, 5.0, -0.5]
    - [6.3, -3.0, 21, -0.5]
labels:
  - [INJ_P, Metal3, 10, 1.25]
  - [INJ_N, Metal3, 10, -1.25]
  - [VSS, Metal3, 10, 0]
expect:
  passed: false
  worst_gap_um: 1.3
