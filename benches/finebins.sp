finebins: fine-bin widths at the sample's own locked frequency
.csparam vsupply = {vdd}
.include spice/tdc.sp
.include spice/strobe.sp

Vdd vdd_src 0 {vdd}
Rdd vdd_src vddl 0.5
Vddh vddh_src 0 {vddh}
Rddh vddh_src vddh 0.5

* bias block from its 10 uA reference; the hv sinks are left open
Iref vddh iref 10u
Rirefp vddh iref 10meg
Xbias iref ib1 ib2 ib_ramp ib_pre ib_hyst vbn vddh vddl 0 bias

* control voltage, set by the search below
* It comes through 100 Ohm rather than the filter's 85 kOhm so that a search step settles in 0.6 ns.
* C2 still sets the node's impedance at the ring frequency.
Vctrl vc_src 0 0.7
Rctrl vc_src vctrl 100
Cctrl vctrl 0 1.8p

* both banks cleared, then armed and tracking; the offset search turns these into 3 ns strobe cycles
Vclr clr_src 0 PULSE(0 {vdd} 0 100p 100p 1n 1)
Rclr clr_src clr 200
Varm arm_src 0 PULSE(0 {vdd} 1.5n 100p 100p 1 2)
Rarm arm_src arm 200
Vcmp cmp_src 0 PULSE(0 {vdd} 1 100p 100p 1 2)
Rcmp cmp_src cmp 200

Xtdc vctrl cmp arm arm clr clr ph0 ca0 ca1 cb0 cb1 cra crb ha hb
+ fa0 fa1 fa2 fa3 fb0 fb1 fb2 fb3 vbn vddl 0 tdc

* the logic's data pins on the fine bits (1.4 fF each in the typical Liberty)
Cpfa0 fa0 0 1.4f
Cpfa1 fa1 0 1.4f
Cpfa2 fa2 0 1.4f
Cpfa3 fa3 0 1.4f
Cpfb0 fb0 0 1.4f
Cpfb1 fb1 0 1.4f
Cpfb2 fb2 0 1.4f
Cpfb3 fb3 0 1.4f

* counter and prescaler clock inputs, and the prescaler's clock wire
Xlc0 nc0 ca0 vddl 0 sg13g2_inv_1
Xlc1 nc1 ca1 vddl 0 sg13g2_inv_1
Xlc2 nc2 cb0 vddl 0 sg13g2_inv_1
Xlc3 nc3 cb1 vddl 0 sg13g2_inv_1
Xlp0 np0 ph0 vddl 0 sg13g2_inv_1
Xlp1 np1 ph0 vddl 0 sg13g2_inv_1
Xlp2 np2 ph0 vddl 0 sg13g2_inv_1
Xlp3 np3 ph0 vddl 0 sg13g2_inv_1
Xlp4 np4 ph0 vddl 0 sg13g2_inv_1
Cwpre ph0 0 10f

* tap drivers for the offset search, open while the ring runs
Vf0p f0p 0 1
Vf0n f0n 0 1
Vf1p f1p 0 1
Vf1n f1n 0 1
Vf2p f2p 0 1
Vf2n f2n 0 1
Vf3p f3p 0 1
Vf3n f3n 0 1
Rf0p f0p xtdc.t0p 1e12
Rf0n f0n xtdc.t0n 1e12
Rf1p f1p xtdc.t1p 1e12
Rf1n f1n xtdc.t1n 1e12
Rf2p f2p xtdc.t2p 1e12
Rf2n f2n xtdc.t2n 1e12
Rf3p f3p xtdc.t3p 1e12
Rf3n f3n xtdc.t3n 1e12

* ring kick, the taps spread over one period as in steady oscillation
.ic v(xtdc.t0p)=1.19 v(xtdc.t0n)=0.91 v(xtdc.t1p)=1.15 v(xtdc.t1n)=0.95 v(xtdc.t2p)=1.05 v(xtdc.t2n)=1.05 v(xtdc.t3p)=0.95 v(xtdc.t3n)=1.15

.control
set num_threads=1
save v(xtdc.t0p) v(xtdc.t0n) v(xtdc.t1p) v(xtdc.t1n) v(xtdc.t2p) v(xtdc.t2n) v(xtdc.t3p) v(xtdc.t3n)
+ v(fa0) v(xtdc.qa0n) v(fa1) v(xtdc.qa1n) v(fa2) v(xtdc.qa2n) v(fa3) v(xtdc.qa3n)
+ v(fb0) v(xtdc.qb0n) v(fb1) v(xtdc.qb1n) v(fb2) v(xtdc.qb2n) v(fb3) v(xtdc.qb3n)

