* the circuit of known.cir with its driving half in a cell of its own, for tests/test_loop.py,
* written for this project: drv's port b is cut, and R_L, R_s and node a outside drv load it.
.subckt drv b a vss
G1 b vss a vss 1m
Cb b vss 20p
.ends drv
.subckt known vss
xd b a vss drv
RL b vss 100k
Rs b a 10k
Ra a vss 50k
Ca a vss 5p
.ends known
X1 0 known
.end
