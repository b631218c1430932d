# bias: the tail bias of ilfd2 (doc/bias.md)
kit: ihp-sg13g2
cell: bias
replica:                # a finger of Minj, repeated; carries IREF while VCC is low
  w_um: 5.5
  l_um: 0.13
  ng: 1
  instances: 1
devices:
  bias_p: {w_um: 4.0, l_um: 2.0}
  tail: {w_um: 24.0, l_um: 2.0, ng: 6}
  pair: {w_um: 300.0, l_um: 3.3, ng: 30}
  sink_bias: {w_um: 60.0, l_um: 16.0, ng: 6}
  sink: {w_um: 240.0, l_um: 16.0, ng: 24}
  cascode: {w_um: 30.0, l_um: 8.0}
  mirror: {w_um: 32.0, l_um: 32.0}
  sense_p: {w_um: 1.0, l_um: 0.13}
  sense_n: {w_um: 0.3, l_um: 1.0}
  logic_p: {w_um: 1.0, l_um: 0.13}
  logic_n: {w_um: 0.5, l_um: 0.13}
  switch_p: {w_um: 2.0, l_um: 0.13}
  switch_n: {w_um: 2.0, l_um: 0.13}
  run: {w_um: 4.0, l_um: 0.13}
resistors:              # rhigh
  filter: {w_um: 0.5, l_um: 2.0}
  bias: {w_um: 0.5, l_um: 100.0}
  fold: {w_um: 0.5, l_um: 30.0}
  delay: {w_um: 0.5, l_um: 100.0}
capacitors:             # cap_cmim
  filter: {w_um: 10.0, l_um: 10.0}
  compensation: {w_um: 60.0, l_um: 60.0}
  delay: {w_um: 20.0, l_um: 20.0}
