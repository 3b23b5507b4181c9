* prescaler: synchronous divide-by-8 and frame decode, restart clears asynchronously
.subckt prescaler ring last_state restart clk51 p0 p1 p2 ramp_rst cmp_reset vddl vss

Xrstb restartb restart vddl vss sg13g2_inv_1

* next state
Xn01 n01 p1 p0 vddl vss sg13g2_nand2_1
Xa01 a01 n01 vddl vss sg13g2_inv_1
Xd1 d1 p1 p0 vddl vss sg13g2_xor2_1
Xd2 d2 p2 a01 vddl vss sg13g2_xor2_1

* state, clk51 rises as p wraps from 7 to 0
Xp0 p0 p0b ring p0b restartb vddl vss sg13g2_dfrbp_1
Xp1 p1 p1b ring d1 restartb vddl vss sg13g2_dfrbp_1
Xp2 p2 clk51 ring d2 restartb vddl vss sg13g2_dfrbp_1

* ramp reset for p = 5 to 7 of the last state, registered one period early
Xrrd rrd last_state p2 n01 vddl vss sg13g2_and3_1
Xrr ramp_rst rrb ring rrd restartb vddl vss sg13g2_dfrbp_1

* comparator-input reset for p = 5 and 6, so it opens a ring period before a path connects
Xcrd crd last_state p2 p1b vddl vss sg13g2_and3_1
Xcr cmp_reset crb ring crd restartb vddl vss sg13g2_dfrbp_1

Cwring ring vss 10f
.ends prescaler
