# INJ_P on Metal3 with a 45 degree jog, over a Metal2 ground plane
nets: [INJ_P]
shapes:
  Metal3:
    - [[0, 0], [5, 0], [10, 5], [20, 5], [20, 5.5], [9.8, 5.5], [4.8, 0.5], [0, 0.5]]
    - [-1, 7, 21, 8]
  Via2:
    - [-0.8, 7.4, -0.6, 7.6]
  Metal2:
    - [-1, -2, 21, 8]
labels:
  - [INJ_P, Metal3, 2, 0.25]
  - [VSS, Metal3, 10, 7.5]
expect:
  error: non-Manhattan
