# not YAML, a test case of darlock size bgr and darlock mc
kit: ihp-sg13g2
array: [group: 8
