# INJ_P on the MIM top plate; the bottom plate's Metal5 wire runs over Metal4 ground between Metal5 ground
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
    - [8, 6.25, 23, 7.25]
    - [8, 3.75, 23, 4.75]
  Via4:
    - [22.5, 6.65, 22.7, 6.85]
    - [22.5, 4.15, 22.7, 4.35]
  Metal4:
    - [7, 3.75, 23, 7.25]
labels:
  - [INJ_P, TopMetal1, 4.5, 5.5]
  - [VSS, Metal5, 15, 6.75]
expect:
  passed: true
  worst_gap_um: 0.0
