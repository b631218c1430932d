# a second cell that is not placed, so the file has two top cells
subcells:
  spare:
    shapes:
      Metal1:
        - [0, 0, 1, 1]
shapes:
  Metal3:
    - [0, 1.0, 20, 1.5]
labels:
  - [INJ_P, Metal3, 10, 1.25]
expect:
  error: 2 top cells
