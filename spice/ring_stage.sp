* ring_stage: current-steering differential delay cell
.subckt ring_stage inp inn outp outn bias pbias vddl vss

* input pair
Xm1 outn inp tail vss sg13_lv_nmos w=4u l=0.2u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
Xm2 outp inn tail vss sg13_lv_nmos w=4u l=0.2u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u

* tail, equal to the bias diode in ring_vi
* L=1u for matching between stages
Xm20 tail bias vss vss sg13_lv_nmos w=8u l=1u ng=1 ad=2.4p as=2.4p pd=16.6u ps=16.6u

* triode loads on the ring_vi diode's gate
* A diode load needs a threshold of headroom and stops the ring near 320 MHz at slow, so the loads sit in triode and follow the tail current instead.
Xm3 outn pbias vddl vddl sg13_lv_pmos w=4u l=0.2u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
Xm4 outp pbias vddl vddl sg13_lv_pmos w=4u l=0.2u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u

* cross-coupled pair for loop gain
* above 1.6u the stage latches at slow
Xm5 outn outp vddl vddl sg13_lv_pmos w=1.2u l=0.2u ng=1 ad=0.36p as=0.36p pd=3u ps=3u
Xm6 outp outn vddl vddl sg13_lv_pmos w=1.2u l=0.2u ng=1 ad=0.36p as=0.36p pd=3u ps=3u

.ends ring_stage
