* strobe: both banks' strobe and counter gates, instances only
.subckt strobe cmp ph0 arm_a arm_b clr_a clr_b lclk_a lclkb_a lclk_b lclkb_b
+ cclk_a0 cclk_a1 cclk_b0 cclk_b1 cclr_a cclr_b hold_a hold_b vddl vss

Xa cmp ph0 arm_a clr_a lclk_a lclkb_a cclk_a0 cclk_a1 cclr_a hold_a vddl vss strobe_bank
Xb cmp ph0 arm_b clr_b lclk_b lclkb_b cclk_b0 cclk_b1 cclr_b hold_b vddl vss strobe_bank

Cwcmp cmp vss 10f
.ends strobe
