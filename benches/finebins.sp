finebins: fine-bin widths from the latches' own thresholds
.csparam vsupply = {vdd}
.include spice/tdc.sp
.include spice/strobe.sp

Vdd vdd_src 0 {vdd}
Rdd vdd_src vddl 0.5

* bias block output stage, 10 uA into the lv NMOS line
Iref vddl vbn 10u
Rref vbn 0 10meg
Xbias vbn vbn 0 0 sg13_lv_nmos w=1u l=1u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u

* fixed control voltage near lock
Vctrl vc_src 0 0.6
Rctrl vc_src vctrl 85k
Cctrl vctrl 0 1.8p

* both banks armed and tracking after a clear
Vclr clr_src 0 PULSE(0 {vdd} 0 100p 100p 1n 100n)
Rclr clr_src clr 200
Varm arm_src 0 PULSE(0 {vdd} 1.5n 100p 100p 100n 200n)
Rarm arm_src arm 200
Vcmp cmp_src 0 0
Rcmp cmp_src cmp 200

Xtdc vctrl cmp arm arm clr clr ph0 ca0 ca1 cb0 cb1 cra crb ha hb
+ fa0 fa1 fa2 fa3 fb0 fb1 fb2 fb3 vbn vddl 0 tdc

* counter and prescaler clock inputs
Xlc0 nc0 ca0 vddl 0 sg13g2_inv_1
Xlc1 nc1 ca1 vddl 0 sg13g2_inv_1
Xlc2 nc2 cb0 vddl 0 sg13g2_inv_1
Xlc3 nc3 cb1 vddl 0 sg13g2_inv_1
Xlp0 np0 ph0 vddl 0 sg13g2_inv_1
Xlp1 np1 ph0 vddl 0 sg13g2_inv_1
Xlp2 np2 ph0 vddl 0 sg13g2_inv_1
Xlp3 np3 ph0 vddl 0 sg13g2_inv_1

.ic v(xtdc.t0p)=1.15 v(xtdc.t0n)=0.85 v(xtdc.t1p)=1.15 v(xtdc.t1n)=0.85 v(xtdc.t2p)=1.15 v(xtdc.t2n)=0.85 v(xtdc.t3p)=1.15 v(xtdc.t3n)=0.85
.tran 5p 14n

.control
set num_threads=1
save v(xtdc.qa0p) v(xtdc.qa0n) v(xtdc.qa1p) v(xtdc.qa1n) v(xtdc.qa2p) v(xtdc.qa2n) v(xtdc.qa3p) v(xtdc.qa3n)
+ v(xtdc.qb0p) v(xtdc.qb0n) v(xtdc.qb1p) v(xtdc.qb1n) v(xtdc.qb2p) v(xtdc.qb2n) v(xtdc.qb3p) v(xtdc.qb3n)
run

* state edges: latch k rising starts state k, falling starts state k+4
* A tracking latch's output crosses zero when its input crosses the latch's own offset, so these crossings
* carry the ring, tap loading and input-pair offsets into the bins. The regeneration pair's offset is not in them.
let edges = vector(18)
let da0 = v(xtdc.qa0p)-v(xtdc.qa0n)
let da1 = v(xtdc.qa1p)-v(xtdc.qa1n)
let da2 = v(xtdc.qa2p)-v(xtdc.qa2n)
let da3 = v(xtdc.qa3p)-v(xtdc.qa3n)
let db0 = v(xtdc.qb0p)-v(xtdc.qb0n)
let db1 = v(xtdc.qb1p)-v(xtdc.qb1n)
let db2 = v(xtdc.qb2p)-v(xtdc.qb2n)
let db3 = v(xtdc.qb3p)-v(xtdc.qb3n)

meas tran ta0 when da0=0 rise=1 td=6n
meas tran ta1 when da1=0 rise=1 td=ta0
meas tran ta2 when da2=0 rise=1 td=ta0
meas tran ta3 when da3=0 rise=1 td=ta0
meas tran ta4 when da0=0 fall=1 td=ta0
meas tran ta5 when da1=0 fall=1 td=ta0
meas tran ta6 when da2=0 fall=1 td=ta0
meas tran ta7 when da3=0 fall=1 td=ta0
meas tran ta8 when da0=0 rise=2 td=6n
meas tran tb0 when db0=0 rise=1 td=6n
meas tran tb1 when db1=0 rise=1 td=tb0
meas tran tb2 when db2=0 rise=1 td=tb0
meas tran tb3 when db3=0 rise=1 td=tb0
meas tran tb4 when db0=0 fall=1 td=tb0
meas tran tb5 when db1=0 fall=1 td=tb0
meas tran tb6 when db2=0 fall=1 td=tb0
meas tran tb7 when db3=0 fall=1 td=tb0
meas tran tb8 when db0=0 rise=2 td=6n

let wa = vector(8)
let wb = vector(8)
let wa[0] = ta1-ta0
let wa[1] = ta2-ta1
let wa[2] = ta3-ta2
let wa[3] = ta4-ta3
let wa[4] = ta5-ta4
let wa[5] = ta6-ta5
let wa[6] = ta7-ta6
let wa[7] = ta8-ta7
let wb[0] = tb1-tb0
let wb[1] = tb2-tb1
let wb[2] = tb3-tb2
let wb[3] = tb4-tb3
let wb[4] = tb5-tb4
let wb[5] = tb6-tb5
let wb[6] = tb7-tb6
let wb[7] = tb8-tb7
let ma = mean(wa)
let mb = mean(wb)
let ea = abs(wa/ma - 1)
let eb = abs(wb/mb - 1)
print wa wb
if vecmin(wa) <= 0 or vecmin(wb) <= 0
  echo "state edges out of order"
  quit 1
end
let dnl_lsb = vecmax(ea)
if vecmax(eb) > dnl_lsb
  let dnl_lsb = vecmax(eb)
end
let lsb_ps = (ma + mb)/2*1e12
echo "lsb_ps = $&lsb_ps"
echo "dnl_lsb = $&dnl_lsb"
.endc
.end
