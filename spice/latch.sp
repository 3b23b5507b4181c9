* latch: tap preamp, double-tail sense amplifier and set-reset hold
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

* input stage, fires on clk
* Its offset is divided by the preamp gain of about 3 only, so the pair is long. The inputs stay small,
* so the preamp load changes little when it fires.
* The 1u tail lets x1 and x2 fall over about 150 ps at slow, so their difference builds to about 3.5 times
* the input before they let go of the regeneration stage.
Xm3 st clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Xm4 x1 ap st vss sg13_lv_nmos w=1.5u l=0.3u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u
Xm5 x2 an st vss sg13_lv_nmos w=1.5u l=0.3u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u
Xm10 x1 clk vddl vddl sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
Xm11 x2 clk vddl vddl sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u

* regeneration stage, its own tail on clkb
* x1 and x2 hold rp and rn low while tracking and let go first on the side whose input is higher.
* Only one PMOS and one NMOS lie between the tail and ground, so it regenerates at 1.08 V and -20 C, but
* both sit near threshold there and the time constant is about 110 ps. Wider pairs did not help, because
* they load themselves.
Xm12 tp clkb vddl vddl sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
Xm6 rp rn vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
Xm7 rn rp vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
Xm8 rp rn tp vddl sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
Xm9 rn rp tp vddl sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
Xm13 rp x1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Xm24 rn x2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u

* set-reset hold, two NOR gates
Xm14 qn rp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Xm15 qn qp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Xm16 hn rp vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Xm17 qn qp hn vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Xm18 qp rn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Xm19 qp qn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Xm20 hp rn vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Xm21 qp qn hp vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u

Cwta ta vss 1f
Cwap ap vss 1f
Cwan an vss 1f
Cwst st vss 1f
.ends latch
