ringstart: ring, converters and prescaler from a supply ramp
.csparam vsupply = {vdd}

* 10 ns supply ramp
Vdd vdd_src 0 PWL(0 0 10n {vdd})
Rdd vdd_src vddl 2
Cdd vddl 0 20p

* bias block output stage, 10 uA into the lv NMOS line
Iref vddl vbn 10u
Rref vbn 0 10meg
Xbias vbn vbn 0 0 sg13_lv_nmos w=1u l=1u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u

* control voltage held near lock
Vctrl vc_src 0 0.6
Rctrl vc_src vctrl 76k
Cctrl vctrl 0 0.8p

* ring
Xvi vctrl bias pbias vddl 0 ring_vi
Xr0 t3n t3p t0p t0n bias pbias vddl 0 ring_stage
Xr1 t0p t0n t1p t1n bias pbias vddl 0 ring_stage
Xr2 t1p t1n t2p t2n bias pbias vddl 0 ring_stage
Xr3 t2p t2n t3p t3n bias pbias vddl 0 ring_stage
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

* tap converters
Xs0 t0p t0n ph0 vbn vddl 0 d2s
Xs1 t1p t1n ph1 vbn vddl 0 d2s
Xs2 t2p t2n ph2 vbn vddl 0 d2s
Xs3 t3p t3n ph3 vbn vddl 0 d2s
Cwph0 ph0 0 10f
Cwph1 ph1 0 10f
Cwph2 ph2 0 10f
Cwph3 ph3 0 10f

* latches as tap loads, bank a tracking
Vtrk trk_src 0 PWL(0 0 10n {vdd})
Rtrk trk_src trk 200
Xla0 t0p t0n p0p p0n qa0p qa0n 0 trk vbn vddl 0 latch
Xla1 t1p t1n p1p p1n qa1p qa1n 0 trk vbn vddl 0 latch
Xla2 t2p t2n p2p p2n qa2p qa2n 0 trk vbn vddl 0 latch
Xla3 t3p t3n p3p p3n qa3p qa3n 0 trk vbn vddl 0 latch
Xlb0 t0p t0n p0p p0n qb0p qb0n trk 0 vbn vddl 0 latch
Xlb1 t1p t1n p1p p1n qb1p qb1n trk 0 vbn vddl 0 latch
Xlb2 t2p t2n p2p p2n qb2p qb2n trk 0 vbn vddl 0 latch
Xlb3 t3p t3n p3p p3n qb3p qb3n trk 0 vbn vddl 0 latch
* shared preamp outputs between the two latch cells of a tap
Cwp0p p0p 0 5f
Cwp0n p0n 0 5f
Cwp1p p1p 0 5f
Cwp1n p1n 0 5f
Cwp2p p2p 0 5f
Cwp2n p2n 0 5f
Cwp3p p3p 0 5f
Cwp3n p3n 0 5f

* strobe clock inputs on phase 0
Xlp0 np0 ph0 vddl 0 sg13g2_inv_2
Xlp1 np1 ph0 vddl 0 sg13g2_inv_1
Xlp2 np2 ph0 vddl 0 sg13g2_inv_1
Xlp3 np3 ph0 vddl 0 sg13g2_inv_1
Xlp4 np4 ph0 vddl 0 sg13g2_inv_1

* prescaler, no restart and no last state
Xpre ph0 0 0 clk51 p0 p1 p2 rr cr vddl 0 prescaler
Xlclk nclk clk51 vddl 0 sg13g2_inv_1

* steps of up to 20 ps at reltol 1e-3 give the start within 0.01 ns of 10 ps steps at 1e-4, at half the CPU
.option reltol=1e-3
.tran 10p 200n 0 20p

.control
set num_threads=1
save v(clk51) v(vddl)
run

* clk51 rising edges, a failed search keeps 0
let half = vsupply/2
let edges = vector(6)*0
let k = 0
while k < 6
  let n = k + 1
  let tedge = 0
  meas tran tedge when v(clk51)=$&half rise=$&n
  let edges[k] = tedge
  let k = k + 1
end
print edges
if edges[5] <= edges[4]
  echo "clk51 never reached six edges"
  quit 1
end

* first edge from which every period is within 1% of the last one
let tlast = edges[5] - edges[4]
let start = edges[5]
let k = 4
let steady = 1
while k >= 0
  let period = edges[k+1] - edges[k]
  if steady > 0 and abs(period/tlast - 1) < 0.01
    let start = edges[k]
  else
    let steady = 0
  end
  let k = k - 1
end
let start_ns = start*1e9
let clk51_period_ns = tlast*1e9
echo "clk51_period_ns = $&clk51_period_ns"
echo "start_ns = $&start_ns"
.endc
.end
