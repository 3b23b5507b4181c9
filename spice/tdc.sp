* tdc: ring time digitizer, instances and dummy loads
.subckt tdc vctrl cmp arm_a arm_b clr_a clr_b ph0 cclk_a0 cclk_a1 cclk_b0 cclk_b1 cclr_a cclr_b
+ hold_a hold_b fa0 fa1 fa2 fa3 fb0 fb1 fb2 fb3 ibias vddl vss

* ring, the fourth stage crossed
Xvi vctrl bias pbias vddl vss ring_vi
Xr0 t3n t3p t0p t0n bias pbias vddl vss ring_stage
Xr1 t0p t0n t1p t1n bias pbias vddl vss ring_stage
Xr2 t1p t1n t2p t2n bias pbias vddl vss ring_stage
Xr3 t2p t2n t3p t3n bias pbias vddl vss ring_stage

* tap converters
Xs0 t0p t0n ph0 ibias vddl vss d2s
Xs1 t1p t1n ph1 ibias vddl vss d2s
Xs2 t2p t2n ph2 ibias vddl vss d2s
Xs3 t3p t3n ph3 ibias vddl vss d2s

* bank a latches
* The two latches of a tap share their preamp outputs (p0p to p3n).
Xla0 t0p t0n p0p p0n fa0 qa0n lclk_a lclkb_a ibias vddl vss latch
Xla1 t1p t1n p1p p1n fa1 qa1n lclk_a lclkb_a ibias vddl vss latch
Xla2 t2p t2n p2p p2n fa2 qa2n lclk_a lclkb_a ibias vddl vss latch
Xla3 t3p t3n p3p p3n fa3 qa3n lclk_a lclkb_a ibias vddl vss latch

* bank b latches
Xlb0 t0p t0n p0p p0n fb0 qb0n lclk_b lclkb_b ibias vddl vss latch
Xlb1 t1p t1n p1p p1n fb1 qb1n lclk_b lclkb_b ibias vddl vss latch
Xlb2 t2p t2n p2p p2n fb2 qb2n lclk_b lclkb_b ibias vddl vss latch
Xlb3 t3p t3n p3p p3n fb3 qb3n lclk_b lclkb_b ibias vddl vss latch

* converter loads on phases 1 to 3, equal to phase 0's
* Phase 0 drives 10u of PMOS and 5.48u of NMOS gate in the strobe and five flip-flop clock inputs
* (1.12u and 0.74u each) in the prescaler, with 10 fF of wire there. Each other phase gets the same gate
* as one dummy inverter, because unequal converter loads made the bins beside tap 0 9 % and 6 % wide.
Xd1p nd1 ph1 vddl vddl sg13_lv_pmos w=15.6u l=0.13u ng=1 ad=4.68p as=4.68p pd=31.8u ps=31.8u
Xd1n nd1 ph1 vss vss sg13_lv_nmos w=9.18u l=0.13u ng=1 ad=2.754p as=2.754p pd=18.96u ps=18.96u
Xd2p nd2 ph2 vddl vddl sg13_lv_pmos w=15.6u l=0.13u ng=1 ad=4.68p as=4.68p pd=31.8u ps=31.8u
Xd2n nd2 ph2 vss vss sg13_lv_nmos w=9.18u l=0.13u ng=1 ad=2.754p as=2.754p pd=18.96u ps=18.96u
Xd3p nd3 ph3 vddl vddl sg13_lv_pmos w=15.6u l=0.13u ng=1 ad=4.68p as=4.68p pd=31.8u ps=31.8u
Xd3n nd3 ph3 vss vss sg13_lv_nmos w=9.18u l=0.13u ng=1 ad=2.754p as=2.754p pd=18.96u ps=18.96u

* strobe and counter gates
Xst cmp ph0 arm_a arm_b clr_a clr_b lclk_a lclkb_a lclk_b lclkb_b
+ cclk_a0 cclk_a1 cclk_b0 cclk_b1 cclr_a cclr_b hold_a hold_b vddl vss strobe

* wire loads
* The bias lines run from ring_vi to the four stages outside the drawn cells.
Cwbias bias vss 10f
Cwpbias pbias vss 10f
Cwt0p t0p vss 3f
Cwt0n t0n vss 3f
Cwt1p t1p vss 3f
Cwt1n t1n vss 3f
Cwt2p t2p vss 3f
Cwt2n t2n vss 3f
Cwt3p t3p vss 3f
Cwt3n t3n vss 3f
Cwph0 ph0 vss 10f
Cwph1 ph1 vss 20f
Cwph2 ph2 vss 20f
Cwph3 ph3 vss 20f

* shared preamp outputs between the two latch cells of a tap
Cwp0p p0p vss 5f
Cwp0n p0n vss 5f
Cwp1p p1p vss 5f
Cwp1n p1n vss 5f
Cwp2p p2p vss 5f
Cwp2n p2n vss 5f
Cwp3p p3p vss 5f
Cwp3n p3n vss 5f

* latch outputs, equal wire on both sides
* Each qp also drives one data pin of the logic (1.4 fF in the typical Liberty), so each qn gets
* the same as a dummy pin load, to keep the regeneration stage balanced.
Cwfa0 fa0 vss 4f
Cwqa0n qa0n vss 4f
Cwfa1 fa1 vss 4f
Cwqa1n qa1n vss 4f
Cwfa2 fa2 vss 4f
Cwqa2n qa2n vss 4f
Cwfa3 fa3 vss 4f
Cwqa3n qa3n vss 4f
Cwfb0 fb0 vss 4f
Cwqb0n qb0n vss 4f
Cwfb1 fb1 vss 4f
Cwqb1n qb1n vss 4f
Cwfb2 fb2 vss 4f
Cwqb2n qb2n vss 4f
Cwfb3 fb3 vss 4f
Cwqb3n qb3n vss 4f
Cdqa0n qa0n vss 1.4f
Cdqa1n qa1n vss 1.4f
Cdqa2n qa2n vss 1.4f
Cdqa3n qa3n vss 1.4f
Cdqb0n qb0n vss 1.4f
Cdqb1n qb1n vss 1.4f
Cdqb2n qb2n vss 1.4f
Cdqb3n qb3n vss 1.4f
.ends tdc
