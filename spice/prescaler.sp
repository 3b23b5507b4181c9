* prescaler: synchronous divide-by-8 and frame decode, with a synchronous restart
.subckt prescaler ring last_state restart clk51 p0 p1 p2 ramp_rst vddl vss

* The restart is taken on the ring edge. It is released a clock-to-q after an edge, which
* leaves less than the flip-flops' recovery time before the next edge at slow.

* next state
Xn01 n01 p1 p0 vddl vss sg13g2_nand2_1
Xa01 a01 n01 vddl vss sg13g2_inv_1
Xd1 d1 p1 p0 vddl vss sg13g2_xor2_1
Xd2 d2 p2 a01 vddl vss sg13g2_xor2_1

* restart gating
Xg0 g0 p0 restart vddl vss sg13g2_nor2_1
Xg1 g1 restart d1 vddl vss sg13g2_nor2b_1
Xg2 g2 restart d2 vddl vss sg13g2_nor2b_1

* state, clk51 rises as p wraps from 7 to 0; the resets are tied off
Xp0 p0 p0b ring g0 vddl vddl vss sg13g2_dfrbp_1
Xp1 p1 p1b ring g1 vddl vddl vss sg13g2_dfrbp_1
Xp2 p2 clk51 ring g2 vddl vddl vss sg13g2_dfrbp_1

* ramp reset for p = 5 to 7 of the last state, registered one period early
Xrrd rrd last_state p2 n01 vddl vss sg13g2_and3_1
Xgr grr restart rrd vddl vss sg13g2_nor2b_1
Xrr ramp_rst rrb ring grr vddl vddl vss sg13g2_dfrbp_1

Cwring ring vss 10f
.ends prescaler
