Design failures
===============

Each note gives the symptom, its cause and the fix.

Track-and-hold
--------------

OTA gain and bandwidth short in the first cut
   The first folded cascode gave 55.6 dB and 10.7 MHz. The hv PMOS pair reached only
   gm/Id of about 7 at 40u/1u, and the NMOS sinks sat at the edge of saturation. The
   pair is now 80u/0.5u at a 100 uA tail, with 120u/2u sinks and 60u/1u NMOS cascodes.

Bench drew 3.7 mA
   The bench's copy of the bias output put the NMOS diode straight on ``ibias``. It is
   now a reference diode with a mirror output, as the bias block has it.

Operating point failed and fell back to a transient start
   The hold capacitors and the comparator gates float at DC, so gmin and source
   stepping failed. The bench sets ``rshunt=1e12``, which adds about 0.1 uV of droop
   a frame.

Charge kept on the comparator input between pixels
   Without a reset, about 1.2% of the difference between consecutive pixels stayed on
   the comparator input when the paths swapped (12 mV for a 1 V step). Each path now
   has a switch that resets the comparator input to vcm in the reset state, while no
   path is connected, so what remains is a gain error.

OTA gain short of 70 dB at the 0.6 V output end
   The loop gain was 63.2 dB at fast and 66.6 dB at typical at a 0.6 V output. There the
   folding sink and the NMOS cascode get about 0.3 V each, barely past saturation, and
   set the output resistance near 3 MOhm. The sinks are now 480u/4u and the cascodes
   160u/1.5u, which gives 73.6 dB at fast and 74.6 dB at typical at 0.6 V, with 75
   degrees of phase margin and 0.8 mW an OTA at typical.

th bench operating point fell back to a transient one
   The loop-break copy's holding path and the comparator input behind it had no DC path
   but the 1 TOhm shunt, so gmin and source stepping failed. That node now has 1 GOhm to
   vcm (a 40 Hz pole with 4 pF, far below the 1 kHz gain point), and the main deck
   starts with both paths tracking and the comparator inputs in reset.

Comparator preamp pulls the held value along the ramp (open)
   With the real preamp on the hold paths, the held difference moves by 0.5 mV between
   the ramp start and the strobe for a -full-scale pixel and by 3.5 to 4.7 mV for a
   +full-scale one. The preamp's tail follows the ramp and its gate capacitance couples
   that onto the 4 pF hold capacitor. It is mostly a gain term that calibration removes;
   its curvature is not measured yet.

Ramp and comparator
-------------------

Comparator delay 6.5 ns at typical
   The hysteretic stage's cross pair was 1.5 times its diodes, so it latched its
   internal nodes over about 0.7 V and then had to slew back, and the preamp's cross
   pair at 0.75 gave a gain of only about 3. The preamp cross pair is now 0.9 of its
   diodes (gain near 6) and the hysteretic pair 0.7, with the hysteresis from a
   1.25 uA current switched by the output. The delay is now 2.3 to 2.5 ns.

Comparator power 1.68 mW
   The preamp tails had been raised to 130 uA and a 2:1 output mirror drew 94 uA
   while the output was high. The tails are back at 100 uA with a 1:1 mirror.

Ramp current 4.5% low at slow
   The trim mirror runs in weak inversion and its diode sat at Vds = Vgs while the
   branches sat at 0.25 V. A wide-swing reference now holds the diode at the branches'
   drain voltage.

rampn output resistance 20 MOhm at 0.57 V
   The sink's bottom device had only 0.27 V across it at L = 2 um. It is now
   L = 4 um under an L = 2 um cascode, both twice as wide, giving 46 to 60 MOhm.

Ramp reset 6.2 ns at slow
   The level shifter drove its complement output from the node that only its weak
   PMOS pulls up, so rstb came 2.5 ns late. The complement is now driven from the
   true output.

Trim not monotonic at slow
   The 0.6 um finger of bit 1 ran about 35% strong from the narrow-width effect, giving
   a -0.47 LSB step. Bits 0 and 1 now use 1.2 um fingers at L = 10 um and 4.6 um.

