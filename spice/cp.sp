* cp: charge pump with an acquisition pump
.subckt cp up upb dn dnb acq start out outc1 ibias vddl vss

* PMOS gate bias
* l=2u on every pump device keeps the up and down currents within 5%
Xnref pg ibias vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Xpdio pg pg vddl vddl sg13_lv_pmos w=8u l=2u ng=2 ad=1.2p as=1.2p pd=12u ps=12u
Cwpg pg vss 5f

* local NMOS gate bias
* w/l=1 keeps the sinks in strong inversion, where the drain pulls less
Xpng ng pg vddl vddl sg13_lv_pmos w=8u l=2u ng=2 ad=1.2p as=1.2p pd=12u ps=12u
Xndio ng ng vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
Cwng ng vss 5f

* phase pump, 10 uA
* switches sit at the output side, sized for 2 kOhm so they eat under 20 mV
Xpsrc ps pg vddl vddl sg13_lv_pmos w=8u l=2u ng=2 ad=1.2p as=1.2p pd=12u ps=12u
Xpsw out upb ps vddl sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
Xnsw out dn ns vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
Xnsrc ns ng vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
Cwps ps vss 2f
Cwns ns vss 2f

* acquisition pump, about 100 uA into C1, gated by acq in series with the phase detector's pulses
* The sources use l=0.5u: at l=2u the 80u source's channel charge added about 360 fC to every
* pulse, more than one ring period of pumping. Its ratio to the l=2u mirror only sets the
* acquisition gain, which need not match the phase pump.
Xapsrc aps pg vddl vddl sg13_lv_pmos w=20u l=0.5u ng=4 ad=3p as=3p pd=26u ps=26u
Xapen apm acqb aps vddl sg13_lv_pmos w=10u l=0.13u ng=2 ad=1.5p as=1.5p pd=13u ps=13u
Xapsw outc1 upb apm vddl sg13_lv_pmos w=10u l=0.13u ng=2 ad=1.5p as=1.5p pd=13u ps=13u
Xansw outc1 dn anm vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.5p as=1.5p pd=10.6u ps=10.6u
Xanen anm acq ans vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.5p as=1.5p pd=10.6u ps=10.6u
Xansrc ans ng vss vss sg13_lv_nmos w=7u l=0.5u ng=2 ad=1.05p as=1.05p pd=9.4u ps=9.4u
* start path, the same source into C1 while the ring is still
Xapst outc1 startb aps vddl sg13_lv_pmos w=10u l=0.13u ng=2 ad=1.5p as=1.5p pd=13u ps=13u
Cwaps aps vss 5f
Cwapm apm vss 3f
Cwanm anm vss 3f
Cwans ans vss 5f

* acq and start complements
Xaip acqb acq vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Xain acqb acq vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
Xsip startb start vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Xsin startb start vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
.ends cp
