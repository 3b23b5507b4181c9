* psr bench: reference code span at vddh and at vddh + 0.1 V
.include spice/th.sp
.include spice/ramp_gen.sp
.include spice/comp.sp

.param dvh=0 dvstep=0.1 lsb=306.4p edge=100p vcmv=1.1
.param ts1=110n ts2=223n tr1=226n te1=287n tr2=295n tstop=720n
.csparam vsupply = {vdd}
.csparam vhalf = {vddh/2}
.csparam dvstep = {dvstep}
.csparam tr1 = {tr1}
.csparam te1 = {te1}
.csparam tr2 = {tr2}
.csparam lsb = {lsb}
.csparam vcmv = {vcmv}
.csparam tstop = {tstop}

* supplies
Vddh vddh_src 0 {vddh+dvh}
Rddh vddh_src vddh 0.5
Vddl vddl_src 0 {vdd}
Rddl vddl_src vddl 0.5
* reference current from the bench's own 3.3 V instrument supply, which the test does not step
Visup isup 0 3.3
Iref isup iref 10u
Rirefp isup iref 10meg

* references and pixel, through real source impedances
Vra vra_src 0 0.7
Rra vra_src vra 1k
Vrb vrb_src 0 1.5
Rrb vrb_src vrb 1k
Vrl vrl_src 0 0.5766
Rrl vrl_src vrl 50
Vrh vrh_src 0 1.6234
Rrh vrh_src vrh 50
Vcm vcm_src 0 {vcmv}
Rcm vcm_src vcm 1k
Vpixp pixp 0 1.1
Rpixp pixp vinp 500
Vpixn pixn 0 1.1
Rpixn pixn vinn 500

* frame controls from 1.2 V logic through x1 kit cells, as the logic drives them:
* path a takes the 10% reference, path b the 90% one, then each is converted on its own ramp
.subckt logic_drive out vddl
+ t1=1 t2=2 t3=3 t4=4 start=0
V src 0 pwl(0 {start*vdd} {t1} {start*vdd} {t1+100p} {(1-start)*vdd} {t2} {(1-start)*vdd}
+ {t2+100p} {start*vdd} {t3} {start*vdd} {t3+100p} {(1-start)*vdd} {t4} {(1-start)*vdd} {t4+100p} {start*vdd})
R src in 200
Xbuf out in vddl 0 sg13g2_buf_1
Cw out 0 5f
.ends logic_drive
Xd_sel10 sel10 vddl logic_drive start=1 t1=110.5n t2=1u t3=2u t4=3u
Xd_sel90 sel90 vddl logic_drive start=0 t1=111n t2=223.5n t3=2u t4=3u
Xd_tra tra vddl logic_drive start=1 t1=110n t2=1u t3=2u t4=3u
Xd_trb trb vddl logic_drive start=0 t1=112n t2=223n t3=2u t4=3u