Delay spread 65 ps at fast
   The NMOS reset switch's channel charge pulled the ramp common mode 13 to 16 mV low,
   and the preamp's gain differs about 10% between 0.7 V and 1.5 V input, so the error
   became an input-dependent delay. A half-size dummy on rampp cancels the charge and
   the spread is now 9 to 16 ps.

Ramp current moved with vddh
   The bias block's plain L = 2 um sinks let the ramp current change 0.34% per 100 mV
   of vddh, about 2.8 LSB of reference span against the specification's 0.5 LSB. The
   hv sinks are now cascoded (2 ppm per 100 mV in a DC sweep at typical).

Ramp start levels moved inward
   Each reset draws 4 pF times 1.04 V from vrl and vrh. Behind 1 kOhm the start levels
   moved about 43 mV inward, more than the 23.4 mV lead-in, so pixels near -full scale
   would have clamped to code 0. The benches now drive vrl and vrh from 50 Ohm, which
   leaves about 11 mV, and the datasheet states that source impedance.

Ramp current followed vddh at slow
   The ramp's bias input stacked two PMOS diodes, which left it at 0.62 V at
   vddh = 3.0 V. The bias sink's cascode went into triode (1.7 MOhm), the ramp current
   rose 0.53% for 100 mV and the reference span moved 4.87 LSB at slow. The trimmed
   reference had the same stack. Both are now one diode under a PMOS cascode whose gate
   comes from its own 5 uA branch. The ramp current now moves 0.012 to 0.016% for
   100 mV through the bias block, and the span 0.06 to 0.09 LSB.

Impact ionization in the trim DAC's cascode at fast
   With the trimmed reference one Vsg below vddh, the DAC's cascode had 2.6 V across it
   at vddh = 3.6 V. Its impact-ionization current rose with vddh and moved the ramp
   current 0.055% for 100 mV, near the 0.06% budget. A second NMOS cascode with its gate
   on ibias takes most of that voltage, and the shift at fast is 0.011%.

Ramp reset slower with 50 Ohm references
   The ramp bench drove vrl and vrh from 1 kOhm, unlike every other bench. From 50 Ohm
   the start levels come back about 34 mV within the reset and the ramp's settling to
   0.1 mV takes 6.5 to 6.9 ns, within 7 ns but with little margin.

Ramp start depends on the previous frame (open)
   In the range bench a frame after a whole-length frame reads about 10 codes low near the
   bottom and about 5 low near the top, against frames after shortened ones. The likely
   path is the reset current into the 100 pF vrl and vrh decoupling behind 50 Ohm. Every
   frame of the converter runs the whole length, so it is mostly an offset, but it may
   bend the transfer below the 10% point. The range bench therefore starts its search
   and offset runs with a frame that is not read, and prints the codes of strobing frames
   without judging them to a tolerance.

Time digitizer
--------------

Ring slower than 320 MHz at slow at any control voltage
   The PMOS diode loads took a threshold of headroom and starved the tails at 1.08 V.
   The loads are now triode PMOS on a replica diode gate (``pbias``) and the ring is
   scaled up twice.

Lock point spread 2.5 times across corners
   The NMOS threshold dominated the control current. With the triode-load stage and the
   offset and degeneration rppd resistors, every corner now locks between 0.41 and
   0.76 V (ring bench).

Ring period changed 8% when a bank held
   The latch input pair's tail switched off in hold, so the tap load dropped and the LSB
   depended on the code. The pair now stays biased and its drains are dumped to vddl in
   hold.

Spurious counts after a clear
   With arm low for less than a ring period before clr, the counter gates reopened for a
   moment. The logic keeps a bank disarmed for 16 sequencer states before clearing it.

Lost count on a late opening
   A bank armed again less than about 150 ps before phase 0 rose lost its first counted
   edge at slow, because en0 both opened the clock gate and lifted the counter clear.
   The counters are now cleared by the bank clear alone, long before the bank is armed,
   and the gate enables are a chain of latches on phase 0: arm is taken on a rise, en0
   moves just after the next fall and en1 just after the rise that follows. Each enable
   settles half a period before the edge it lets through (450 to 730 ps of set-up in the
   join bench), and the first counted edge comes one ring period later than before,
   which the stored offset absorbs.

