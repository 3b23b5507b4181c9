* latch: tap preamp, second gain stage, double-tail sense amplifier and output buffers
.subckt latch dp dn qp qn clk clkb ibias vddl vss

* preamp on the tap, biased in every phase, 40 uA
* The pair is 2u x 0.45u because each 0.1 um2 of gate on a tap costs about 2 % of ring frequency at
* slow. With the kit's 3.9 mV um threshold mismatch that is about 5.8 mV of offset sigma.
Xm0 ta ibias vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
Xm1 an dp ta vss sg13_lv_nmos w=2u l=0.45u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
Xm2 ap dn ta vss sg13_lv_nmos w=2u l=0.45u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u

* Miller neutralization
Xm3 ap dp ap vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Xm4 an dn an vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u

* 15 kOhm loads
Xr1 vddl an vss rppd w=0.5u l=30u b=0
Xr2 vddl ap vss rppd w=0.5u l=30u b=0

* second gain stage, 20 uA into 30 kOhm
* A gain of 5 to 10 at the sense amplifier's input keeps its offset out of the decision point, and the
* stage isolates the preamp from the sense amplifier's state.
Xm21 tb ibias vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
Xm22 bn ap tb vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
Xm23 bp an tb vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
Xr3 vddl bn vss rppd w=0.5u l=60u b=0
Xr4 vddl bp vss rppd w=0.5u l=60u b=0

* input stage, fires on clk
Xm5 st clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Xm6 x1 bp st vss sg13_lv_nmos w=1.5u l=0.3u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u
Xm7 x2 bn st vss sg13_lv_nmos w=1.5u l=0.3u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u
Xm8 x1 clk vddl vddl sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
Xm9 x2 clk vddl vddl sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u

* complementary gate load
* Xm6 and Xm7 have a channel under the gate only once they have fired, so they load bp and bn by about
* 3 fF more in hold. Through both gain stages that still moved the ring by 0.17 % at fast between both
* banks holding and both tracking. These copies have their channel only while clk is low, so the sum
* stays the same: 0.001 % at fast.
Xm24 clk bp clk vss sg13_lv_nmos w=1.5u l=0.3u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u
Xm25 clk bn clk vss sg13_lv_nmos w=1.5u l=0.3u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u

* regeneration stage on clkb
* Its tail stays on while clk is high, so rp and rn hold the decision at full swing until the bank
* tracks again, and no separate set-reset stage is needed.
Xm10 tp clkb vddl vddl sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
Xm11 rp rn vss vss sg13_lv_nmos w=2u l=0.26u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
Xm12 rn rp vss vss sg13_lv_nmos w=2u l=0.26u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
Xm13 rp rn tp vddl sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
Xm14 rn rp tp vddl sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
Xm15 rp x1 vss vss sg13_lv_nmos w=1u l=0.26u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Xm16 rn x2 vss vss sg13_lv_nmos w=1u l=0.26u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u

* output buffers
* rp and rn each see one inverter gate whatever the outputs drive. Both outputs are high while tracking.
Xm17 qn rp vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Xm18 qn rp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
Xm19 qp rn vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Xm20 qp rn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u

Cwta ta vss 1f
Cwan an vss 1f
Cwap ap vss 1f
Cwtb tb vss 1f
Cwbn bn vss 1f
Cwbp bp vss 1f
Cwst st vss 1f
.ends latch
