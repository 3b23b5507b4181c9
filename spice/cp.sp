* cp: charge pump with an acquisition pump
.subckt cp up upb dn dnb acq start out outc1 ibias vddl vss

* acquisition PMOS gate bias
Xnref pg ibias vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Xpdio pg pg vddl vddl sg13_lv_pmos w=8u l=2u ng=2 ad=1.2p as=1.2p pd=12u ps=12u
Cwpg pg vss 5f

* acquisition NMOS gate bias
* w/l=1 keeps the sinks in strong inversion, where the drain pulls less
Xpng ng pg vddl vddl sg13_lv_pmos w=8u l=2u ng=2 ad=1.2p as=1.2p pd=12u ps=12u
Xndio ng ng vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
Cwng ng vss 5f

* phase pump, 10 uA
* Both branches steer their current between out and a dummy node that a follower holds
* at out, so the source and sink drains never swing and a short pulse carries exactly
* its share of charge. The phase pump has its own bias line, larger and longer than the
* acquisition pump's unit.
* 24u/3u PMOS: W/L=8 keeps the source saturated with 0.26 V left at slow and 0.8 V out,
* and 72 um2 holds the current to about 0.3% sigma a device (delvto 2.2 mV um)
Xnrefp pgp ibias vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Xppd pgp pgp vddl vddl sg13_lv_pmos w=24u l=3u ng=4 ad=3.6p as=5.4p pd=25.2u ps=37.8u
Cwpgp pgp vss 10f

* sink reference
* The sinks lose about 25% a volt of drain voltage even at l=6u, so both sit under
* a cascode at the same drain voltage (about 0.25 V). The replica of the up switch
* puts the reference source's drain where the output source's drain sits below 0.6 V.
* 12u/6u NMOS: W/L=2 near threshold leaves 0.15 V for the cascode at 0.4 V out,
* and 72 um2 holds the current to about 0.5% sigma a device (delvto 3.9 mV um)
Xpnp pr pgp vddl vddl sg13_lv_pmos w=24u l=3u ng=4 ad=3.6p as=5.4p pd=25.2u ps=37.8u
Xprs ngp vss pr vddl sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
Xnpc ngp ncb nsr vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
Xnpd nsr ngp vss vss sg13_lv_nmos w=12u l=6u ng=2 ad=1.8p as=3.6p pd=12.6u ps=25.2u
Cwngp ngp vss 10f
Cwpr pr vss 2f
Cwnsr nsr vss 2f

* cascode gate
* 1u/3u diode: one threshold plus 0.25 V at 10 uA
Xpcb ncb pgp vddl vddl sg13_lv_pmos w=24u l=3u ng=4 ad=3.6p as=5.4p pd=25.2u ps=37.8u
Xncb ncb ncb vss vss sg13_lv_nmos w=1u l=3u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Cwncb ncb vss 5f

* up branch
* 4u/0.13u steering pair: at 0.4 V out its source sits low with the body reverse biased,
* and 2u left the short pulses at fast unsettled
Xpsrc ps pgp vddl vddl sg13_lv_pmos w=24u l=3u ng=4 ad=3.6p as=5.4p pd=25.2u ps=37.8u
Xpsw out upb ps vddl sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
Xpdm dummy up ps vddl sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
Cwps ps vss 4f

* down branch
* 6u/0.13u steering pair: near 0.8 V out at slow 2u dropped 0.2 V and settled too slowly
* for the shortest pulses. Under the cascode instead, the pair cost gain at every corner.
* 4u/1u cascode: moderate inversion, saturated with 0.1 V across
Xnsw out dn ns vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=1.8p as=1.8p pd=12.6u ps=12.6u
Xndm dummy dnb ns vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=1.8p as=1.8p pd=12.6u ps=12.6u
Xncas ns ncb nc vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
Xnsrc nc ngp vss vss sg13_lv_nmos w=12u l=6u ng=2 ad=1.8p as=3.6p pd=12.6u ps=25.2u
Cwns ns vss 2f
Cwnc nc vss 2f