White pixel read as black
   The counter clear was NOR(en0, hold), so a bank that never strobed cleared its counts
   when it was disarmed and a pixel above full scale read 0. The clear is now the bank
   clear alone, and the logic reads each bank's hold flag and gives 1023 for a bank that
   closed without a strobe.

Slow gate enables
   The first retimed enables used 0.3u x 1u keepers against 0.5u clocked inverters. The
   keepers fought the inverters, so en0 and en1 took about 500 ps to cross mid-supply at
   typical. The keepers are now 0.15u x 2u and the enables cross in about 110 ps.

Join sweep missed the decision point
   The join bench centred its 1 ps sweeps on the ring edge minus the strobe path delay
   and a latch aperture, which put the rising-edge sweep about 66 ps from where the code
   really changes, so the sweep never crossed it. The bench now finds the instant where
   the fine bit of tap 0 flips by bisection on the strobe time and centres each sweep
   there, and it fails if a sweep holds no transition.

Join search bounds too narrow at fast and slow
   At fast the fine bit of tap 0 flipped for strobes after the ring edge, outside the
   bisection bounds, so the bench found no decision point and gave no figure. In one
   sample at slow it flipped 0.31 ns after the edge. The bounds now run from 0.7 ns
   before to 0.55 ns after the edge.

Converter delay above budget (open)
   The tap converter takes 328 to 502 ps from the tap crossing to phase 0 at half
   supply (ring bench) against a 150 ps budget, and at slow it does not follow a
   1.5 GHz input. The taps sit only about 0.12 V below vddl, so the input pair has
   little headroom and the taps' slow edges set the delay. A resistor-loaded version
   with two inverters reached 1.5 GHz at every corner, but its large internal swing
   kicked back onto the taps and raised the fine-bin DNL to 0.71 LSB, so it was not
   kept. Meeting both needs a lower tap common mode or a cascode.

Fine-bin DNL limited by latch offset
   The 2u x 0.4u latch input pair gave offsets of 6 to 20 mV against the 3 mV budget.
   The taps are near-sinusoidal and slew about 0.64 mV/ps, so the offsets move bin edges
   by up to 30 ps. A 4u x 0.5u pair loaded the ring so that it stopped below a control
   voltage of 0.8 V. The tracking output's 20 kOhm with unequal loads added 28 to 97 mV
   of apparent offset. The latch is now a preamp that stays biased, a clocked sense
   amplifier and a set-reset hold.

Latch load followed the sense amplifier's state
   With the first preamp the ring ran 6.5% slower at slow with both banks tracking than
   with both holding. The sense amplifier's input gates change by several fF between
   precharge and firing, which moves the preamp's gain, and each tap sees the pair's
   gate-drain overlap multiplied by that gain. Neutralization devices (1.1u x 0.13u,
   source and drain on the preamp output that moves with the tap) bring the difference
   within 0.12% at every corner.

