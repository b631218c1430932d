kit: ihp-sg13g2
array: {group: 8, unit_instances: 8, k: 64, ratio: 8, single_instance_ua: 7.0}
core: {r1_ohm: 1750.0, r2_ohm: 7500.0, r3_ohm: 2125.0}
