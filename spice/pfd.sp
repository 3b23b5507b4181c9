* pfd: tri-state phase-frequency detector with reset delay, instances only
.subckt pfd ref ref_sync ref_select div clear up upb dn dnb vddl vss

* reference select, the synchronised reference while acquiring
Xsel ref_in ref_sync ref ref_select vddl vss sg13g2_mux2_1
Cwref_in ref_in vss 2f

Xup ref_in rst up upb vddl vss pfd_half
Xdn div rst dn dnb vddl vss pfd_half
Xrst upb dnb clear rst vddl vss pfd_reset
.ends pfd
