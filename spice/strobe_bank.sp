* strobe_bank: one bank's hold flag, latch clock, counter clock gates and counter clear
.subckt strobe_bank cmp ph0 arm clr lclk lclkb cclk0 cclk1 cclr hold vddl vss

* phase 0 for this bank
* ph0d and ph0e clock the enable latches and keep their five gates each off ph0
* 2u/1u for ph0b and ph0d, which also clock the two hold latches
Xp1 ph0b ph0 vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
Xp2 ph0b ph0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Xp3 ph0d ph0b vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
Xp4 ph0d ph0b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Xp5 ph0e ph0d vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Xp6 ph0e ph0d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
Cwph0b ph0b vss 5f
Cwph0d ph0d vss 3f
Cwph0e ph0e vss 3f

* hold flag, set on the comparator level while armed
* clr wins over a set. The sequencer never arms and clears a bank at once.
* 1.5u set stack against the 0.5u keeper so cmp flips it fast at slow; 2u clear PMOS stack resets hold against holdb
Xhs1 holdb cmp hold_n vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u
Xhs2 hold_n arm vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u
Xhs3 holdb hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
Xhs4 hold_p cmp vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Xhs5 hold_p arm vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Xhs6 holdb hold hold_p vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Xhh1 hold clr vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
Xhh2 hold holdb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
Xhh3 clear_p clr vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
Xhh4 hold holdb clear_p vddl sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
Cwholdb holdb vss 3f
Cwhold hold vss 5f

* latch clock, high to hold
* sized for four latches and their wire, about 40 fF on each side
Xlc1 lclk holdb vddl vddl sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
Xlc2 lclk arm vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
Xlc3 lclk arm lclk_n vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
Xlc4 lclk_n holdb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
Xlc5 lclkb lclk vddl vddl sg13_lv_pmos w=3u l=0.13u ng=1 ad=0.9p as=0.9p pd=6.6u ps=6.6u
Xlc6 lclkb lclk vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.9p as=0.9p pd=6.6u ps=6.6u
Cwlclk lclk vss 15f
Cwlclkb lclkb vss 15f

* arm retimed on the rise of phase 0
* The sequencer's arm edge can land on any phase of the ring, so the first latch has a clocked
* feedback inverter of full strength. It regenerates a marginal sample within the half period
* before the next latch closes.
* 0.5u/0.3u clocked inverters, each drives only the next latch's gates
Xa1 arm_p1 arm vddl vddl sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
Xa2 armn ph0d arm_p1 vddl sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
Xa3 armn ph0e arm_n1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xa4 arm_n1 arm vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xa5 arma armn vddl vddl sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
Xa6 arma armn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xa7 arm_p2 arma vddl vddl sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
Xa8 armn ph0e arm_p2 vddl sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
Xa9 armn ph0d arm_n2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xa10 arm_n2 arma vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xb1 armr_p arma vddl vddl sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
Xb2 armrb ph0e armr_p vddl sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
Xb3 armrb ph0d armr_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xb4 armr_n arma vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xb5 armr armrb vddl vddl sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
Xb6 armr armrb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xb7 armrb armr vddl vddl sg13_lv_pmos w=0.15u l=2u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xb8 armrb armr vss vss sg13_lv_nmos w=0.15u l=2u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Cwarmn armn vss 1f
Cwarmrb armrb vss 1f

* gate enables, reset with the bank clear
* en0 moves just after phase 0 falls and en1 just after it rises, so each has half a period of
* set-up before the edge that it lets through, and neither gate can cut a clock pulse short.
* 1u/0.74u inverters drive the gate inputs. The keepers are 0.15u x 2u because a 0.3u x 1u keeper
* held the 0.5u clocked inverter to a 500 ps edge at typical.
Xe01 en0_p armrb vddl vddl sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
Xe02 en0 ph0d en0_p vddl sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
Xe03 en0 ph0e en0_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xe04 en0_n armrb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xe05 en0b en0 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Xe06 en0b en0 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.222p as=0.222p pd=2.08u ps=2.08u
Xe07 en0 en0b vddl vddl sg13_lv_pmos w=0.15u l=2u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xe08 en0 en0b vss vss sg13_lv_nmos w=0.15u l=2u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xe09 en0 clr vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
Xe11 en1_p en0b vddl vddl sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
Xe12 en1 ph0e en1_p vddl sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
Xe13 en1 ph0d en1_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xe14 en1_n en0b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xe15 en1b en1 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Xe16 en1b en1 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.222p as=0.222p pd=2.08u ps=2.08u
Xe17 en1 en1b vddl vddl sg13_lv_pmos w=0.15u l=2u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xe18 en1 en1b vss vss sg13_lv_nmos w=0.15u l=2u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
Xe19 en1 clr vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
Cwen0 en0 vss 1f
Cwen0b en0b vss 2f
Cwen1 en1 vss 1f
Cwen1b en1b vss 2f

