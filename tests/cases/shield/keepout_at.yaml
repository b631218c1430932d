# 4 um slot in the Metal2 plane under INJ_P ending 2 um from a transistor's diffusion: 1 um of it lies outside the 1 um keep-out, exactly the gap limit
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
    - [-1, -3.0, 21, 0.5]
    - [-1, 0.5, 7.5, 3.0]
    - [11.5, 0.5, 21, 3.0]
  Activ:
    - [9.5, 0.7, 10.5, 1.8]
  GatPoly:
    - [9.9, 0.5, 10.1, 2.0]
labels:
  - [INJ_P, Metal3, 10, 1.25]
  - [INJ_N, Metal3, 10, -1.25]
  - [VSS, Metal3, 10, 0]
expect:
  passed: true
  worst_gap_um: 1.0