* the prescaler's ramp reset and comparator-input reset flip-flops, clocked by ring edges
* (2.451 ns apart) at the frame events: frame start at 225.9 ns, then periods 133 to 135 from
* 286.9 ns
.param tring=2.451n
Vring_clk ring_clks 0 pwl(0 0 1n 0 1.1n {vdd} 2n {vdd} 2.1n 0
+ {225.9n-tring-0.1n} 0 {225.9n-tring} {vdd} {225.9n-tring+1n} {vdd} {225.9n-tring+1.1n} 0
+ 225.8n 0 225.9n {vdd} 226.8n {vdd} 226.9n 0
+ 286.8n 0 286.9n {vdd} 287.8n {vdd} 287.9n 0
+ {286.9n+tring-0.1n} 0 {286.9n+tring} {vdd} {286.9n+tring+1n} {vdd} {286.9n+tring+1.1n} 0
+ {286.9n+2*tring-0.1n} 0 {286.9n+2*tring} {vdd} {286.9n+2*tring+1n} {vdd} {286.9n+2*tring+1.1n} 0
+ {286.9n+3*tring-0.1n} 0 {286.9n+3*tring} {vdd} {286.9n+3*tring+1n} {vdd} {286.9n+3*tring+1.1n} 0)
Rring_clk ring_clks ring_clk 200
Vrst_d rst_ds 0 pwl(0 {vdd} 224.5n {vdd} 224.6n 0 285n 0 285.1n {vdd} 293n {vdd} 293.1n 0)
Rrst_d rst_ds rst_d 200
Xrst_ff rst rst_qn ring_clk rst_d vddl vddl 0 sg13g2_dfrbp_1
Cwrst rst 0 5f
Vcrst_d crst_ds 0 pwl(0 {vdd} 222n {vdd} 222.1n 0 285n 0 285.1n {vdd} 290.5n {vdd} 290.6n 0)
Rcrst_d crst_ds crst_d 200
Xcrst_ff crst crst_qn ring_clk crst_d vddl vddl 0 sg13g2_dfrbp_1
Cwcrst crst 0 5f

* the logic's path select, toggled by the ramp reset, and its gates to the hold paths:
* conn_a = !path && !ramp_rst, conn_b = path && !ramp_rst
Vpath_clr path_clrs 0 pwl(0 0 10n 0 10.1n {vdd})
Rpath_clr path_clrs path_clr 200
Xpath_ff path path_b rst path_b path_clr vddl 0 sg13g2_dfrbp_1
Xg_cna cna path rst vddl 0 sg13g2_nor2_1
Xg_cnb cnb path_b rst vddl 0 sg13g2_nor2_1
Cwcna cna 0 5f
Cwcnb cnb 0 5f

Vtrim_hi trim_hi 0 {vdd}

* level shifters into the track-and-hold
Xl10 sel10 sel10h sel10bh vddh vddl 0 lvl_up
Xl90 sel90 sel90h sel90bh vddh vddl 0 lvl_up
Xlta tra tracka tracka_b vddh vddl 0 lvl_up
Xltb trb trackb trackb_b vddh vddl 0 lvl_up
Xlca cna conna conna_b vddh vddl 0 lvl_up
Xlcb cnb connb connb_b vddh vddl 0 lvl_up
Xlcr crst cmprst cmprst_b vddh vddl 0 lvl_up

* sample path, ramp at mid trim, comparator
Xbias iref ib_otap_s ib_otan_s ib_ramp_s ib_pre_s ib_hyst_s vbn vddh vddl 0 bias
Xth vinp vinn vra vrb thp thn sel10h sel10bh sel90h sel90bh
+ tracka tracka_b conna trackb trackb_b connb cmprst vcm ib_otap ib_otan vddh 0 th
Xramp rampp rampn vrl vrh rst 0 0 0 0 0 trim_hi ib_ramp vddh vddl 0 ramp_gen
Xcomp rampp rampn thp thn cmp cmpb ib_pre ib_hyst vddh vddl 0 comp

* bias currents on their way into each block
Vmotap ib_otap ib_otap_s 0
Vmotan ib_otan ib_otan_s 0
Vmramp ib_ramp ib_ramp_s 0
Vmpre ib_pre ib_pre_s 0
Vmhyst ib_hyst ib_hyst_s 0
* one unit of the lv line, as the lv blocks mirror it
Vmvbn vddl vbn_unit 0
Xvbn vbn_unit vbn 0 0 sg13_lv_nmos w=1u l=1u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u

Cwthp thp 0 20f
Cwthn thn 0 20f
Cwrampp rampp 0 20f
Cwrampn rampn 0 20f
Cwcmp cmp 0 20f
* strobe input of the time digitizer
Xload cmp_load cmp vddl vddl 0 sg13g2_nand2_1

