* ramp: differential ramp, cascoded sources with 6-bit binary trim
.subckt ramp rampp rampn vrl vrh rst rstb trim0 trim1 trim2 trim3 trim4 trim5 ibias vddh vss

* ibias input, one diode under its cascode
* Keep ibias one Vsg below vddh. Two stacked diodes left it at 0.62 V at vddh = 3.0 V, where the bias sink's cascode sat in triode.
XPib nib ibias vddh vddh sg13_hv_pmos w=20u l=2u ng=2 ad=3p as=6p pd=21.2u ps=42.4u
XPibc ibias vpc nib vddh sg13_hv_pmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u
Cwibias ibias vss 5f

* PMOS cascode gate from its own branch, about 5 uA like XP5
* the 1u/2u diode keeps every PMOS cascode and the device under it at least 0.1 V into saturation at every corner
XNpc vpc vbn2 vss vss sg13_hv_nmos w=0.8u l=2u ng=1 ad=0.24p as=0.24p pd=2.2u ps=2.2u
XPpc vpc vpc vddh vddh sg13_hv_pmos w=1u l=2u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Cwvpc vpc vss 10f

* reference copy into the trim mirror
* wide-swing reference, so the weak-inversion DAC sees the same drain voltage as its diode at every corner
XPcopy nc1 ibias vddh vddh sg13_hv_pmos w=20u l=2u ng=2 ad=3p as=6p pd=21.2u ps=42.4u
XPcopyc vgd vpc nc1 vddh sg13_hv_pmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u
XNdc vgd vbn2 nd1 vss sg13_hv_nmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u
XNd nd1 vgd vss vss sg13_hv_nmos w=66.5u l=2u ng=8 ad=10p as=12.5p pd=71.3u ps=89.1u
Cwvgd vgd vss 15f

* cascode bias for the NMOS side, fed from ibias so the loop cannot sit at zero
XP5 vbn2 ibias vddh vddh sg13_hv_pmos w=10u l=2u ng=1 ad=3p as=3p pd=20.6u ps=20.6u
XNbn vbn2 vbn2 vss vss sg13_hv_nmos w=0.8u l=2u ng=1 ad=0.24p as=0.24p pd=2.2u ps=2.2u
Cwvbn2 vbn2 vss 10f

* trim DAC, fixed 85% plus binary 30% of the reference
XNf nf1 vgd vss vss sg13_hv_nmos w=54.4u l=2u ng=8 ad=8.2p as=10.2p pd=58.5u ps=73.1u
XNfc dac vbn2 nf1 vss sg13_hv_nmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u
* bits 0 and 1 stretch L of the 1.2u finger to weights 1 and 2
* a 0.6u finger runs 35% strong from the narrow-width effect, which made the trim non-monotonic
XNb0 nb0 vgd vss vss sg13_hv_nmos w=1.2u l=10u ng=1 ad=0.36p as=0.36p pd=3u ps=3u
XNb1 nb1 vgd vss vss sg13_hv_nmos w=1.2u l=4.6u ng=1 ad=0.36p as=0.36p pd=3u ps=3u
XNb2 nb2 vgd vss vss sg13_hv_nmos w=1.2u l=2u ng=1 ad=0.36p as=0.36p pd=3u ps=3u
XNb3 nb3 vgd vss vss sg13_hv_nmos w=2.4u l=2u ng=1 ad=0.72p as=0.72p pd=5.4u ps=5.4u
XNb4 nb4 vgd vss vss sg13_hv_nmos w=4.8u l=2u ng=1 ad=1.44p as=1.44p pd=10.2u ps=10.2u
XNb5 nb5 vgd vss vss sg13_hv_nmos w=9.6u l=2u ng=1 ad=2.88p as=2.88p pd=19.8u ps=19.8u

