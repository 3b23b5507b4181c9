* latch: tap preamp, clocked sense amplifier and set-reset hold
.subckt latch dp dn qp qn clk clkb ibias vddl vss

* preamp, biased in every phase
* 40 uA tail, 12 kOhm loads for a gain near 3
* A larger load raises the gain that multiplies what the neutralization below leaves of the overlap:
* 18 kOhm slowed the ring by 12 % at slow.
* Two latches add about 20 fF to a tap that has about 24 fF of its own, so 0.1 um2 more pair gate
* costs about 2 % of ring frequency at slow. 2u x 0.45u keeps the old lock points, about 6 mV of offset.
Xm0 ta ibias vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
Xm1 an dp ta vss sg13_lv_nmos w=2u l=0.45u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
Xm2 ap dn ta vss sg13_lv_nmos w=2u l=0.45u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
Xr1 vddl an vss rppd w=0.5u l=24u b=0
Xr2 vddl ap vss rppd w=0.5u l=24u b=0

* Miller neutralization
* Each tap also drives the preamp output that moves with it through an equal overlap, so the tap load no
* longer follows the preamp gain, which the sense amplifier's state changes. Without these the ring ran
* 6.5 % slower with both banks tracking than with both holding at slow; with them it is within 0.12 %.
Xm22 ap dp ap vss sg13_lv_nmos w=1.1u l=0.13u ng=1 ad=0.33p as=0.33p pd=2.8u ps=2.8u
Xm23 an dn an vss sg13_lv_nmos w=1.1u l=0.13u ng=1 ad=0.33p as=0.33p pd=2.8u ps=2.8u

* sense amplifier, fires on clk
Xm3 st clk vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
* Its offset is divided by the preamp gain of about 3 only, so the regeneration pair is long too.
* The inputs stay small, so the preamp load changes little when it fires.
Xm4 x1 ap st vss sg13_lv_nmos w=1.5u l=0.3u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u
Xm5 x2 an st vss sg13_lv_nmos w=1.5u l=0.3u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u
Xm6 sn sp x1 vss sg13_lv_nmos w=1u l=0.3u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Xm7 sp sn x2 vss sg13_lv_nmos w=1u l=0.3u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Xm8 sn sp vddl vddl sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Xm9 sp sn vddl vddl sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u

* precharge while tracking
Xm10 sn clk vddl vddl sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
Xm11 sp clk vddl vddl sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
Xm12 vddl clkb x1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
Xm13 vddl clkb x2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u

* set-reset hold
Xm14 qp sn vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Xm15 qp qn vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Xm16 qp qn hp vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Xm17 hp sn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Xm18 qn sp vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Xm19 qn qp vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Xm20 qn qp hn vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Xm21 hn sp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u

Cwta ta vss 1f
Cwap ap vss 1f
Cwan an vss 1f
Cwst st vss 1f
.ends latch
