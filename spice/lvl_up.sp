* lvl_up: 1.2 V logic to vddh logic
.subckt lvl_up in out outb vddh vddl vss

* input inverters on vddl
* Both latch pull-downs take their gates from these, so the logic driver sees one small
* inverter and never has to sink the latch's PMOS current.
* 3u/1.5u: turns XNb on 75 ps after the input at slow
XIp inb in vddl vddl sg13_lv_pmos w=3u l=0.13u ng=1 ad=0.9p as=0.9p pd=6.6u ps=6.6u
XIn inb in vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u
* 4u/2u: turns XNa on 110 ps after XNb at slow
XJp inbd inb vddl vddl sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
XJn inbd inb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
Cwinb inb vss 1f
Cwinbd inbd vss 1f

* cross-coupled latch
* 16u: on only 1.08 V of gate drive at slow the latch still flips within 0.8 ns into 200 fF
XNa na inbd vss vss sg13_hv_nmos w=16u l=0.45u ng=4 ad=2.4p as=3.6p pd=18.4u ps=27.6u
XNb nb inb vss vss sg13_hv_nmos w=16u l=0.45u ng=4 ad=2.4p as=3.6p pd=18.4u ps=27.6u
* weak, so the pull-downs on 1.08 V win against PMOS gates at 3.6 V
XPa na nb vddh vddh sg13_hv_pmos w=1u l=0.6u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XPb nb na vddh vddh sg13_hv_pmos w=1u l=0.6u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Cwna na vss 2f
Cwnb nb vss 2f

* output drivers for the reset switch gates
* outb follows out rather than nb, because nb rises only through its weak PMOS
* 12u/6u: the ramp's 40u reset switches are the largest load, and their reset must settle in 7 ns
XOp out na vddh vddh sg13_hv_pmos w=12u l=0.45u ng=2 ad=1.8p as=3.6p pd=13.2u ps=26.4u
XOn out na vss vss sg13_hv_nmos w=6u l=0.45u ng=1 ad=1.8p as=1.8p pd=12.6u ps=12.6u
XObp outb out vddh vddh sg13_hv_pmos w=12u l=0.45u ng=2 ad=1.8p as=3.6p pd=13.2u ps=26.4u
XObn outb out vss vss sg13_hv_nmos w=6u l=0.45u ng=1 ad=1.8p as=1.8p pd=12.6u ps=12.6u
.ends lvl_up