* trim switches
* each sits in its branch's drain, so with a 1.2 V gate it also cascodes the branch
XS0 dac trim0 nb0 vss sg13_hv_nmos w=0.6u l=0.45u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
XS1 dac trim1 nb1 vss sg13_hv_nmos w=0.6u l=0.45u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
XS2 dac trim2 nb2 vss sg13_hv_nmos w=0.6u l=0.45u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
XS3 dac trim3 nb3 vss sg13_hv_nmos w=0.6u l=0.45u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
XS4 dac trim4 nb4 vss sg13_hv_nmos w=1.2u l=0.45u ng=1 ad=0.36p as=0.36p pd=3u ps=3u
XS5 dac trim5 nb5 vss sg13_hv_nmos w=2.4u l=0.45u ng=1 ad=0.72p as=0.72p pd=5.4u ps=5.4u
Cwdac dac vss 10f

* DAC output cascode on ibias
* Without it XNfc has 2.6 V across it at vddh = 3.6 V, and its impact ionization current moved the ramp current 0.05% per 100 mV.
XNfh sum ibias dac vss sg13_hv_nmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u
Cwsum sum vss 10f

* trimmed PMOS reference, wide-swing like the ibias input so the DAC's cascodes keep their headroom
XPt npt sum vddh vddh sg13_hv_pmos w=20u l=2u ng=2 ad=3p as=6p pd=21.2u ps=42.4u
XPc sum vpc npt vddh sg13_hv_pmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u
Cwnpt npt vss 5f

* rampp source, 13.0 uA at mid trim
XP1 np1 sum vddh vddh sg13_hv_pmos w=27u l=2u ng=2 ad=4.05p as=8.1p pd=28.2u ps=56.4u
XP2 rampp vpc np1 vddh sg13_hv_pmos w=13.5u l=1u ng=1 ad=4.05p as=4.05p pd=27.6u ps=27.6u

* NMOS side reference, wide-swing cascode
XP3 np3 sum vddh vddh sg13_hv_pmos w=27u l=2u ng=2 ad=4.05p as=8.1p pd=28.2u ps=56.4u
XP4 vbn1 vpc np3 vddh sg13_hv_pmos w=13.5u l=1u ng=1 ad=4.05p as=4.05p pd=27.6u ps=27.6u
XNrc vbn1 vbn2 nr1 vss sg13_hv_nmos w=28u l=2u ng=2 ad=4.2p as=8.4p pd=29.2u ps=58.4u
XNr nr1 vbn1 vss vss sg13_hv_nmos w=28u l=4u ng=4 ad=4.2p as=5.6p pd=30.4u ps=40.4u
Cwvbn1 vbn1 vss 15f

* rampn sink
* L=4u and L=2u hold 35 MOhm with only 0.55 V under rampn at the end of the ramp
XN1 nn1 vbn1 vss vss sg13_hv_nmos w=28u l=4u ng=4 ad=4.2p as=5.6p pd=30.4u ps=40.4u
XN2 rampn vbn2 nn1 vss sg13_hv_nmos w=28u l=2u ng=2 ad=4.2p as=8.4p pd=29.2u ps=58.4u

* ramp capacitors, 4 pF, about 50 times the node's parasitic load
XCp rampp vss cap_cmim w=51.6u l=51.6u
XCn rampn vss cap_cmim w=51.6u l=51.6u

* reset switches, 0.1 mV within 7 ns
XRp rampp rst vrl vss sg13_hv_nmos w=40u l=0.45u ng=4 ad=6p as=8p pd=42.4u ps=56.6u
* half-size dummy takes back the channel charge of XRp, which otherwise drops the ramp common mode by 13 mV
* a common-mode error turns into delay spread, because the preamp gain differs at 0.7 V and 1.5 V input
XRpd rampp rstb rampp vss sg13_hv_nmos w=20u l=0.45u ng=2 ad=3p as=6p pd=21.2u ps=42.4u
XRn rampn rst vrh vss sg13_hv_nmos w=40u l=0.45u ng=4 ad=6p as=8p pd=42.4u ps=56.6u
* PMOS in parallel, the NMOS alone has only 0.4 V overdrive at 1.62 V at the slow corner
XRnp rampn rstb vrh vddh sg13_hv_pmos w=40u l=0.45u ng=4 ad=6p as=8p pd=42.4u ps=56.6u
Cwrampp rampp vss 10f
Cwrampn rampn vss 10f
.ends ramp
