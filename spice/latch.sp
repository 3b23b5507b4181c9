* latch: tap preamp, second gain stage and double-tail sense amplifier
.subckt latch dp dn ap an qp qn clk clkb ibias vddl vss

* preamp on the tap, biased in every phase, 40 uA
* The pair is 2u x 0.45u because each 0.1 um2 of gate on a tap costs about 2 % of ring frequency at
* slow. With the kit's 3.9 mV um threshold mismatch that is about 5.8 mV of offset sigma. The two
* latches of a tap have their preamp outputs tied, so the two preamps act as one of twice the pair
* area and the tap sees 4.1 mV. On the running ring an offset counts about 1.7 times in time,
* because the gain stages lag the tap.
Xm0 ta ibias vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
Xm1 an dp ta vss sg13_lv_nmos w=2u l=0.45u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
Xm2 ap dn ta vss sg13_lv_nmos w=2u l=0.45u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u

* Miller neutralization
* Each tap also drives, through an overlap, the preamp output that moves with it. At slow and 0.8 V of
* control the ring ran at 393.4 MHz without these, 403.6 MHz with 1u and 402.1 MHz with 2u.
Xm3 ap dp ap vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Xm4 an dn an vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u

* 15 kOhm loads, a gain near 3
Xr1 vddl an vss rppd w=0.5u l=30u b=0
Xr2 vddl ap vss rppd w=0.5u l=30u b=0

* second gain stage, 20 uA into 30 kOhm
* It gives 6 to 13 from the taps to the sense amplifier's input, so the sense amplifier adds about
* 2 mV of offset sigma, and it keeps the preamp outputs away from the sense amplifier's gates.
Xm21 tb ibias vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
Xm22 bn ap tb vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
Xm23 bp an tb vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
Xr3 vddl bn vss rppd w=0.5u l=60u b=0
Xr4 vddl bp vss rppd w=0.5u l=60u b=0

* input stage, fires on clk
* The weak tail lets x1 and x2 fall over a few hundred ps, so the regeneration stage still sees their
* difference when clkb arrives after clk, as the strobe drives them. With a 1u x 0.13u tail x1 and x2
* were down before clkb at fast and the latch decided on its own mismatch, up to 40 mV at the taps.
Xm5 st clk vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
Xm6 x1 bp st vss sg13_lv_nmos w=1.5u l=0.3u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u
Xm7 x2 bn st vss sg13_lv_nmos w=1.5u l=0.3u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u
Xm8 x1 clk vddl vddl sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
Xm9 x2 clk vddl vddl sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u

* complementary gate load
* Xm6 and Xm7 have a channel under the gate only once they have fired, so they load bp and bn by about
* 3 fF more in hold, and the ring's frequency followed the bank state through both gain stages. These
* copies have their channel only while clk is low, so the load on bp and bn stays the same.
Xm24 clk bp clk vss sg13_lv_nmos w=1.5u l=0.3u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u
Xm25 clk bn clk vss sg13_lv_nmos w=1.5u l=0.3u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u

* regeneration stage on clkb
* Its tail stays on while clk is high, so qp and qn hold the decision at full swing until the bank
* tracks again, and no separate set-reset stage is needed. Both outputs are low while tracking.
Xm10 tp clkb vddl vddl sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
Xm11 qp qn vss vss sg13_lv_nmos w=2u l=0.26u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
Xm12 qn qp vss vss sg13_lv_nmos w=2u l=0.26u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u

* The pmos pair works at full gate drive against Xm15 and Xm16 while the input stage is still
* building their difference, so its threshold mismatch counts heavily on the running ring. At
* 2u x 0.13u it spread the decisions by 17 ps rms at fast; 3u x 0.2u halves that at about the
* same regeneration time.
Xm13 qp qn tp vddl sg13_lv_pmos w=3u l=0.2u ng=1 ad=0.9p as=0.9p pd=6.6u ps=6.6u
Xm14 qn qp tp vddl sg13_lv_pmos w=3u l=0.2u ng=1 ad=0.9p as=0.9p pd=6.6u ps=6.6u
Xm15 qp x1 vss vss sg13_lv_nmos w=1u l=0.26u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Xm16 qn x2 vss vss sg13_lv_nmos w=1u l=0.26u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u

.ends latch
