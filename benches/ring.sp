ring: frequency against control voltage
.csparam vsupply = {vdd}
.param vcv=0.5

* supplies, the ring on its own for its power
Vring vring_src 0 {vdd}
Rring vring_src vring 0.5
Vdd vdd_src 0 {vdd}
Rdd vdd_src vddl 0.5

* bias block output stage, 10 uA into the lv NMOS line
Iref vddl vbn 10u
Rref vbn 0 10meg
Xbias vbn vbn 0 0 sg13_lv_nmos w=1u l=1u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u

* control voltage through the loop filter's resistance
Vctrl vc_src 0 {vcv}
Rctrl vc_src vctrl 76k
Cctrl vctrl 0 0.8p

* ring
Xvi vctrl bias pbias vring 0 ring_vi
Xr0 t3n t3p t0p t0n bias pbias vring 0 ring_stage
Xr1 t0p t0n t1p t1n bias pbias vring 0 ring_stage
Xr2 t1p t1n t2p t2n bias pbias vring 0 ring_stage
Xr3 t2p t2n t3p t3n bias pbias vring 0 ring_stage
Cwbias bias 0 10f
Cwpbias pbias 0 10f
Cwt0p t0p 0 3f
Cwt0n t0n 0 3f
Cwt1p t1p 0 3f
Cwt1n t1n 0 3f
Cwt2p t2p 0 3f
Cwt2n t2n 0 3f
Cwt3p t3p 0 3f
Cwt3n t3n 0 3f

* tap converters, phase 0 into the strobe and prescaler clock inputs
Xs0 t0p t0n ph0 vbn vddl 0 d2s
Xs1 t1p t1n ph1 vbn vddl 0 d2s
Xs2 t2p t2n ph2 vbn vddl 0 d2s
Xs3 t3p t3n ph3 vbn vddl 0 d2s
Cwph0 ph0 0 10f
Cwph1 ph1 0 10f
Cwph2 ph2 0 10f
Cwph3 ph3 0 10f
Xld0 n0 ph0 vddl 0 sg13g2_inv_2
Xld1 n1 ph0 vddl 0 sg13g2_inv_1
Xld2 n2 ph0 vddl 0 sg13g2_inv_1
Xld3 n3 ph0 vddl 0 sg13g2_inv_1
Xld4 n4 ph0 vddl 0 sg13g2_inv_1

* latches, bank a tracking and bank b holding
Vtrk trk_src 0 {vdd}
Rtrk trk_src trk 100
Vhld hld_src 0 0
Rhld hld_src hld 100
Xla0 t0p t0n p0p p0n qa0p qa0n hld trk vbn vddl 0 latch
Xla1 t1p t1n p1p p1n qa1p qa1n hld trk vbn vddl 0 latch
Xla2 t2p t2n p2p p2n qa2p qa2n hld trk vbn vddl 0 latch
Xla3 t3p t3n p3p p3n qa3p qa3n hld trk vbn vddl 0 latch
Xlb0 t0p t0n p0p p0n qb0p qb0n trk hld vbn vddl 0 latch
Xlb1 t1p t1n p1p p1n qb1p qb1n trk hld vbn vddl 0 latch
Xlb2 t2p t2n p2p p2n qb2p qb2n trk hld vbn vddl 0 latch
Xlb3 t3p t3n p3p p3n qb3p qb3n trk hld vbn vddl 0 latch
* shared preamp outputs between the two latch cells of a tap
Cwp0p p0p 0 5f
Cwp0n p0n 0 5f
Cwp1p p1p 0 5f
Cwp1n p1n 0 5f
Cwp2p p2p 0 5f
Cwp2n p2n 0 5f
Cwp3p p3p 0 5f
Cwp3n p3n 0 5f

.ic v(t0p)=1.15 v(t0n)=0.85 v(t1p)=1.15 v(t1n)=0.85 v(t2p)=1.15 v(t2n)=0.85 v(t3p)=1.15 v(t3n)=0.85
.control
set num_threads=1
save v(t0p) v(t0n) v(t1p) v(t1n) v(t2p) v(t2n) v(t3p) v(t3n) v(ph0) i(Vring)

* frequency sweep, a point where the ring stops reads 0
let vlist = vector(7)*0.1+0.3
let flist = vector(7)*0
let fig = vector(8)
let k = 0
while k < 7
  let vnow = vlist[k]
  alterparam vcv = $&vnow
  reset
  tran 5p 14n
  let vd = v(t0p)-v(t0n)
  let tstart = 0
  let tstop = 0
  meas tran tstart when vd=0 rise=2
  meas tran tstop when vd=0 rise=4
  if tstop > tstart
    let flist[k] = 2/(tstop-tstart)/1e6
  end
  let k = k + 1
