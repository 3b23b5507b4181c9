* comp bench: delay, delay spread, recovery, kickback and power of the comparator on a real ramp and hold node
.include spice/ramp_gen.sp
.include spice/comp.sp

* supplies, the comparator on its own meters
Vh vddhs 0 {vddh}
Rh vddhs vddh 1
Vl vddls 0 {vdd}
Rl vddls vddl 1
Vmh vddh vddhc 0
Vml vddl vddlc 0

* reference current from the bench's own 3.3 V instrument supply
Visup isup 0 3.3
Iref isup iref 10u
Rirefp isup iref 10meg
Xbias iref ib_otap ib_otan ib_ramp ib_pre ib_hyst vbn vddh vddl 0 bias

* ramp with its start levels, reset and trim
Vrl vrls 0 0.5766
Rrl vrls vrl 50
Vrh vrhs 0 1.6234
Rrh vrhs vrh 50
Vrst rsts 0 PULSE({vdd} 0 7.35n 0.15n 0.15n 325.83n 333.33n)
Rrst rsts rst 200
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
Xgen rampp rampn vrl vrh rst t0 t1 t2 t3 t4 t5 ib_ramp vddh vddl 0 ramp_gen

* hold path controls from 1.2 V logic: track and input reset until 0.5 ns, connect at 3 ns
* the level shifter takes about 1 ns to release the input reset, which must be off before the path connects
Vtr trs 0 PWL(0 {vdd} 0.5n {vdd} 0.6n 0)
Rtr trs tr 200
Vcr crs 0 PWL(0 {vdd} 0.5n {vdd} 0.6n 0)
Rcr crs cr 200
Vcn cns 0 PWL(0 0 3n 0 3.1n {vdd})
Rcn cns cn 200
Xltr tr track trackb vddh vddl 0 lvl_up
Xlcr cr cmprst cmprst_b vddh vddl 0 lvl_up
Xlcn cn conn conn_b vddh vddl 0 lvl_up
Vcm vcms 0 1.1
Rcm vcms vcm 1k

* pixel held on one track-and-hold path a side
* a source through 1 kOhm stands for the OTA output that the path tracks, and fb sees the OTA input gate
Vip ips 0 1.5
Vin ins 0 0.7
Rip ips pin 1k
Rin ins nin 1k
Xpathp pin pfb inp holdp track trackb conn cmprst vcm vddh 0 th_path
Xpathn nin nfb inn holdn track trackb conn cmprst vcm vddh 0 th_path
Cfbp pfb 0 100f
Cfbn nfb 0 100f

Xcomp rampp rampn inp inn cmp cmpb ib_pre ib_hyst vddhc vddlc 0 comp

* long nets across the core
Cwinp inp 0 20f
Cwinn inn 0 20f
Cwrampp rampp 0 20f
Cwrampn rampn 0 20f
Cwcmp cmp 0 20f

* strobe input gates of both banks, as the strobe block has them
XLn1 0 cmp 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u
XLp1 vddl cmp vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XLn2 0 cmp 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u
XLp2 vddl cmp vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
Cwstrobe cmp 0 10f

.csparam vddc = {vddh}
.csparam vdc = {vdd}

* The hold nodes float once the track switches open, and gmin stepping fails on them.
.option rshunt=1e12

.control
set num_threads=1
save v(rampp) v(rampn) v(inp) v(inn) v(cmp) v(rst) v(xcomp.prep) v(xcomp.pren) i(Vmh) i(Vml)
let half = vdc/2

* trim for 3.1875 mV/ns a side, as the calibration would set it
tran 100p 60n
meas tran p1 find v(rampp) at=20n
meas tran p2 find v(rampp) at=50n
meas tran n1 find v(rampn) at=20n
meas tran n2 find v(rampn) at=50n
let slope = ((p2-p1) + (n1-n2))/2/30n
let code = floor(32 + (3.1875e6/slope - 1)*64/0.3 + 0.5)
if code > 63
  let code = 63
end
if code < 0
  let code = 0
end
let b5 = floor(code/32)
let b4 = floor((code - 32*b5)/16)
let b3 = floor((code - 32*b5 - 16*b4)/8)
let b2 = floor((code - 32*b5 - 16*b4 - 8*b3)/4)
let b1 = floor((code - 32*b5 - 16*b4 - 8*b3 - 4*b2)/2)
let b0 = code - 32*b5 - 16*b4 - 8*b3 - 4*b2 - 2*b1
let v5 = b5*vdc
let v4 = b4*vdc
let v3 = b3*vdc
let v2 = b2*vdc
let v1 = b1*vdc
let v0 = b0*vdc
echo "trim code $&code"
alter Vt5 dc = $&v5
alter Vt4 dc = $&v4
alter Vt3 dc = $&v3
alter Vt2 dc = $&v2
alter Vt1 dc = $&v1
alter Vt0 dc = $&v0

* held inputs -0.8, 0 and +0.8 V differential
set dmax = 0
set dmin = 1e3
set rmax = 0
set pw = 0
foreach vp 0.7 1.1 1.5
  let vn = 2.2 - $vp
  alter Vip dc = $vp
  alter Vin dc = $&vn
  tran 20p 352n

  let dr = v(rampp) - v(rampn) - v(inp) + v(inn)
  meas tran tx when dr=0 rise=1
  meas tran tc when v(cmp)=$&half rise=1 from=$&tx
  let d = (tc - tx)*1e9
  if d > $dmax
    set dmax = "$&d"
  end
  if d < $dmin
    set dmin = "$&d"
  end

  * kickback: the held input as the ramp crosses it, against its level just after the ramp starts
  let vheld = v(inp) - v(inn)
  meas tran held0 find vheld at=10n
  meas tran heldx find vheld at=$&tx
  let kick = (heldx - held0)*1e3
  if $vp < 0.9
    set kick_lo = "$&kick"
  end
  if $vp > 1.3
    set kick_hi = "$&kick"
  end

  meas tran trst when v(rst)=$&half rise=1
  meas tran tf when v(cmp)=$&half fall=1 from=$&trst
  let tready = trst + 7.35n
  let pd = v(xcomp.prep) - v(xcomp.pren)
  meas tran pd0 find pd at=$&trst
  meas tran pd1 find pd at=$&tready
  let band = abs(pd0 - pd1)/10
  let pdev = abs(pd - pd1)
  meas tran tp when pdev=$&band fall=last from=$&trst to=$&tready
  let rec = tf - trst
  if tp > tf
    let rec = tp - trst
  end
  let rec = rec*1e9
  if rec > $rmax
    set rmax = "$&rec"
  end

  meas tran ihavg avg i(Vmh) from=0 to=333.33n
  meas tran ilavg avg i(Vml) from=0 to=333.33n
  let p = (abs(ihavg)*vddc + abs(ilavg)*vdc)*1e3
  if p > $pw
    set pw = "$&p"
  end
  echo "input $vp delay $&d ns recovery $&rec ns kickback $&kick mV"
end

let spread = ($dmax - $dmin)*1e3
echo "delay_ns = $dmax"
echo "delay_spread_ps = $&spread"
echo "recovery_ns = $rmax"
echo "kick_mv_lo = $kick_lo"
echo "kick_mv_hi = $kick_hi"
echo "power_mw = $pw"
.endc
.end
