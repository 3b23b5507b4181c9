* pfd_half: one side of the phase detector, set by its input's rise and held until the reset
.subckt pfd_half in rst q qb vddl vss

* arm, set while the input is low and cleared by the reset
* 1u set and reset devices beat the weak hold pair at slow; the hold pair is 0.3u, l=1u on the NMOS side
* The hold-low pair also conducts for a moment at the input edge, before qb falls, so it is long and weak. The arm node still dips by up to 0.38 V as qb falls, which leaves the qb stack on.
Xa1 arm_p rst vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Xa2 arm in arm_p vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Xa3 arm qb arm_p vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xa4 arm rst vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Xa5 arm qb arm_n vss sg13_lv_nmos w=0.3u l=1u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xa6 arm_n in vss vss sg13_lv_nmos w=0.3u l=1u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Cwarm arm vss 1f

* state on qb, held until the reset
* qb drives the pump switches (about 20 fF) directly, so its pull-down pair is 2u wide. The minimum devices only hold the state, because at 3 MHz a pulse can outlast the input's high half.
Xs1 qb arm vddl vddl sg13_lv_pmos w=3u l=0.13u ng=1 ad=0.9p as=0.9p pd=6.6u ps=6.6u
Xs2 qb q qb_p vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xs3 qb_p in vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xs4 qb arm qb_n vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
Xs5 qb_n in vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
Xs6 qb_n q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u

* output inverter, 2u/1.2u for the pump switch and its wire
Xo1 q qb vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
Xo2 q qb vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.36p as=0.36p pd=3u ps=3u
Cwqb qb vss 3f
Cwq q vss 3f
.ends pfd_half