.option rshunt=1e12
.control
set num_threads=1
save v(cmp) v(rst) v(xramp.rsth) v(cmprst) v(conna) v(connb) i(Vmotap) i(Vmotan) i(Vmramp) i(Vmpre) i(Vmhyst) i(Vmvbn)
let spans = vector(2)
let releases = vector(2)
let leads = vector(2)
let k = 0
while k < 2
  if k = 1
    alterparam dvh = $&dvstep
    reset
  end
  tran 50p $&tstop
  meas tran start1 when v(rst)=$&vsupply/2 fall=1
  meas tran start2 when v(rst)=$&vsupply/2 fall=2
  meas tran hit1 when v(cmp)=$&vsupply/2 rise=1 from=$&tr1 to=$&te1
  meas tran hit2 when v(cmp)=$&vsupply/2 rise=1 from=$&tr2
  if k = 0
    meas tran ib_otap find i(Vmotap) at=100n
    meas tran ib_otan find i(Vmotan) at=100n
    meas tran ib_ramp find i(Vmramp) at=100n
    meas tran ib_pre find i(Vmpre) at=100n
    meas tran ib_hyst find i(Vmhyst) at=100n
    meas tran vbn_unit find i(Vmvbn) at=100n
    let ib_otap_ua = ib_otap*1e6
    let ib_otan_ua = ib_otan*1e6
    let ib_ramp_ua = ib_ramp*1e6
    let ib_pre_ua = ib_pre*1e6
    let ib_hyst_ua = ib_hyst*1e6
    let vbn_unit_ua = vbn_unit*1e6
    echo "ib_otap_ua = $&ib_otap_ua"
    echo "ib_otan_ua = $&ib_otan_ua"
    echo "ib_ramp_ua = $&ib_ramp_ua"
    echo "ib_pre_ua = $&ib_pre_ua"
    echo "ib_hyst_ua = $&ib_hyst_ua"
    echo "vbn_unit_ua = $&vbn_unit_ua"
  end
  let span = ((hit2 - start2) - (hit1 - start1)) / lsb

  * ramp reset release: from the prescaler's ramp_rst to the reset switches' gate at half
  * of this run's vddh
  let vth = vhalf + k*dvstep/2
  meas tran release1 when v(xramp.rsth)=$&vth fall=1
  meas tran release2 when v(xramp.rsth)=$&vth fall=2
  let release = (release1 - start1) * 1e9
  let release_2 = (release2 - start2) * 1e9
  if release_2 > release
    let release = release_2
  end
  let releases[k] = release
  echo "ramp_release_ns_$&k = $&release"

  * comparator-input reset opened before the path connects: from the reset switches' gate
  * falling through vcm to the connect switches' gate rising through it, worst of both
  * conversions; a missing crossing leaves a negative lead
  let crst_off1 = 1
  let crst_off2 = 1
  let conn_on1 = 0
  let conn_on2 = 0
  meas tran crst_off1 when v(cmprst)=$&vcmv fall=1 from=220n
  meas tran conn_on1 when v(conna)=$&vcmv rise=1 from=220n
  meas tran crst_off2 when v(cmprst)=$&vcmv fall=1 from=289n
  meas tran conn_on2 when v(connb)=$&vcmv rise=1 from=289n
  let lead = (conn_on1 - crst_off1) * 1e9
  let lead_2 = (conn_on2 - crst_off2) * 1e9
  if lead_2 < lead
    let lead = lead_2
  end
  let leads[k] = lead
  echo "reset_lead_ns_$&k = $&lead"

  let spans[k] = span
  echo "span_lsb_$&k = $&span"
  let k = k + 1
end
let span_shift_lsb = abs(spans[1] - spans[0])
echo "span_shift_lsb = $&span_shift_lsb"
let ramp_release_ns = vecmax(releases)
echo "ramp_release_ns = $&ramp_release_ns"
let reset_lead_ns = vecmin(leads)
echo "reset_lead_ns = $&reset_lead_ns"
.endc
.end
