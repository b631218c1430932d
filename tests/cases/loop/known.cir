* test circuit of known loop gain for tests/test_loop.py, written for this project
* G1 pulls gm v(a) out of b; b has C_b and R_L to ground and R_s to a; a has R_a and C_a.
* With its controlling voltage set to 1, the source returns v(a) = -gm Z_b Z_a / (R_s + Z_a),
* Z_b = R_L || 1/(s C_b) || (R_s + Z_a), Z_a = R_a || 1/(s C_a): T = gm Z_b Z_a / (R_s + Z_a),
* 31.25 at DC. benches/loop.py's method cuts b: G1 and C_b drive, R_L and R_s load.
.subckt known vss
G1 b vss a vss 1m
Cb b vss 20p
RL b vss 100k
Rs b a 10k
Ra a vss 50k
Ca a vss 5p
.ends known
X1 0 known
.end
