* d2s: differential to CMOS converter
.subckt d2s inp inn out ibias vddl vss

* tail, 45 uA
Xm0 tail ibias vss vss sg13_lv_nmos w=4.5u l=1u ng=1 ad=1.35p as=1.35p pd=9.6u ps=9.6u

* pair with mirror load
* The taps sit only about 0.12 V below vddl at slow, so the mirror is wide and short and its diode needs
* about 0.6 V there. A narrower or longer diode pushes the pair into triode and o1 stops near 0.9 V.
Xm1 d1 inn tail vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u
Xm2 o1 inp tail vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u
Xm3 d1 d1 vddl vddl sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
Xm4 o1 d1 vddl vddl sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u

* output inverter, sized for the phase 0 clock net
* o1 never falls below the tail node, so the PMOS is four times the NMOS to lift the threshold toward
* the middle of its swing and keep the duty cycle near 50 %.
Xm5 out o1 vddl vddl sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
Xm6 out o1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u

.ends d2s
