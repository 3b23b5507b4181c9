* ramp bench: slope, trim reach, supply shift, output resistance, reset and power of ramp_gen on the bias block
.include spice/ramp_gen.sp
.include spice/comp.sp

* supplies, the ramp on its own meters
Vh vddhs 0 {vddh}
Rh vddhs vddh 1
Vl vddls 0 {vdd}
Rl vddls vddl 1
Vmh vddh vddhr 0
Vml vddl vddlr 0

* reference current from the bench's own 3.3 V instrument supply, which the supply step leaves alone
Visup isup 0 3.3
Iref isup iref 10u
Rirefp isup iref 10meg
Xbias iref ib_otap ib_otan ib_ramp ib_pre ib_hyst vbn vddh vddl 0 bias

* start levels
Vrl vrls 0 0.5766
Rrl vrls vrl 50
Vrh vrhs 0 1.6234
Rrh vrhs vrh 50

* reset from a flip-flop of the prescaler, high for 3 ring periods at the start of each
* 333.33 ns frame, clocked by ring edges at the frame events
* Q_N drives it, so the flip-flop's own reset starts the bench in ramp reset. Its output
* stage is the same as Q's, which drives ramp_rst in the product.
Vrst_rb rst_rbs 0 pwl(0 0 0.5n 0 0.6n {vdd})
Rrst_rb rst_rbs rst_rb 200
Vrst_d rst_ds 0 pwl(0 0 4n 0 4.1n {vdd} 330n {vdd} 330.1n 0 337n 0 337.1n {vdd})
Rrst_d rst_ds rst_d 200
Vrst_clk rst_clks 0 pwl(0 0 7.1n 0 7.2n {vdd} 8.1n {vdd} 8.2n 0
+ 333.1n 0 333.2n {vdd} 334.1n {vdd} 334.2n 0 340.4n 0 340.5n {vdd} 341.4n {vdd} 341.5n 0)
Rrst_clk rst_clks rst_clk 200
Xrst_ff rst_q rst rst_clk rst_d rst_rb vddl 0 sg13g2_dfrbp_1
Cwrst rst 0 5f

* trim, mid code 32
Vt0 t0s 0 0
Vt1 t1s 0 0
Vt2 t2s 0 0
Vt3 t3s 0 0
Vt4 t4s 0 0
Vt5 t5s 0 {vdd}
Rt0 t0s t0 1k
Rt1 t1s t1 1k
Rt2 t2s t2 1k
Rt3 t3s t3 1k
Rt4 t4s t4 1k
Rt5 t5s t5 1k

Xgen rampp rampn vrl vrh rst t0 t1 t2 t3 t4 t5 ib_ramp vddhr vddlr 0 ramp_gen
Cwrampp rampp 0 20f
Cwrampn rampn 0 20f

* comparator as the load, pixel at +full scale so it fires only after the slope window
Vinp inps 0 1.6
Vinn inns 0 0.6
Rinp inps cinp 1k
Rinn inns cinn 1k
Xcomp rampp rampn cinp cinn cmp cmpb ib_pre ib_hyst vddh vddl 0 comp
Cwcmp cmp 0 20f

* output copy for the DC sweeps, outputs forced and reset open, on its own bias block
Visup2 isup2 0 3.3
Iref2 isup2 iref2 10u
Rirefp2 isup2 iref2 10meg
Xbias2 iref2 ib2_otap ib2_otan ib2_ramp ib2_pre ib2_hyst vbn_copy vddh vddl 0 bias
Vfp fp 0 1.1
Vfn fn 0 1.1
Vroff roff 0 0
Xrout fp fn vrl vrh roff vddh t0 t1 t2 t3 t4 t5 ib2_ramp vddh 0 ramp

.csparam vddc = {vddh}
.csparam vdc = {vdd}

.control
set num_threads=1

* output resistance and current of each side
dc Vfp 0.57 1.63 0.01
let ip0 = i(Vfp)
let rp = 1/abs(deriv(i(Vfp)))
meas dc rpmin min rp
meas dc ip find i(Vfp) at=1.1
dc Vfn 0.57 1.63 0.01
let in0 = i(Vfn)
let rn = 1/abs(deriv(i(Vfn)))
meas dc rnmin min rn
meas dc in find i(Vfn) at=1.1
let rout_mohm = min(dc1.rpmin, rnmin)/1e6
let current_ua = (abs(dc1.ip) + abs(in))/2*1e6
set rout_mohm = "$&rout_mohm"
set current_ua = "$&current_ua"

