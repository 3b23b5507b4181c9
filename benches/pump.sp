* pump bench: up against down current of the phase pump over the lock range
.csparam vsupply = {vdd}

* supplies
Vddh vddh_src 0 {vddh}
Rddh vddh_src vddh 0.5
Vddl vddl_src 0 {vdd}
Rddl vddl_src vddl 0.5

* reference current from the bench's own 3.3 V instrument supply
Visup isup 0 3.3
Iref isup iref 10u
Rirefp isup iref 10meg
Xbias iref ib_otap ib_otan ib_ramp ib_pre ib_hyst vbn vddh vddl 0 bias

* phase detector levels through the detector's output resistance, acquisition off
Vup up_src 0 0
Rup up_src up 2k
Vupb upb_src 0 {vdd}
Rupb upb_src upb 2k
Vdn dn_src 0 0
Rdn dn_src dn 2k
Vdnb dnb_src 0 {vdd}
Rdnb dnb_src dnb 2k
Vacq acq_src 0 0
Racq acq_src acq 2k
Vstart start_src 0 0
Rstart start_src start 2k

* pump into its loop filter, the control voltage held by the meter
Xcp up upb dn dnb acq start vctrl c1 vbn vddl 0 cp
Xlf vctrl c1 0 loop_filter
Cwvctrl vctrl 0 20f
Vout vctrl 0 0.6

.control
set num_threads=1
save vctrl i(Vout)

* up alone
alter Vup dc=$&vsupply
alter Vupb dc=0
dc Vout 0.2 1.1 0.01
let iup_ua = i(Vout)*1e6

* down alone
alter Vup dc=0
alter Vupb dc=$&vsupply
alter Vdn dc=$&vsupply
alter Vdnb dc=0
dc Vout 0.2 1.1 0.01
let idn_ua = -i(Vout)*1e6
let iup_ua = dc1.iup_ua

* mismatch against the mean of the two, over the lock range and the wider pump range
let vc = v(vctrl)
let mean_ua = (iup_ua + idn_ua)/2
let error_pct = abs(iup_ua - idn_ua)/mean_ua*100
let lock = (vc ge 0.399) and (vc le 0.801)
let wide = (vc ge 0.249) and (vc le vsupply - 0.249)
if vecmin(mean_ua*wide + 100*(1 - wide)) < 1
  echo "pump current below 1 uA in the pump range"
  quit 1
end
let mismatch_pct = vecmax(error_pct*lock)
let wide_mismatch_pct = vecmax(error_pct*wide)
let up_ua = vecmax(iup_ua*(vc ge 0.595)*(vc le 0.605))
let down_ua = vecmax(idn_ua*(vc ge 0.595)*(vc le 0.605))
print vc iup_ua idn_ua
print vc error_pct
echo "mismatch_pct = $&mismatch_pct"
echo "wide_mismatch_pct = $&wide_mismatch_pct"
echo "up_ua = $&up_ua"
echo "down_ua = $&down_ua"
.endc
.end
