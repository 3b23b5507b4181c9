* th bench: full-scale step through one path, and the OTA loop gain by a loop-break
.include spice/th.sp
.include spice/comp.sp

.param ring=2.451n frame={136*ring} edge=200p
.param t1=40n t2={t1+frame} t3={t2+frame} tend={t3+136*ring+2n}
.param tstep={t2+3*ring}
.csparam tstep={tstep}
.csparam t3={t3}
.csparam t2={t2}
.csparam ring={ring}
.csparam vddh_value={vddh}
.csparam vdd_value={vdd}
.csparam tend={tend}

* supplies
Vsupply vsupply 0 {vddh}
Rsupply vsupply vddh 1
Vlogic vlogic 0 {vddh}
Vcopy vcopy 0 {vddh}

* comparators and bias blocks on their own vddh, so power_mw covers the track-and-hold alone
Vcompsupply vhc 0 {vddh}
Vlv vlv 0 {vdd}

* reference current from the bench's own instrument supply, through a real source's output resistance
Visup isup 0 3.3
Iref isup iref 10u
Rirefp isup iref 10meg
Xbias iref ibp ibn ib_spare ib_pre ib_hyst vbn vhc vlv 0 bias
* a sink left open sits in triode at 0 V, so it draws its current from vddh as on the chip
Vspare ib_spare vhc 0

* pixel: previous pixel at -full scale, then a +full-scale step as path a starts to track
Vpixp pixp 0 PWL(0 0.6 {tstep} 0.6 {tstep+edge} 1.6)
Vpixn pixn 0 PWL(0 1.6 {tstep} 1.6 {tstep+edge} 0.6)
Rpixp pixp vinp 500
Rpixn pixn vinn 500
Vra vrasrc 0 0.7
Vrb vrbsrc 0 1.5
Rra vrasrc vra 500
Rrb vrbsrc vrb 500

* reference selects held at pixel
Vsel10 sel10src 0 0
Vsel10b sel10bsrc 0 {vddh}
Rsel10 sel10src sel10 1k
Rsel10b sel10bsrc sel10b 1k
Vsel90 sel90src 0 0
Vsel90b sel90bsrc 0 {vddh}
Rsel90 sel90src sel90 1k
Rsel90b sel90bsrc sel90b 1k

* level shifter output stage
.subckt bench_inverter in out vh
Xn out in 0 0 sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xp out in vh vh sg13_hv_pmos w=4u l=0.4u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
.ends bench_inverter

* frame controls, each source is the complement of the control its inverter makes
* Both paths track and the comparator inputs sit in reset at the operating point, so no hold
* capacitor is left with switch leakage as its only DC path.
* a samples at t1 and swaps onto the outputs; b samples at t2, a tracks the step; a samples at t3
Vtracka_in tracka_in 0 PWL(0 0 {t1} 0 {t1+edge} {vddh} {tstep} {vddh} {tstep+edge} 0 {t3} 0 {t3+edge} {vddh})
Vtracka_b_in tracka_b_in 0 PWL(0 {vddh} {t1} {vddh} {t1+edge} 0 {tstep} 0 {tstep+edge} {vddh} {t3} {vddh} {t3+edge} 0)
Vconna_in conna_in 0 PWL(0 {vddh} {t1+3*ring} {vddh} {t1+3*ring+edge} 0 {t2+ring} 0 {t2+ring+edge} {vddh} {t3+3*ring} {vddh} {t3+3*ring+edge} 0)
Vtrackb_in trackb_in 0 PWL(0 0 {t2} 0 {t2+edge} {vddh})
Vtrackb_b_in trackb_b_in 0 PWL(0 {vddh} {t2} {vddh} {t2+edge} 0)
Vconnb_in connb_in 0 PWL(0 {vddh} {t2+3*ring} {vddh} {t2+3*ring+edge} 0 {t3+ring} 0 {t3+ring+edge} {vddh})
Xitracka tracka_in tracka vlogic bench_inverter
Xitracka_b tracka_b_in tracka_b vlogic bench_inverter
Xiconna conna_in conna vlogic bench_inverter
Xitrackb trackb_in trackb vlogic bench_inverter
Xitrackb_b trackb_b_in trackb_b vlogic bench_inverter
Xiconnb connb_in connb vlogic bench_inverter