end
print vlist flist

* lock point by interpolation
let vlock = -1
let k = 0
while k < 6
  if flist[k] < 408.16 and flist[k+1] >= 408.16
    let vlock = vlist[k] + 0.1*(408.16 - flist[k])/(flist[k+1] - flist[k])
  end
  let k = k + 1
end
if vlock < 0
  echo "lock frequency outside 0.3 V to 0.9 V"
  quit 1
end
let fig[0] = vlock

* slope over 50 mV either side of the lock point
let vnow = fig[0] - 0.05
alterparam vcv = $&vnow
reset
tran 5p 14n
let vd = v(t0p)-v(t0n)
let tstart = 0
let tstop = 0
meas tran tstart when vd=0 rise=2
meas tran tstop when vd=0 rise=4
if tstop <= tstart
  echo "ring stopped at vctrl = $&vnow"
  quit 1
end
let fig[1] = 2/(tstop-tstart)/1e6
let vnow = fig[0] + 0.05
alterparam vcv = $&vnow
reset
tran 5p 14n
let vd = v(t0p)-v(t0n)
let tstart = 0
let tstop = 0
meas tran tstart when vd=0 rise=2
meas tran tstop when vd=0 rise=4
if tstop <= tstart
  echo "ring stopped at vctrl = $&vnow"
  quit 1
end
let fig[2] = 2/(tstop-tstart)/1e6

* stage delay and ring power at the lock point
* This run is 2 ns longer, so the converter edges after the fourth tap crossing are in it too.
let vnow = fig[0]
alterparam vcv = $&vnow
reset
tran 5p 16n
let vd = v(t0p)-v(t0n)
let tstart = 0
let tstop = 0
meas tran tstart when vd=0 rise=2
meas tran tstop when vd=0 rise=4
if tstop <= tstart
  echo "ring stopped at vctrl = $&vnow"
  quit 1
end
meas tran iring avg i(Vring) from=tstart to=tstop
let fig[3] = (tstop-tstart)/16*1e12
let fig[4] = -iring*vsupply*1e3

* phase 0 converter delay and duty cycle over the tap crossings 2 to 4
* Delay is the mean of the rising and falling edges, from the t0p/t0n crossing to ph0 at half supply.
let half = vsupply/2
let period = (tstop-tstart)/2
let delay_sum = 0
let high_sum = 0
let k = 2
while k < 5
  let tcross = 0
  let tcrossf = 0
  let trise = 0
  let tfall = 0
  meas tran tcross when vd=0 rise=$&k
  meas tran trise when v(ph0)=$&half rise=1 td=tcross
  meas tran tcrossf when vd=0 fall=1 td=tcross
  meas tran tfall when v(ph0)=$&half fall=1 td=tcrossf
  if trise <= tcross or tfall <= tcrossf or tfall <= trise
    echo "ph0 missed an edge after tap crossing $&k"
    quit 1
  end
  let delay_sum = delay_sum + (trise - tcross) + (tfall - tcrossf)
  let high_sum = high_sum + (tfall - trise)
  let k = k + 1
end
let fig[6] = delay_sum/6*1e12
let fig[7] = high_sum/3/period*100

* top frequency
let vnow = vsupply
alterparam vcv = $&vsupply
reset
tran 5p 14n
let vd = v(t0p)-v(t0n)
let tstart = 0
let tstop = 0
meas tran tstart when vd=0 rise=2
meas tran tstop when vd=0 rise=4
if tstop <= tstart
  echo "ring stopped at vctrl = $&vnow"
  quit 1
end
let fig[5] = 2/(tstop-tstart)/1e6

let vctrl_lock_v = fig[0]
let kvco_mhz_per_v = (fig[2] - fig[1])/0.1
let stage_delay_ps = fig[3]
let ring_power_mw = fig[4]
let fmax_mhz = fig[5]
echo "vctrl_lock_v = $&vctrl_lock_v"
echo "kvco_mhz_per_v = $&kvco_mhz_per_v"
echo "fmax_mhz = $&fmax_mhz"
echo "stage_delay_ps = $&stage_delay_ps"
echo "ring_power_mw = $&ring_power_mw"
let d2s_delay_ps = fig[6]
let d2s_duty_pct = fig[7]
echo "d2s_delay_ps = $&d2s_delay_ps"
echo "d2s_duty_pct = $&d2s_duty_pct"
.endc
.end
