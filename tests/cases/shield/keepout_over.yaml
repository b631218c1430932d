# the same slot with the diffusion one grid step narrower, so 1.005 um of it lies outside the keep-out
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
    - [9.505, 0.7, 10.5, 1.8]
  GatPoly:
    - [9.9, 0.5, 10.1, 2.0]
labels:
  - [INJ_P, Metal3, 10, 1.25]
  - [INJ_N, Metal3, 10, -1.25]
  - [VSS, Metal3, 10, 0]
expect:
  passed: false
  worst_gap_um: 1.005