* comparator input reset, from 1.2 V logic through the real level shifter, between the conn
* edges: it ends a ring period before a path connects, as the prescaler places it
Vrst_in rst_in 0 PWL(0 {vdd} {t1+2*ring} {vdd} {t1+2*ring+edge} 0
+ {t2+ring+2*edge} 0 {t2+ring+3*edge} {vdd} {t2+2*ring} {vdd} {t2+2*ring+edge} 0
+ {t3+ring+2*edge} 0 {t3+ring+3*edge} {vdd} {t3+2*ring} {vdd} {t3+2*ring+edge} 0)
Xlrst rst_in cmprst cmprst_b vlogic vlv 0 lvl_up
Vvcm vcmsrc 0 1.1
Rvcm vcmsrc vcm 1k

Xth vinp vinn vra vrb outp outn sel10 sel10b sel90 sel90b
+ tracka tracka_b conna trackb trackb_b connb cmprst vcm ibp ibn vddh 0 th

* ramp into the comparator: reset levels until each frame starts, then 7.8125 mV a period a
* side for 133 periods
.param vrl=0.5766 vrh=1.6234 slope={7.8125m/ring}
.param f1={t1+3*ring} f2={t2+3*ring} f3={t3+3*ring} run={133*ring}
Vrampp rampp_src 0 PWL(0 {vrl} {f1} {vrl} {f1+run} {vrl+slope*run} {f1+run+1n} {vrl}
+ {f2} {vrl} {f2+run} {vrl+slope*run} {f2+run+1n} {vrl} {f3} {vrl} {f3+run} {vrl+slope*run})
Vrampn rampn_src 0 PWL(0 {vrh} {f1} {vrh} {f1+run} {vrh-slope*run} {f1+run+1n} {vrh}
+ {f2} {vrh} {f2+run} {vrh-slope*run} {f2+run+1n} {vrh} {f3} {vrh} {f3+run} {vrh-slope*run})
Rrampp rampp_src rampp 1k
Rrampn rampn_src rampn 1k
Cwrampp rampp 0 20f
Cwrampn rampn 0 20f

* the comparator on the track-and-hold outputs, with its strobe load
Xcomp rampp rampn outp outn cmp cmpb ib_pre ib_hyst vhc vlv 0 comp
Cwoutp outp 0 20f
Cwoutn outn 0 20f
Cwcmp cmp 0 20f
Xstrobe_load cmp_load cmp vlv vlv 0 sg13g2_nand2_1

* loop-break copy of one side, tracking at vcm with the other path holding onto a comparator input
* Vprobe and Iprobe are a Middlebrook/Tian probe between the paths' fb and the OTA's inverting input
Vcm cmsrc 0 1.1
Rcm cmsrc cml 1k
Vhigh highsrc 0 {vddh}
Rhigh highsrc high 1k
Rlow 0 low 1k
Xbiasl irefl ibl ibl_spare1 ibl_spare2 ibl_pre ibl_hyst vbnl vhc vlv 0 bias
Irefl isup irefl 10u
Rireflp isup irefl 10meg
Vspare1 ibl_spare1 vhc 0
Vspare2 ibl_spare2 vhc 0
Xotal cml fby otal ibl vcopy 0 th_ota
Vprobe fby fbx dc 0 ac 1
Iprobe 0 fbx dc 0 ac 0
Xpal otal fbx outl holdal high low low low cml vcopy 0 th_path
Xpbl otal fbx outl holdbl low high high low cml vcopy 0 th_path
* the other side's held value and the ramp at its start, on the copy's comparator
Vheld heldsrc 0 1.1
Rheld heldsrc heldn 1k
Vstartp startp_src 0 {vrl}
Vstartn startn_src 0 {vrh}
Rstartp startp_src startp 1k
Rstartn startn_src startn 1k
Xcompl startp startn outl heldn cmpl cmplb ibl_pre ibl_hyst vhc vlv 0 comp
Cwoutl outl 0 20f
* The copy's held path gets 1 GOhm to vcm as its DC path. Its level was set by switch leakage
* alone, and at 1.1 V gmin and source stepping found no operating point. With 4 pF this is a
* 40 Hz pole, far below the loop's 1 kHz point.
Rheldl holdbl cml 1g

* 1 TOhm on every node adds only 0.1 uV of droop a frame
.option rshunt=1e12

.control
set num_threads=1
save v(xth.holdap) v(xth.holdan) v(xth.holdbp) v(xth.holdbn) v(outp) v(outn) v(cmp) i(vsupply)
+ v(fbx) v(fby) i(vprobe)

