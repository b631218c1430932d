# a 3 um hole in the Metal2 plane under INJ_P, over a substrate tie's Activ: a tie is no device terminal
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
    - [-1, 0.5, 8.5, 3.0]
    - [11.5, 0.5, 21, 3.0]
  Activ:
    - [8.5, 0.7, 11.5, 1.8]
  pSD:
    - [8.4, 0.6, 11.6, 1.9]
labels:
  - [INJ_P, Metal3, 10, 1.25]
  - [INJ_N, Metal3, 10, -1.25]
  - [VSS, Metal3, 10, 0]
expect:
  passed: false
  worst_gap_um: 3.0
