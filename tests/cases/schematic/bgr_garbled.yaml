command: none, a garbled copy of bgr.yaml, a test case of darlock schematic
kit: ihp-sg13g2
cell: bgr
supply_v: 1.2
array:
  group: 8
  unit_instances: 9
 k: 32
  rows: [9, 9
