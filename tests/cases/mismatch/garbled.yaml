kit: ihp-sg13g2
array: {unit_instances: 4, ratio: 2
core: [