* dummy follower
* NMOS pair, because the lv NMOS threshold is low enough to follow out down to 0.4 V
* at slow. 10u/1u runs the pair in weak inversion, leaving 0.1 V on the tail there.
* The tail copies the sink reference, about 10 uA, so the follower can take a whole
* branch current while one side conducts into out.
Xftail ft ngp vss vss sg13_lv_nmos w=12u l=6u ng=2 ad=1.8p as=3.6p pd=12.6u ps=25.2u
Xfin fm out ft vss sg13_lv_nmos w=10u l=1u ng=2 ad=1.5p as=2.6p pd=11.6u ps=17.2u
Xffb dummy dummy ft vss sg13_lv_nmos w=10u l=1u ng=2 ad=1.5p as=2.6p pd=11.6u ps=17.2u
Xfld fm fm vddl vddl sg13_lv_pmos w=8u l=1u ng=2 ad=1.2p as=2.1p pd=9.6u ps=14.4u
Xfmr dummy fm vddl vddl sg13_lv_pmos w=8u l=1u ng=2 ad=1.2p as=2.1p pd=9.6u ps=14.4u
Cwft ft vss 2f
Cwfm fm vss 3f

* dummy hold
* 1 pF of MIM keeps the dummy within a few mV while one branch sits on it alone for a
* pulse, well inside the follower's settling time. At 0.5 pF the dip reached the next
* branch's steering and took 3% off the gain at fast.
Xcdm dummy vss cap_cmim w=25.8u l=25.8u
Cwdm dummy vss 5f

* acquisition pump, about 100 uA into C1 while acq is high
* The sources use l=0.5u: at l=2u the 80u source's channel charge added about 360 fC to every
* pulse, more than one ring period of pumping. Its ratio to the l=2u mirror only sets the
* acquisition gain, which need not match the phase pump.
* Only the enables touch C1, 0.3u long, and the pulse switches see the detector only while
* the pump is enabled. Switches on C1's side leaked 29 nA into C1 at fast, and inner nodes
* that every idle pulse swung to a rail fed C1 after each comparison.
Xapsrc aps pg vddl vddl sg13_lv_pmos w=20u l=0.5u ng=4 ad=3p as=3p pd=26u ps=26u
Xapsw apm upg aps vddl sg13_lv_pmos w=10u l=0.13u ng=2 ad=1.5p as=1.5p pd=13u ps=13u
Xapen outc1 pidle apm vddl sg13_lv_pmos w=10u l=0.3u ng=2 ad=1.5p as=1.5p pd=13u ps=13u
Xanen outc1 acq anm vss sg13_lv_nmos w=5u l=0.3u ng=1 ad=1.5p as=1.5p pd=10.6u ps=10.6u
Xansw anm dng ans vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.5p as=1.5p pd=10.6u ps=10.6u
Xansrc ans ng vss vss sg13_lv_nmos w=7u l=0.5u ng=2 ad=1.05p as=1.05p pd=9.4u ps=9.4u
* start path, the same source while the ring is still
Xapst apm startb aps vddl sg13_lv_pmos w=10u l=0.13u ng=2 ad=1.5p as=1.5p pd=13u ps=13u
Cwaps aps vss 5f
Cwapm apm vss 3f
Cwanm anm vss 3f
Cwans ans vss 5f

* up enable, low while acquiring or starting
* minimum gates: it switches only at the hand-over and on a stalled ring
Xnp1 pidlem acq vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Xnp2 pidle start pidlem vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Xnn1 pidle acq vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
Xnn2 pidle start vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u

* up pulse gate, NAND of up and acq
* 2u NMOS, since two in series pull the 10u switch's gate down; the 1u PMOS only release it
Xugp1 upg up vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Xugp2 upg acq vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Xugn1 upg up ugm vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
Xugn2 ugm acq vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
Cwupg upg vss 2f

* down pulse gate, NOR of dnb and acqb
* 4u PMOS, since two in series drive the 5u switch's gate up; the 0.5u NMOS only release it
Xdgp1 dgm dnb vddl vddl sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
Xdgp2 dng acqb dgm vddl sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
Xdgn1 dng dnb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
Xdgn2 dng acqb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
Cwdng dng vss 2f

* acq and start complements
Xaip acqb acq vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Xain acqb acq vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
Xsip startb start vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Xsin startb start vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
.ends cp
