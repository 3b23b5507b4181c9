* pfd_reset: the phase detector's reset, raised once both halves are set
.subckt pfd_reset upb dnb clear rst vddl vss

* NOR of upb and dnb; 1u PMOS stack and 0.5u NMOS balance its edges, it only drives the delay inverter
Xr1 rst_p upb vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Xr2 rst_d dnb rst_p vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Xr3 rst_d upb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
Xr4 rst_d dnb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
Cwrst_d rst_d vss 1f

* delay, a NOR with the clear so that the clear holds the reset
* l=0.2u in the first stage keeps the shortest pump pulse above 150 ps at fast, with about 400 ps at slow
* The PMOS pair in series is twice as wide as the single device it replaces, so the reset releases as fast as before.
Xr5 rst_dp clear vddl vddl sg13_lv_pmos w=1u l=0.2u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Xr5b rst_db rst_d rst_dp vddl sg13_lv_pmos w=1u l=0.2u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Xr6 rst_db rst_d vss vss sg13_lv_nmos w=0.3u l=0.2u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Xr6b rst_db clear vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
Cwrst_dp rst_dp vss 0.5f
* second inverter, 1.5u/1u to drive the four reset gates
Xr7 rst rst_db vddl vddl sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u
Xr8 rst rst_db vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Cwrst_db rst_db vss 1f
Cwrst rst vss 3f
.ends pfd_reset