* lock search
* One transient runs on while the control voltage moves. It starts near each corner's lock point (0.82 V
* at slow, 0.68 V at typical and 0.54 V at fast). Each segment settles (the first one for 4 ns from the
* kick, the others 1.5 ns and 60 ns for each volt of step) and then holds one whole ring period from the
* first tap crossing after that. About 3 ns after a step the ring still lags by a quarter of its
* frequency change, and a shorter wait made the search hunt. The period sets the
* next voltage, and the crossings of the segment within 0.5 % of 408.16 MHz are the bins' reference.
* States 0 to 3 start where taps 0 to 3 rise, and states 4 to 7 where they fall.
let vc = 0.68 + 1.2*(1.2 - vsupply)
alter vctrl dc = $&vc
stop when time > 7.6n
tran 10p 100n 0 10p
set ringplot = "$curplot"
let kvco = 400
let vlast = -1
let flast = 0
let tw = 4n
let locked = 0
let pass = 0
let zero = vector(9)
while pass < 10
  let vd0 = v(xtdc.t0p)-v(xtdc.t0n)
  let vd1 = v(xtdc.t1p)-v(xtdc.t1n)
  let vd2 = v(xtdc.t2p)-v(xtdc.t2n)
  let vd3 = v(xtdc.t3p)-v(xtdc.t3n)
  let tend = time[length(time)-1]
  let first = vector(8)*0 + 1

  * first crossing of each state after the settling time, then the next nine in state order
  let start = 0
  let j = -8
  while j < 9
    let st = j + 8
    let td = tw
    if j >= 0
      let st = start + j - 8*floor((start + j)/8)
      let td = tw
      if j > 0
        let td = zero[j-1]
      end
    end
    let zc = -1
    if st = 0
      meas tran zc when vd0=0 rise=1 td=$&td
    end
    if st = 1
      meas tran zc when vd1=0 rise=1 td=$&td
    end
    if st = 2
      meas tran zc when vd2=0 rise=1 td=$&td
    end
    if st = 3
      meas tran zc when vd3=0 rise=1 td=$&td
    end
    if st = 4
      meas tran zc when vd0=0 fall=1 td=$&td
    end
    if st = 5
      meas tran zc when vd1=0 fall=1 td=$&td
    end
    if st = 6
      meas tran zc when vd2=0 fall=1 td=$&td
    end
    if st = 7
      meas tran zc when vd3=0 fall=1 td=$&td
    end
    if zc <= td
      echo "no crossing of state $&st after $&td s"
      quit 1
    end
    if j < 0
      let first[st] = zc
      if zc < first[start]
        let start = st
      end
    else
      let zero[j] = zc
    end
    let j = j + 1
  end
  if zero[8] > tend - 0.2n
    echo "the segment ends within 0.2 ns of its last crossing"
    quit 1
  end
  let period = zero[8] - zero[0]
  let fnow = 1e-6/period
  echo "lock pass $&pass: vctrl $&vc V, $&fnow MHz"
  if abs(fnow/408.16 - 1) < 5e-3
    let locked = 1
    break
  end

  * secant step once two passes are known, its slope kept between 150 and 700 MHz/V
  if pass > 0 and abs(vc - vlast) > 2e-3
    let slope = (fnow - flast)/(vc - vlast)
    if slope > 150 and slope < 700
      let kvco = slope
    end
  end
  let vlast = vc
  let flast = fnow
  let vc = vc + (408.16 - fnow)/kvco
  if vc < 0.1 or vc > vsupply
    echo "lock search left the control range at $&vc V"
    quit 1
  end
  alter vctrl dc = $&vc
  let tw = tend + 1.5n + 60n*abs(vc - vlast)
  let tnext = period
  if tnext < 2.6n
    let tnext = 2.6n
  end
  let tstop = tw + tnext*1.25 + 0.3n
  delete all
  stop when time > $&tstop
  resume
  let pass = pass + 1
end
if locked = 0
  echo "ring not locked to 408.16 MHz after ten passes"
  quit 1
end
set vclock = "$&vc"
set period = "$&period"
set start = "$&start"

