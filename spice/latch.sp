* latch: strobed differential latch
.subckt latch dp dn qp qn clk clkb ibias vddl vss

* input pair, biased in both phases
* The pair keeps its 20 uA while the latch holds, with its drains dumped to vddl, so the ring sees the same load in both phases. Switching the pair's tail instead moved the ring period by 8 %.
* 2u x 0.4u, the most the ring can drive, gives about 12 mV of offset, about 19 ps of bin edge at the ring's 0.64 mV/ps edge rate
Xm0 ta ibias vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
Xm1 xn dp ta vss sg13_lv_nmos w=2u l=0.4u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
Xm2 xp dn ta vss sg13_lv_nmos w=2u l=0.4u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u

* track and dump switches
Xm9 qn clkb xn vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Xm10 qp clkb xp vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Xm11 vddl clk xn vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Xm12 vddl clk xp vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u

* regeneration pair and its switched tail, 20 uA
Xm5 tt ibias vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
Xm6 tr clk tt vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Xm3 qn qp tr vss sg13_lv_nmos w=1u l=0.3u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Xm4 qp qn tr vss sg13_lv_nmos w=1u l=0.3u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u

* triode loads, about 20 kOhm
Xm7 qp vss vddl vddl sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
Xm8 qn vss vddl vddl sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u

Cwta ta vss 1f
Cwtr tr vss 1f
.ends latch
