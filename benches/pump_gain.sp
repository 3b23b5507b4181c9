* pump_gain bench: charge of the phase pump through the phase detector against reference lead
.include spice/pfd.sp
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

* divided clock and reference
* Both are driven as in the whole converter: the logic's bridge through 500 Ohm and the
* reference source through 50 Ohm with 200 ps edges, each with its flip-flop pin load.
Vdiv divs 0 pwl(0 0 0.97n 0 1.03n {vdd})
Rdiv divs div 500
Cwdiv div 0 5f
Vref refs 0 pulse(0 {vdd} 0.9n 200p 200p 1u 2u)
Rref refs ref 50
Cpin_ref ref 0 1.4f
Cpin_up up 0 1.4f
Cpin_dn dn 0 1.4f
Vacq acq 0 0
Vstart start 0 0
Vclear clear 0 0

* detector and pump into the loop filter
Xpfd ref div clear up upb dn dnb vddl 0 pfd
Xcp up upb dn dnb acq start pout pc1 vbn vddl 0 cp
Vsense pout vctrl 0
Vsense1 pc1 c1 0
Xlf vctrl c1 0 loop_filter
Cwvctrl vctrl 0 20f

* filter level
* 1 MOhm sets the level at the operating point. A pulse moves the filter by a few mV,
* so it carries well under 0.1 fC in the window, and it lies outside the sensed path.
Vhold hold 0 0.6
Rhold hold vctrl 1meg
.ic v(upb)={vdd} v(dnb)={vdd}

.control
set num_threads=1
save i(Vsense) i(Vsense1)

* middle of the lock range: both leads, near zero and coincident edges
let ref_start = 0.9e-9 - 300e-12
alter @Vref[pulse] = [ 0 $&vsupply $&ref_start 200e-12 200e-12 1e-6 2e-6 ]
tran 5p 3.5n
meas tran q0 integ i(Vsense) from=0 to=3.5n
meas tran q1 integ i(Vsense1) from=0 to=3.5n
set q_early300_mid = "$&q0"
set a_early300_mid = "$&q1"

let ref_start = 0.9e-9 + 300e-12
alter @Vref[pulse] = [ 0 $&vsupply $&ref_start 200e-12 200e-12 1e-6 2e-6 ]
tran 5p 3.5n
meas tran q0 integ i(Vsense) from=0 to=3.5n
meas tran q1 integ i(Vsense1) from=0 to=3.5n
set q_late300_mid = "$&q0"
set a_late300_mid = "$&q1"

let ref_start = 0.9e-9 - 50e-12
alter @Vref[pulse] = [ 0 $&vsupply $&ref_start 200e-12 200e-12 1e-6 2e-6 ]
tran 5p 3.5n
meas tran q0 integ i(Vsense) from=0 to=3.5n
meas tran q1 integ i(Vsense1) from=0 to=3.5n
set q_early50_mid = "$&q0"
set a_early50_mid = "$&q1"

let ref_start = 0.9e-9 + 50e-12
alter @Vref[pulse] = [ 0 $&vsupply $&ref_start 200e-12 200e-12 1e-6 2e-6 ]
tran 5p 3.5n
meas tran q0 integ i(Vsense) from=0 to=3.5n
meas tran q1 integ i(Vsense1) from=0 to=3.5n
set q_late50_mid = "$&q0"
set a_late50_mid = "$&q1"

let ref_start = 0.9e-9 - 0e-12
alter @Vref[pulse] = [ 0 $&vsupply $&ref_start 200e-12 200e-12 1e-6 2e-6 ]
tran 5p 3.5n
meas tran q0 integ i(Vsense) from=0 to=3.5n
meas tran q1 integ i(Vsense1) from=0 to=3.5n
set q_coincident_mid = "$&q0"
set a_coincident_mid = "$&q1"

* lock range bottom
alter Vhold dc=0.4
let ref_start = 0.9e-9 - 300e-12
alter @Vref[pulse] = [ 0 $&vsupply $&ref_start 200e-12 200e-12 1e-6 2e-6 ]
tran 5p 3.5n
meas tran q0 integ i(Vsense) from=0 to=3.5n
meas tran q1 integ i(Vsense1) from=0 to=3.5n
set q_early300_low = "$&q0"
set a_early300_low = "$&q1"

let ref_start = 0.9e-9 + 300e-12
alter @Vref[pulse] = [ 0 $&vsupply $&ref_start 200e-12 200e-12 1e-6 2e-6 ]
tran 5p 3.5n
meas tran q0 integ i(Vsense) from=0 to=3.5n
meas tran q1 integ i(Vsense1) from=0 to=3.5n
set q_late300_low = "$&q0"
set a_late300_low = "$&q1"

* lock range top
alter Vhold dc=0.8
let ref_start = 0.9e-9 - 300e-12
alter @Vref[pulse] = [ 0 $&vsupply $&ref_start 200e-12 200e-12 1e-6 2e-6 ]
tran 5p 3.5n
meas tran q0 integ i(Vsense) from=0 to=3.5n
meas tran q1 integ i(Vsense1) from=0 to=3.5n
set q_early300_high = "$&q0"
set a_early300_high = "$&q1"

let ref_start = 0.9e-9 + 300e-12
alter @Vref[pulse] = [ 0 $&vsupply $&ref_start 200e-12 200e-12 1e-6 2e-6 ]
tran 5p 3.5n
meas tran q0 integ i(Vsense) from=0 to=3.5n
meas tran q1 integ i(Vsense1) from=0 to=3.5n
set q_late300_high = "$&q0"
set a_late300_high = "$&q1"

* slopes in uA, charges in fC
* The phase pump's figures use its own output only. The acquisition pump's switches
* share the charge of its floating inner nodes with C1 on every pulse, which is printed
* apart.
let gain_ua = ($q_early300_mid - $q_late300_mid)/600e-12*1e6
echo "gain_ua = $&gain_ua"
let gain_ua = ($q_early300_low - $q_late300_low)/600e-12*1e6
echo "gain_ua = $&gain_ua"
let gain_ua = ($q_early300_high - $q_late300_high)/600e-12*1e6
echo "gain_ua = $&gain_ua"
let gain_zero_ua = ($q_early50_mid - $q_late50_mid)/100e-12*1e6
let coincident_fc = $q_coincident_mid*1e15
let early_fc = $q_early300_mid*1e15
let late_fc = $q_late300_mid*1e15
echo "gain_zero_ua = $&gain_zero_ua"
echo "coincident_fc = $&coincident_fc"
echo "early_fc = $&early_fc"
echo "late_fc = $&late_fc"
let acq_coincident_fc = $a_coincident_mid*1e15
echo "acq_coincident_fc = $&acq_coincident_fc"
.endc
.end
