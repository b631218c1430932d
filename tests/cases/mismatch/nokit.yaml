kit: nokit
array: {unit_instances: 4, ratio: 2}
core: {r1_ohm: 1000, r2_ohm: 5000, r3_ohm: 2000}
