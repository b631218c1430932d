# sense: the tail's sense resistors of ilfd2 (doc/bias.md)
kit: ihp-sg13g2
cell: sense
unit: {w_um: 10.0, l_um: 3.6}   # rppd, about 100 ohm
rs_units: 8                     # in parallel: Rs, about 12.6 ohm, 25 mV at 2 mA
rref_units: 1                   # in series: Rref, IREF's 250 uA gives the same 25 mV
