# INJ_P on the MIM top plate; the bottom plate's Metal5 wire leaves the keep-out unshielded
nets: [INJ_P]
subcells:
  cmim:
    at: [2, 3]
    shapes:
      MIM:
        - [0, 0, 5, 5]
      Metal5:
        - [-0.6, -0.6, 5.6, 5.6]
      Vmim:
        - [1, 1, 4, 4]
      TopMetal1:
        - [0.5, 0.5, 4.5, 4.5]
shapes:
  Metal5:
    - [7.6, 5.25, 22, 5.75]
  Metal1:
    - [0, 12, 5, 13]
labels:
  - [INJ_P, TopMetal1, 4.5, 5.5]
  - [VSS, Metal1, 2.5, 12.5]
expect:
  passed: false
  worst_gap_um: 14.0
