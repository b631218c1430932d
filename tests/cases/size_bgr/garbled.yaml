kit: ihp-sg13g2
array: [group: 8