* loop gain by two injections, at both ends of the swing and at vcm
alter vcm dc=0.6
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 40 1k 1g
let vx = v(fbx)
let vy = v(fby)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1k 1g
let tv = -ac1.vx/ac1.vy
let ti = 1/(-i(vprobe)) - 1
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac gain_db find loop_db at=1k
meas ac unity_hz when loop_db=0
meas ac phase_deg find loop_deg at=unity_hz
let pm = 180 + phase_deg
let ugf_mhz = unity_hz/1e6
echo "loop at 0.6 V: $&gain_db dB, $&ugf_mhz MHz, $&pm deg"

alter vcm dc=1.1
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 40 1k 1g
let vx = v(fbx)
let vy = v(fby)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1k 1g
let tv = -ac3.vx/ac3.vy
let ti = 1/(-i(vprobe)) - 1
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac gain_db find loop_db at=1k
meas ac unity_hz when loop_db=0
meas ac phase_deg find loop_deg at=unity_hz
let pm = 180 + phase_deg
let ugf_mhz = unity_hz/1e6
echo "loop at 1.1 V: $&gain_db dB, $&ugf_mhz MHz, $&pm deg"

alter vcm dc=1.6
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 40 1k 1g
let vx = v(fbx)
let vy = v(fby)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1k 1g
let tv = -ac5.vx/ac5.vy
let ti = 1/(-i(vprobe)) - 1
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac gain_db find loop_db at=1k
meas ac unity_hz when loop_db=0
meas ac phase_deg find loop_deg at=unity_hz
let pm = 180 + phase_deg
let ugf_mhz = unity_hz/1e6
echo "loop at 1.6 V: $&gain_db dB, $&ugf_mhz MHz, $&pm deg"
let pm_deg = min(min(ac2.pm, ac4.pm), ac6.pm)
let ugf_mhz = min(min(ac2.ugf_mhz, ac4.ugf_mhz), ac6.ugf_mhz)
let gain_db_lo = ac2.gain_db
let gain_db_mid = ac4.gain_db
let gain_db_hi = ac6.gain_db
let gain_db_min = min(min(gain_db_lo, gain_db_mid), gain_db_hi)
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "gain_db_lo = $&gain_db_lo"
echo "gain_db_mid = $&gain_db_mid"
echo "gain_db_hi = $&gain_db_hi"
echo "gain_db_min = $&gain_db_min"

* step on path a, then two held pixels on the comparator
* Path b holds -full scale through frame 2 and path a +full scale through frame 3. The comparator
* input pair's gate charge moves with the ramp and its own switching, so kickback_lo_mv and
* kickback_hi_mv give the change of the held difference from the ramp start to the strobe.
tran 50p $&tend
let tfinal = t3 - 0.5e-9
let vd_a = v(xth.holdap) - v(xth.holdan)
let vd_b = v(xth.holdbp) - v(xth.holdbn)
meas tran vfinal find vd_a at=$&tfinal
let error = abs(vd_a - vfinal)
meas tran tlast when error=1m cross=last from=$&tstep to=$&tfinal
let settle_ns = (tlast - tstep)*1e9

let f2 = t2 + 3*ring
let f3 = t3 + 3*ring
let half = vdd_value/2
meas tran strobe2 when v(cmp)=$&half rise=1 from=$&f2
meas tran strobe3 when v(cmp)=$&half rise=1 from=$&f3
meas tran b_start find vd_b at=$&f2
meas tran b_strobe find vd_b at=strobe2
meas tran a_start find vd_a at=$&f3
meas tran a_strobe find vd_a at=strobe3
let kickback_lo_mv = 1e3*(b_strobe - b_start)
let kickback_hi_mv = 1e3*(a_strobe - a_start)
let strobe_lo_periods = (strobe2 - f2)/ring
let strobe_hi_periods = (strobe3 - f3)/ring

* droop of path b once it has let go of the comparator
let thold = t3 + 2*ring
let tlate = tend - 1e-9
meas tran bp0 find v(xth.holdbp) at=$&thold
meas tran bp1 find v(xth.holdbp) at=$&tlate
meas tran bn0 find v(xth.holdbn) at=$&thold
meas tran bn1 find v(xth.holdbn) at=$&tlate
let droop_mv = 1e3*max(abs(bp1-bp0), abs(bn1-bn0))
meas tran isupply avg i(vsupply) from=$&tstep to=$&t3
let power_mw = -1e3*isupply*vddh_value

echo "settle_ns = $&settle_ns"
echo "kickback_lo_mv = $&kickback_lo_mv"
echo "kickback_hi_mv = $&kickback_hi_mv"
echo "strobe_lo_periods = $&strobe_lo_periods"
echo "strobe_hi_periods = $&strobe_hi_periods"
echo "droop_mv = $&droop_mv"
echo "power_mw = $&power_mw"
.endc
.end