* both sweeps again with 100 mV more on vddh
* the worst point of either side's swing is the current shift
let vstep = vddc + 0.1
alter Vh dc = $&vstep
dc Vfp 0.57 1.63 0.01
let ship = abs(i(Vfp)/dc1.ip0 - 1)*100
dc Vfn 0.57 1.63 0.01
let shin = abs(i(Vfn)/dc2.in0 - 1)*100
let i_shift_pct = max(vecmax(dc3.ship), vecmax(shin))
set i_shift_pct = "$&i_shift_pct"
alter Vh dc = $&vddc

* mid trim, one full frame and the next reset
save v(rampp) v(rampn) v(vrl) v(vrh) v(rst) i(Vmh) i(Vml)
tran 100p 345n
meas tran p1 find v(rampp) at=100n
meas tran p2 find v(rampp) at=300n
meas tran n1 find v(rampn) at=100n
meas tran n2 find v(rampn) at=300n
let slope = ((p2-p1) + (n1-n2))/2/0.2
set slope_mid = "$&slope"

meas tran ihavg avg i(Vmh) from=0 to=333.33n
meas tran ilavg avg i(Vml) from=0 to=333.33n
let power_mw = (abs(ihavg)*vddc + abs(ilavg)*vdc)*1e3
set power_mw = "$&power_mw"

* reset settling, against the level at the end of the pulse
let half = vdc/2
meas tran trst when v(rst)=$&half rise=1
meas tran tend when v(rst)=$&half fall=2
let tfin = tend - 0.1n
let errp = v(rampp) - v(vrl)
let errn = v(rampn) - v(vrh)
meas tran ep find errp at=$&tfin
meas tran en find errn at=$&tfin
let dp = abs(errp - ep)
let dn = abs(errn - en)
meas tran tp when dp=1e-4 fall=last from=$&trst to=$&tfin
meas tran tn when dn=1e-4 fall=last from=$&trst to=$&tfin
let reset_ns = (tn - trst)*1e9
if tp > tn
  let reset_ns = (tp - trst)*1e9
end
set reset_ns = "$&reset_ns"

* trim 0
alter Vt5 dc = 0
tran 100p 310n
meas tran p1 find v(rampp) at=100n
meas tran p2 find v(rampp) at=300n
meas tran n1 find v(rampn) at=100n
meas tran n2 find v(rampn) at=300n
let trim_low_pct = (((p2-p1) + (n1-n2))/2/0.2/$slope_mid - 1)*100
set trim_low_pct = "$&trim_low_pct"

* trim 63
alter Vt0 dc = $&vdc
alter Vt1 dc = $&vdc
alter Vt2 dc = $&vdc
alter Vt3 dc = $&vdc
alter Vt4 dc = $&vdc
alter Vt5 dc = $&vdc
tran 100p 310n
meas tran p1 find v(rampp) at=100n
meas tran p2 find v(rampp) at=300n
meas tran n1 find v(rampn) at=100n
meas tran n2 find v(rampn) at=300n
let trim_high_pct = (((p2-p1) + (n1-n2))/2/0.2/$slope_mid - 1)*100
set trim_high_pct = "$&trim_high_pct"

* trim reach left past the change that gives 7.8125 mV a side per 2.451 ns ring period
let trim_need_pct = (3.1875/$slope_mid - 1)*100
let trim_margin_pct = min($trim_high_pct - trim_need_pct, trim_need_pct - $trim_low_pct)

echo "slope_mv_per_ns = $slope_mid"
echo "current_ua = $current_ua"
echo "i_shift_pct = $i_shift_pct"
echo "trim_low_pct = $trim_low_pct"
echo "trim_high_pct = $trim_high_pct"
echo "trim_need_pct = $&trim_need_pct"
echo "trim_margin_pct = $&trim_margin_pct"
echo "rout_mohm = $rout_mohm"
echo "reset_ns = $reset_ns"
echo "power_mw = $power_mw"
.endc
.end
