* yelsa: the analog core, instances only
.subckt yelsa vinp vinn vra vrb vrl vrh vcm iref ref vctrl
+ ref_sync ref_select pfd_clear start
+ div acq up dn ramp_rst track_a track_b conn_a conn_b cmp_reset sel10 sel90
+ trim0 trim1 trim2 trim3 trim4 trim5
+ arm_a arm_b clr_a clr_b ph0 cclk_a0 cclk_a1 cclk_b0 cclk_b1 cclr_a cclr_b hold_a hold_b
+ fa0 fa1 fa2 fa3 fb0 fb1 fb2 fb3 vddh vddl vss

* bias
Xbias iref ib_otap ib_otan ib_ramp ib_pre ib_hyst vbn vddh vddl vss bias

* track-and-hold controls to vddh
Xlta track_a tracka tracka_b vddh vddl vss lvl_up
Xltb track_b trackb trackb_b vddh vddl vss lvl_up
Xlca conn_a conna conna_b vddh vddl vss lvl_up
Xlcb conn_b connb connb_b vddh vddl vss lvl_up
Xls10 sel10 sel10h sel10bh vddh vddl vss lvl_up
Xls90 sel90 sel90h sel90bh vddh vddl vss lvl_up
Xlrst cmp_reset cmprst cmprst_b vddh vddl vss lvl_up

* sample path, ramp and comparator
Xth vinp vinn vra vrb thp thn sel10h sel10bh sel90h sel90bh
+ tracka tracka_b conna trackb trackb_b connb cmprst vcm ib_otap ib_otan vddh vss th
Xramp rampp rampn vrl vrh ramp_rst trim0 trim1 trim2 trim3 trim4 trim5 ib_ramp vddh vddl vss ramp_gen
Xcomp rampp rampn thp thn cmp cmpb ib_pre ib_hyst vddh vddl vss comp

* time digitizer and loop
Xtdc vctrl cmp arm_a arm_b clr_a clr_b ph0 cclk_a0 cclk_a1 cclk_b0 cclk_b1 cclr_a cclr_b
+ hold_a hold_b fa0 fa1 fa2 fa3 fb0 fb1 fb2 fb3 vbn vddl vss tdc
Xpll ref ref_sync ref_select div pfd_clear vctrl acq start up dn vbn vddl vss pll

* long nets across the core
Cwthp thp vss 20f
Cwthn thn vss 20f
Cwrampp rampp vss 20f
Cwrampn rampn vss 20f
Cwcmp cmp vss 20f
.ends yelsa
