* th_ota: folded-cascode OTA with PMOS input, vddh domain
.subckt th_ota inp inn out ibias vddh vss

* bias from the 10 uA sunk out of ibias
Xb0 ibias ibias vddh vddh sg13_hv_pmos w=8u l=1u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u
* 1:10 mirror gives the 100 uA tail, Vov near 0.22 V
Xtail tail ibias vddh vddh sg13_hv_pmos w=80u l=1u ng=1 as=24p ad=24p ps=160.6u pd=160.6u
Xb1 vbn ibias vddh vddh sg13_hv_pmos w=8u l=1u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u
* 1:10 against the sinks
Xb2 vbn vbn vss vss sg13_hv_nmos w=48u l=4u ng=1 as=14.4p ad=14.4p ps=96.6u pd=96.6u
Xb3 vcn ibias vddh vddh sg13_hv_pmos w=8u l=1u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u
* This diode sets the sink and cascode drains at the 0.6 V output end: about 0.3 V each at every corner.
* A narrower one starved the sinks and a wider one the cascodes.
Xb4 vcn vcn vss vss sg13_hv_nmos w=1.5u l=1.5u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u
Xb5 vcp vbn vss vss sg13_hv_nmos w=48u l=4u ng=1 as=14.4p ad=14.4p ps=96.6u pd=96.6u
* weak diode leaves about 0.5 V across the top mirror
Xb6 vcp vcp vddh vddh sg13_hv_pmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* input pair, own well tied to the tail for headroom at 1.7 V in
* hv PMOS reaches only gm/Id near 11 here, so the pair is wide
Xinp fl inp tail tail sg13_hv_pmos w=80u l=0.5u ng=1 as=24p ad=24p ps=160.6u pd=160.6u
Xinn fr inn tail tail sg13_hv_pmos w=80u l=0.5u ng=1 as=24p ad=24p ps=160.6u pd=160.6u

* folding sinks, 100 uA each
* The sinks and cascodes get only about 0.3 V each at the 0.6 V output end, where the hv NMOS
* is barely past its 0.17 V saturation voltage. L=4u halves their drain conductance there, which
* is what the 70 dB at fast needs. 1920 um2 also puts their offset at 0.3 mV at the input.
Xsl fl vbn vss vss sg13_hv_nmos w=480u l=4u ng=8 as=90p ad=72p ps=603u pd=482.4u
Xsr fr vbn vss vss sg13_hv_nmos w=480u l=4u ng=8 as=90p ad=72p ps=603u pd=482.4u

* nmos cascodes, L=1.5u for gain at 0.3 V across them
* wider or longer moves their gate pole at the fold node below 80 MHz
Xcl ml vcn fl vss sg13_hv_nmos w=160u l=1.5u ng=4 as=24p ad=36p ps=161.2u pd=241.8u
Xcr out vcn fr vss sg13_hv_nmos w=160u l=1.5u ng=4 as=24p ad=36p ps=161.2u pd=241.8u

* wide-swing cascode mirror load
Xpl ml vcp tl vddh sg13_hv_pmos w=24u l=0.5u ng=1 as=7.2p ad=7.2p ps=48.6u pd=48.6u
Xpr out vcp tr vddh sg13_hv_pmos w=24u l=0.5u ng=1 as=7.2p ad=7.2p ps=48.6u pd=48.6u
Xtl tl ml vddh vddh sg13_hv_pmos w=36u l=1u ng=1 as=10.8p ad=10.8p ps=72.6u pd=72.6u
Xtr tr ml vddh vddh sg13_hv_pmos w=36u l=1u ng=1 as=10.8p ad=10.8p ps=72.6u pd=72.6u

Cwtail tail vss 5f
Cwfl fl vss 10f
Cwfr fr vss 10f
Cwml ml vss 3f
Cwout out vss 5f
.ends th_ota
