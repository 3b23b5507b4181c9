* loop_filter: series R and C1, C2 across
.subckt loop_filter vctrl c1 vss

* R = 76 kOhm: 1 um wide rppd, ten 28.4 um runs
* rppd rather than rhigh, for its lower sheet spread and temperature coefficient
* 76 kOhm puts the zero far enough under the crossover to leave 52 deg in the sampled
* loop with R, C and Icp 10% off and Kvco 330 to 390 MHz/V
Xr vctrl c1 vss rppd w=1u l=28.4u b=9

* C1 = 23 pF: four 62 um squares of MIM
* kept at the acquisition pump's value, which sets the ring step a measured period
Xc1a c1 vss cap_cmim w=62u l=62u
Xc1b c1 vss cap_cmim w=62u l=62u
Xc1c c1 vss cap_cmim w=62u l=62u
Xc1d c1 vss cap_cmim w=62u l=62u

* C2 = 0.8 pF: MIM, so it tracks C1 and does not move with the control voltage
* 0.8 pF is where the worst sampled margin peaks at 76 kOhm
Xc2 vctrl vss cap_cmim w=23.1u l=23.1u
.ends loop_filter
