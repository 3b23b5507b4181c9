* pll: reference select, phase detector, charge pump and loop filter, instances only
.subckt pll ref ref_sync ref_select div pfd_clear vctrl acq start up dn ibias vddl vss

* reference select, the synchronised reference while acquiring
Xsel ref_pfd ref_sync ref ref_select vddl vss sg13g2_mux2_1
Cwref_pfd ref_pfd vss 2f

Xpfd ref_pfd div pfd_clear up upb dn dnb vddl vss pfd
Xcp up upb dn dnb acq start vctrl c1 ibias vddl vss cp
Xlf vctrl c1 vss loop_filter
Cwvctrl vctrl vss 20f
.ends pll