* tap common mode at its two crossings, where the offsets are found
let cm = vector(4)*0
let j = 0
while j < 8
  let st = start + j - 8*floor((start + j)/8)
  let kk = st - 4*floor(st/4)
  let tz = zero[j]
  if kk = 0
    meas tran vcm find v(xtdc.t0p) at=$&tz
  end
  if kk = 1
    meas tran vcm find v(xtdc.t1p) at=$&tz
  end
  if kk = 2
    meas tran vcm find v(xtdc.t2p) at=$&tz
  end
  if kk = 3
    meas tran vcm find v(xtdc.t3p) at=$&tz
  end
  let cm[kk] = cm[kk] + vcm/2
  let j = j + 1
end
let cm0 = cm[0]
let cm1 = cm[1]
let cm2 = cm[2]
let cm3 = cm[3]
set cm0 = "$&cm0"
set cm1 = "$&cm1"
set cm2 = "$&cm2"
set cm3 = "$&cm3"

* decision offsets
* The taps are driven through 1 mOhm at their crossing common mode, and both banks are strobed every
* 3 ns and read 1.9 ns after the strobe. At slow a latch needs 1.1 ns from its clock for 0.1 uV at its
* taps. Each latch's offset is bisected from +-60 mV to 0.94 mV (2 ps of tap edge), the banks in turn
* since they share the taps. Latches 0 to 3 are bank a's, 4 to 7 bank b's.
alter rf0p = 1e-3
alter rf0n = 1e-3
alter rf1p = 1e-3
alter rf1n = 1e-3
alter rf2p = 1e-3
alter rf2n = 1e-3
alter rf3p = 1e-3
alter rf3n = 1e-3
let vs = vsupply
alter @vclr[pulse] = [ 0 $&vs 0 100p 100p 300p 3n ]
alter @varm[pulse] = [ 0 $&vs 0.5n 100p 100p 2.3n 3n ]
alter @vcmp[pulse] = [ 0 $&vs 1.0n 100p 100p 1.8n 3n ]
let vp = cm0 + 0.03
let vn = cm0 - 0.03
alter vf0p dc = $&vp
alter vf0n dc = $&vn
let vp = cm1 + 0.03
let vn = cm1 - 0.03
alter vf1p dc = $&vp
alter vf1n dc = $&vn
let vp = cm2 + 0.03
let vn = cm2 - 0.03
alter vf2p dc = $&vp
alter vf2n dc = $&vn
let vp = cm3 + 0.03
let vn = cm3 - 0.03
alter vf3p dc = $&vp
alter vf3n dc = $&vn
delete all
stop when time > 2.9n
tran 10p 60n 0 200p
set searchplot = "$curplot"
let cm = vector(4)
let cm[0] = $cm0
let cm[1] = $cm1
let cm[2] = $cm2
let cm[3] = $cm3
let low = vector(8)*0 - 0.06
let high = vector(8)*0 + 0.06
let drive = vector(4)*0 + 0.06
let decided = vector(8)
let tprobe = 2.9n
let probe = 0
while probe < 16
  let last = length(time) - 1
  let q = v(fa0) - v(xtdc.qa0n)
  let decided[0] = q[last]
  let q = v(fa1) - v(xtdc.qa1n)
  let decided[1] = q[last]
  let q = v(fa2) - v(xtdc.qa2n)
  let decided[2] = q[last]
  let q = v(fa3) - v(xtdc.qa3n)
  let decided[3] = q[last]
  let q = v(fb0) - v(xtdc.qb0n)
  let decided[4] = q[last]
  let q = v(fb1) - v(xtdc.qb1n)
  let decided[5] = q[last]
  let q = v(fb2) - v(xtdc.qb2n)
  let decided[6] = q[last]
  let q = v(fb3) - v(xtdc.qb3n)
  let decided[7] = q[last]

  * every latch must have decided by the read; the first two probes also check that each flips between
  * the bounds
  * A latch still undecided 1.9 ns after its strobe stops the run: its bracket would stay put and give a
  * plausible offset that was never measured.
  let bisected = 4*(probe - 1 - 2*floor((probe - 1)/2))
  let j = 0
  while j < 8
    let jb = 4*floor(j/4)
    if abs(decided[j]) < vsupply/2
      if probe < 2 or jb = bisected
        let dj = decided[j]
        echo "latch $&j undecided 1.9 ns after the strobe in probe $&probe ($&dj V)"
        quit 1
      end
    end
    let j = j + 1
  end
  if probe = 0
    if vecmin(decided) < 0
      echo "a latch reads low at +60 mV"
      quit 1
    end
  end
  if probe = 1
    if vecmax(decided) > 0
      echo "a latch reads high at -60 mV"
      quit 1
    end
  end
  if probe > 1
    let j = 0
    while j < 8
      let kk = j - 4*floor(j/4)
      if drive[kk] > low[j] and drive[kk] < high[j] and abs(decided[j]) > vsupply/2
        if decided[j] > 0
          let high[j] = drive[kk]
        else
          let low[j] = drive[kk]
        end
      end
      let j = j + 1
    end
  end

  * the last probe's decisions are in, so no further strobe is run
  if probe = 15
    break
  end

  * next drive: -60 mV, then the middle of bank a's or bank b's brackets in turn
  let bank = 4*(probe - 2*floor(probe/2))
  let k = 0
  while k < 4
    let drive[k] = (low[k+bank] + high[k+bank])/2
    let k = k + 1
  end
  if probe = 0
    let drive = vector(4)*0 - 0.06
  end
  let vp = cm[0] + drive[0]/2
  let vn = cm[0] - drive[0]/2
  alter vf0p dc = $&vp
  alter vf0n dc = $&vn
  let vp = cm[1] + drive[1]/2
  let vn = cm[1] - drive[1]/2
  alter vf1p dc = $&vp
  alter vf1n dc = $&vn
  let vp = cm[2] + drive[2]/2
  let vn = cm[2] - drive[2]/2
  alter vf2p dc = $&vp
  alter vf2n dc = $&vn
  let vp = cm[3] + drive[3]/2
  let vn = cm[3] - drive[3]/2
  alter vf3p dc = $&vp
  alter vf3n dc = $&vn
  let tprobe = tprobe + 3n
  delete all
  stop when time > $&tprobe
  resume
  let probe = probe + 1
