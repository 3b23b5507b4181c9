* ring_vi: control voltage to ring tail and load bias
.subckt ring_vi vctrl bias pbias vddl vss

* control transconductor
Xm1 pbias vctrl s1 vss sg13_lv_nmos w=8u l=1u ng=1 ad=2.4p as=2.4p pd=16.6u ps=16.6u
Xr1 s1 vss vss rppd w=0.5u l=42u b=0

* offset current
* sets the lock point: 50u puts it at 0.61 V at typ and 0.76 V at slow with the drawn taps,
* below the flat top of the slow tuning curve
Xr2 pbias vss vss rppd w=0.5u l=50u b=0

* load diode, a replica of the stage loads
Xm2 pbias pbias vddl vddl sg13_lv_pmos w=4u l=0.2u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u

* tail bias, 1:1 to the stage tails
Xm3 bias pbias vddl vddl sg13_lv_pmos w=4u l=0.2u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
Xm4 bias bias vss vss sg13_lv_nmos w=8u l=1u ng=1 ad=2.4p as=2.4p pd=16.6u ps=16.6u

.ends ring_vi