* hold flag into each counter gate
* The flag reaches each gate through a latch that is shut while that gate's clock is high, as in a
* clock-gating cell, because a flag straight on the gate cut a pulse that had just begun and the
* kit flip-flop could miss it while the fine state already picked that counter. The race between
* the flag and a shutting latch now falls well inside the fine states where the logic picks the
* other counter (near state 0 for the rising-edge counter, near 4 for the falling-edge one).
* hold0 follows while phase 0 is low and hold1 while it is high
* 2u/1u clocked inverters, because 0.5u/0.3u ones with weak keepers needed 0.5 to 1.2 LSB of set-up
* 2u/1u drivers for a NOR input of 2u/0.74u and its wire. The 1u/0.5u clocked feedback, off while the
* latch follows, regenerates a flag that met it shutting
* hold1 shuts and closes its feedback on phase 0 itself, at the edge that opens its gate, because
* feedback that closed one or two inverters later left hold1 near mid-supply for about 2 LSB at slow
Xh01 hold0_p hold vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
Xh02 hold0b ph0d hold0_p vddl sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
Xh03 hold0b ph0b hold0_n vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Xh04 hold0_n hold vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Xh05 hold0 hold0b vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
Xh06 hold0 hold0b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Xh07 hold0_fp hold0 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Xh08 hold0b ph0b hold0_fp vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Xh09 hold0b ph0d hold0_fn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
Xh10 hold0_fn hold0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
Xh11 hold1_p hold vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
Xh12 hold1b ph0b hold1_p vddl sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
Xh13 hold1b ph0 hold1_n vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Xh14 hold1_n hold vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Xh15 hold1 hold1b vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
Xh16 hold1 hold1b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Xh17 hold1_fp hold1 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Xh18 hold1b ph0 hold1_fp vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Xh19 hold1b ph0b hold1_fn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
Xh20 hold1_fn hold1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
Cwhold0b hold0b vss 1f
Cwhold0 hold0 vss 2f
Cwhold1b hold1b vss 1f
Cwhold1 hold1 vss 2f

* counter clocks
* three series pull-ups of 2u each drive a counter clock input and its wire
* 0.74u parallel pull-downs match the stacked pull-up
Xc01 cclk0_p1 hold0 vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
Xc02 cclk0_p2 en0b cclk0_p1 vddl sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
Xc03 cclk0 ph0b cclk0_p2 vddl sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
Xc04 cclk0 ph0b vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.222p as=0.222p pd=2.08u ps=2.08u
Xc05 cclk0 en0b vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.222p as=0.222p pd=2.08u ps=2.08u
Xc06 cclk0 hold0 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.222p as=0.222p pd=2.08u ps=2.08u
Xc11 cclk1_p1 hold1 vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
Xc12 cclk1_p2 en1b cclk1_p1 vddl sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
Xc13 cclk1 ph0 cclk1_p2 vddl sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
Xc14 cclk1 ph0 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.222p as=0.222p pd=2.08u ps=2.08u
Xc15 cclk1 en1b vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.222p as=0.222p pd=2.08u ps=2.08u
Xc16 cclk1 hold1 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.222p as=0.222p pd=2.08u ps=2.08u

* counter clear, the bank clear alone
* A bank that never strobes keeps its count through the disarm; the logic reads the hold flag.
* 0.5u/0.3u then 1u/0.5u for two counters' clear inverters and their wire
Xr1 clrb clr vddl vddl sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
Xr2 clrb clr vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xr3 cclr clrb vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Xr4 cclr clrb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
Cwclrb clrb vss 1f
.ends strobe_bank