Latch input area is set by the ring
   Each 0.1 um2 more of pair gate costs about 2% of ring frequency at slow, and the lock
   point at slow has about 8% of headroom to the 0.85 V row. The pair stays at
   2u x 0.45u (about 5.8 mV sigma from the kit's mismatch library), so the 3 mV
   decision-point budget is not met.

Sense amplifier stalled at slow
   The first sense amplifier stacked clock, input and regeneration devices. At 1.08 V and
   -20 C both outputs could settle near 0.49 V with 5 mV at its inputs and stay there, so
   9 of 10 slow samples of the fine-bin bench had a latch undecided 0.9 ns after the
   strobe. The clocked stage is now a double-tail sense amplifier, with no more than one
   PMOS and one NMOS between its regeneration tail and ground. At slow it decides 2.8 mV
   in 0.68 ns and 0.03 mV in 0.81 ns, with a time constant of about 110 ps.

Double-tail latch moved the ring by its state (open)
   In the whole converter the double-tail latch made the ring run about 1.3% faster
   than in the time digitizer's lock search, where both banks hold: the divided edge
   came 3.2 to 4.3 ns early after one frame at slow and fast, the phase-detector pulses
   reached 5.4 ns, and at typical the bench read no code for four of the five pixels. The neutralization
   was sized with the first sense amplifier, whose input gates the double-tail stage
   replaced, so it no longer cancels the state-dependent load. The converter keeps the
   tracking latch until the preamp and neutralization are sized for the new stage.

Double-tail latch offsets above the estimate (open)
   The fine-bin bench measures decision offsets up to about 50 mV at the taps with the
   double-tail latch, against about 6 mV expected from the preamp pair, and the slow DNL
   reaches 0.26 to 0.58 LSB. The likely cause is the regeneration stage's own offset
   (2u x 0.13u pairs) reaching the input through a weak transfer from the input stage.
   Not yet fixed.

Latch remembers its last decision (open)
   A single latch without mismatch, right after a negative decision, decided positive for
   -1 mV at the taps at fast and for -0.1 mV at slow. The likely cause is the hold gates'
   state-dependent load on the regeneration outputs. It is 1.5 ps of bin edge or less.

Ring does not reach 408 MHz in one slow sample (open)
   In the fine-bin bench at slow, mismatch sample 2 stops at 404 MHz with the control
   voltage near 0.97 V, with the old and the new latch alike. The tuning gain falls off
   near the top of that sample's range. Not yet traced in the ring.

Fine-bin bench control voltage did not move
   The bench drove vctrl through 85 kOhm into 1.8 pF, a 153 ns time constant, so a lock
   search hardly moved the ring. A search through 100 Ohm, with a fixed 450 MHz/V step
   gain and a settling time that grows with the step (the ring overshoots by about a
   third of a step for a few ns), read the frequency to 0.5%.

Fine-bin bench with a lock search per sample went back with the latch (open)
   The bench that searches each sample's lock point and measures each latch's decision
   offset strobes the latches on a 3 ns cycle and counts a latch as decided at a full
   output swing. With the tracking latch, whose outputs swing about 0.4 V, it stopped on
   an undecided latch, and at a sixth of the supply a latch read low at +60 mV. The bench
   went back to its previous form with the tracking latch, at 0.6 V of control voltage.

Join misses from a latch decision offset (open)
   In one join sample with the previous latch, tap 0's latch decided 0.68 LSB late on the
   rising crossing and 0.68 LSB early on the falling one, while its tracked output crossed
   within 25 ps of both. Every count agreed with its fine state, but codes at bin edges
   landed more than one LSB from the strobe time estimated from the average aperture. It
   is the fine-bin error that the finebins row judges, seen through the join check.

Loop
----

Charge pump currents 15% apart
   With l=1u pump devices the down current was 11.6 uA against 10.2 uA up, because
   the sink mirror's drain sat far above its diode's. All pump devices are now
   l=2u with the sinks in strong inversion. The up and down currents still differ by
   6 to 8% at the ends of the 0.25 V to vdd - 0.25 V range at typical, against a 5%
   budget (scratch DC sweep at typical).

Prescaler did not count at slow
   In the ringstart bench at slow the ring ran, but the phase-0 converter's output
   swung only 0.42 to 1.08 V, so the kit flip-flops of the prescaler never toggled.
   The taps sit only about 0.12 V below vddl there, and the converter's 1.5u x 0.2u
   mirror diode needed about 0.8 V, which pushed the pair into triode and stopped its
   output near 0.9 V. The mirror is now 4u x 0.13u and the output inverter 4u/1u, and
   the converter swings rail to rail at every corner (ringstart 43.8 ns at slow).
   A faster converter kicks back onto the taps: fine-bin DNL at typical rose from a
   mean of 0.30 to 0.32 LSB over the 10 samples.

Whole converter
---------------

Operating point failed
   The hold capacitors and the comparator inputs float at DC, so the whole-converter
   deck fell back to a transient operating point and stopped with "timestep too small".
   The convert decks set ``rshunt=1e12``, as the track-and-hold bench does.

No codes: the loop fell back into acquisition
   The divided clock reset high, so reset itself was a rising edge that set the phase
   detector's down flip-flop 334 ns before the first reference edge. The lock detector
   saw that pulse and restarted the acquisition, so no code was ever valid. The divided
   clock now stays low through the partial frame after reset, and the bench starts the
   phase detector idle, as a locked loop has it.

Reference conversions did not finish at slow
   At mid trim the ramp is 11.5% slow at the slow corner, so the 90% reference strobed
   after the psr bench had stopped. The bench now runs to 720 ns. The same slope error
   makes pixels near +full scale read 1023 at slow and +1.05 V read 927 at fast in the
   range bench; the trim calibration is what removes it.

Range bench judged early strobes as failures
   A -1.02 V pixel lies above the ramp's start (-1.0234 V), so it strobes 2.5 ns after
   arming rather than at once, and a first version of the bench called that wrong. The
   bench now judges the code that the logic would give, which is 0.

First pixel 26 LSB low
   In the five-point run at typical the codes of pixels 1 to 4 were exactly 197 apart
   but pixel 0, converted in the first frame after reset, read 26 LSB low (INL 10.4 LSB).
   At the operating point the ramp was not in reset, so its capacitors sat near the
   rails, and the first 7.35 ns reset could not bring them back to vrl and vrh. The
   bench now starts the ramp at its reset levels and judges pixels from frame 1 on, so
   the partial frame after reset converts nothing that counts. The next typical run
   gave 0.4 LSB.

Initial condition on a node that no longer exists
   The convert deck started the phase detector idle with an ``.ic`` on two of its
   internal nodes, which a rewrite of the block removed. The deck now sets the block's
   ports (``upb`` and ``dnb`` high) instead.

Operating point at fast (open)
   At fast the operating point of the main run does not converge: gmin and source
   stepping fail, with or without the ramp started at its reset levels. ngspice then
   falls back to a transient operating point, which with the ring running had not
   finished after 25 minutes of one core. The bench now stops at that point and reports
   a failed operating point, so the fast corner of the five-point rows has no figure.

Operating point from logic outputs at 0 V
   The bridges from the logic models give 0 V at the operating point, whatever state
   the models are preset to, so the run started with no path tracking or connected, the
   OTA open-loop at a rail and the trim at 0. The first pixel then had about 30 ns to
   slew 0.7 V, and at fast the operating point did not converge. The driven nets now get
   the preset state's levels as initial conditions, so the operating point matches the
   logic, and the fast run converges by gmin stepping.

First divided edge eight ring periods early
   With the sequencer preset in state 15 and the prescaler at 0, clk51 came out of its
   unknown state with a rising edge at time 0, which advanced the sequencer by a state.
   The prescaler now starts at 4, so clk51 starts low, and the bench measures the first
   divided edge in a short pre-run of the main deck instead of assuming it.

Static phase offset of the loop
   A comparison with the reference and divided edges together puts about 6.8 fC of the
   pump's own on the loop filter at typical and about 14 fC at fast, so the locked loop
   settles with the divided edge 0.6 ns (typical) to 1.4 ns (fast) ahead of the
   reference. The first cut started the reference on the divided edge, and the loop spent
   the judged frames pulling in. The bench now finds the lead at which a comparison
   leaves no net charge, from the phase detector and pump alone, and starts there. The
   offset is constant, so it costs no code, but it follows from the pump's switch charge
   and mismatch, which are over their budget.

Counters two counts apart at slow
   At slow the rising- and falling-edge counters of a bank ended 2 counts apart (75 and
   73, 130 and 128), which no ring can give, so some codes carried an extra 8 LSB and the
   five-point INL reached 9.4 LSB. The phase-0 converter's output only fell to 0.42 V, so
   the counter clock gates passed extra edges. With the converter swinging rail to rail
   the counters end at most one count apart and the slow run gave 0.4 LSB.

Logic models
------------

d_cosim outputs stuck at 0
   A counter with a vector output and no initial value gave no output through
   d_cosim with Icarus. The models now have scalar ports at the d_cosim boundary, and
   every register without a reset has a known start.