end
if vecmax(high - low) > 0.002
  echo "a latch offset bracket is still wider than 2 mV"
  quit 1
end
let offset = (low + high)/2
let offset0 = offset[0]
let offset1 = offset[1]
let offset2 = offset[2]
let offset3 = offset[3]
let offset4 = offset[4]
let offset5 = offset[5]
let offset6 = offset[6]
let offset7 = offset[7]
set offset0 = "$&offset0"
set offset1 = "$&offset1"
set offset2 = "$&offset2"
set offset3 = "$&offset3"
set offset4 = "$&offset4"
set offset5 = "$&offset5"
set offset6 = "$&offset6"
set offset7 = "$&offset7"
let worst = vecmax(abs(offset))*1e3
set worst = "$&worst"
print offset

* bin edges where each latch flips, on the locked ring run
* Edge j lies near tap crossing j; a latch flips where its tap's difference crosses its own offset.
setplot $ringplot
let offset = vector(8)
let offset[0] = $offset0
let offset[1] = $offset1
let offset[2] = $offset2
let offset[3] = $offset3
let offset[4] = $offset4
let offset[5] = $offset5
let offset[6] = $offset6
let offset[7] = $offset7
let edge = vector(18)
let j = 0
while j < 18
  let n = j - 9*floor(j/9)
  let st = start + n - 8*floor((start + n)/8)
  let kk = st - 4*floor(st/4)
  let level = offset[kk + 4*floor(j/9)]
  let td = zero[n] - 0.2n
  let e = -1
  if st = 0
    meas tran e when vd0=$&level rise=1 td=$&td
  end
  if st = 1
    meas tran e when vd1=$&level rise=1 td=$&td
  end
  if st = 2
    meas tran e when vd2=$&level rise=1 td=$&td
  end
  if st = 3
    meas tran e when vd3=$&level rise=1 td=$&td
  end
  if st = 4
    meas tran e when vd0=$&level fall=1 td=$&td
  end
  if st = 5
    meas tran e when vd1=$&level fall=1 td=$&td
  end
  if st = 6
    meas tran e when vd2=$&level fall=1 td=$&td
  end
  if st = 7
    meas tran e when vd3=$&level fall=1 td=$&td
  end
  if e < td
    echo "no edge of state $&st near its tap crossing"
    quit 1
  end
  let edge[j] = e
  let j = j + 1
end

* bin widths and DNL; a bin whose edges come out of order has a negative width
let width = vector(16)
let j = 0
while j < 16
  let n = j + floor(j/8)
  let width[j] = edge[n+1] - edge[n]
  let j = j + 1
end
let lsb = $period/8
let dnl = abs(width/lsb - 1)
let dnl_lsb = vecmax(dnl)
let lsb_ps = lsb*1e12
let vctrl_v = $vclock
print width
echo "lsb_ps = $&lsb_ps"
echo "vctrl_v = $&vctrl_v"
let offset_max_mv = $worst
echo "offset_max_mv = $&offset_max_mv"
echo "dnl_lsb = $&dnl_lsb"
.endc
.end
