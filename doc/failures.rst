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

Path connected before the comparator-input reset opened
   yelsa_ctrl raised conn and dropped cmp_reset on the ramp reset's falling edge, and the
   level shifter releases its output more slowly than it raises it. For about half a
   nanosecond the hold capacitor was tied to vcm through the connect switch and the reset
   switch, and the charge it lost depended on vddh. With the first level shifter and
   sg13g2_inv_4 drivers the reference span moved 2.05 LSB at slow for +0.1 V on vddh. The
   psr bench had opened the reset 0.5 ns before the connection, which the logic never did.
   On the logic's own timing (the reset from the ramp reset through a buf_1, conn from a
   nor2_1 of the path select and the ramp reset) and the present level shifter, the reset
   opened 0.53, 0.48 and 0.57 ns after the path connected at typical, slow and fast, and the
   span moved 0.20, 0.003 and 0.20 LSB, and 0.36 LSB at slow with vddh at 3.6 V (`signoff
   sim` of psr on 2026-12-24). The same overlap set the path residue of the offsets bench
   (up to 0.30 LSB) and about two thirds of the held pixel's loss at the connection. The
   prescaler now registers cmp_reset itself for ring periods 133 and 134, so the reset opens
   a ring period before the ramp reset lets a path connect. In the CI run of commit 0cb1e3e
   the psr bench opens it 2.04, 2.16 and 1.97 ns before the connection, and the span moves
   0.085, 0.113 and 0.084 LSB (0.142 LSB at slow with vddh at 3.6 V). The path residue fell
   to 0.002 to 0.006 LSB at every corner. Less charge is lost at the connection, so the gain
   rose: at slow the converter's codes for -0.8 and +0.8 V moved from 97 and 970 to 89 and
   978, and the five-point INL from 0.7 to 1.0 LSB (the -0.4 V code, 310, lies 1.0 LSB
   below the fitted line). A fifth flip-flop now clocks on phase 0, so the dummy loads on phases 1 to
   3 and the benches' clock-pin loads grew by one clock pin.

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

Level shifter released only behind a strong driver
   Behind a kit x1 cell, lvl_up took 20.7 ns to release at slow and never released at slow
   with vddh at 3.6 V (the level shifter alone into 50 fF). Its pull-down XNb had its gate
   on vddl and its source on the input, so the logic cell had to sink the latch PMOS
   current at almost 0 V, and the cell's own output drop came off XNb's 1.08 V of gate
   drive. With ramp_rst from the prescaler's flip-flop, the psr bench's ramp reset released
   20.4 ns late at slow and its first conversion never strobed, and at slow with vddh at
   3.6 V the second ramp never started. Every bench had driven the level shifters from
   ideal sources through 200 or 500 Ohm, where the release took 1.1 ns. The input now
   drives two lv inverters, and both latch pull-downs take their gates from them with their
   sources on vss. They are 16u wide, so the rising edge is no slower than before on 1.08 V
   of gate drive. Into 50 fF behind an x1 cell the release now takes 0.94 ns at typical,
   1.16 ns at slow and 1.05 ns at slow with vddh at 3.6 V, and into 200 fF at slow it is
   1.33 ns behind an x1 cell, a flip-flop or an ideal source through 200 Ohm alike. The psr
   bench now drives the frame controls through sg13g2_buf_1 and ramp_rst from a dfrbp_1,
   and the ramp bench its reset from a dfrbp_1. With the old level shifter the psr bench
   had printed a span shift of 0.0003 LSB at slow, because its search found the second
   conversion's strobe for both conversions, so the first strobe must now fall before the
   next reset. The offsets bench's path residue moved with the change (worst 0.290, 0.252
   and 0.304 LSB at typical, slow and fast, against 0.235, 0.271 and 0.259), since the held
   value depends on how the reset's release overlaps the path's connection. Two first tries
   at the benches failed. A ramp start taken by extrapolating the ramp back to its reset
   level read 0.2 to 0.56 ns before ramp_rst fell, because the reset switches kick the ramp
   by about 8 mV as they open, so the row now times the switches' gate instead. A flip-flop
   that took its first state from a clock edge at 1 ns left the ramp bench out of reset at
   the start, and the reset measurement started from its first edge and read 338.9 ns; the
   bench now clears the flip-flop at the start and drives the reset from Q_N.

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

Count lost when the hold flag cut a counter clock short
   In the whole converter at slow a static pixel at +0.45 V read one ring period (8 LSB)
   low. The hold flag went straight into both counter clock gates, so a flag that rose
   just after the rising-edge counter's clock had begun cut that pulse short. The kit
   flip-flop did not toggle, while the latches already read fine state 2 and the logic
   took that counter. The join bench missed it because it held the control voltage at
   0.6 V rather than the lock point, drove the core's comparator net from an ideal source
   and strobed only around tap 0's flips. Run at the lock point through lvl_down and swept
   across the fine 1-to-2 change, it read 8 LSB low at 5 of 21 strobes at slow with
   nominal devices. Each gate now takes the flag through a latch that is shut while that
   gate's clock is high, as a clock-gating cell does. A first version clocked the latches
   from phase 3 with weak keepers, and its race between the flag and a shutting latch lay
   only 0.40 LSB from the 5-to-6 change at fast. On phase 0 itself the falling-edge latch
   first closed its feedback one and two inverters after its forward stage shut, which left
   it near mid-supply for about 2 LSB at slow, and its feedback now closes on phase 0 as
   well. Each race lies at least 1.13 LSB inside the fine states where the other counter
   is picked (join, samples 1 and 2 at typ, slow and fast, row ``join_race_margin``).

Join read a back-to-back conversion one period late
   In the sign-off run of the clock-gating latches, join stopped at slow in sample 1 on a
   failed measure in three back-to-back conversions. The bench finds a conversion's first
   counted tap crossing by looking back 0.9 ns from the first counter clock edge, and with
   phase 0 carrying the new latches the tap-to-clock delay had grown to about 0.89 ns, so
   it found the next crossing and the run ended before the one after it. The bench now
   looks back 1.4 ns, which stays after the crossing a period earlier.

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

Double-tail latch moved the ring by its state
   In the whole converter the double-tail latch made the ring run about 1.3% faster
   than in the time digitizer's lock search, where both banks hold: the divided edge
   came 3.2 to 4.3 ns early after one frame at slow and fast, the phase-detector pulses
   reached 5.4 ns, and at typical the bench read no code for four of the five pixels. The neutralization
   was sized with the first sense amplifier, whose input gates the double-tail stage
   replaced, so it no longer cancels the state-dependent load. The converter keeps the
   tracking latch until the preamp and neutralization are sized for the new stage. The
   latch that followed adds a second gain stage and a complementary gate load on the
   sense amplifier's inputs (see the notes below).

Double-tail latch offsets above the estimate
   The fine-bin bench measures decision offsets up to about 50 mV at the taps with the
   double-tail latch, against about 6 mV expected from the preamp pair, and the slow DNL
   reaches 0.26 to 0.58 LSB. The likely cause is the regeneration stage's own offset
   (2u x 0.13u pairs) reaching the input through a weak transfer from the input stage.
   The cause found later was a fast input-stage tail (see the note on the weak tail
   below).

Latch remembers its last decision (open)
   A single latch without mismatch, right after a negative decision, decided positive for
   -1 mV at the taps at fast and for -0.1 mV at slow. The likely cause is the hold gates'
   state-dependent load on the regeneration outputs. It is 1.5 ps of bin edge or less.

Ring does not reach 408 MHz in one slow sample (open)
   In the fine-bin bench at slow, mismatch sample 2 stops at 404 MHz with the control
   voltage near 0.97 V, with the old and the new latch alike. The tuning gain falls off
   near the top of that sample's range. Not yet traced in the ring. Later, with the ring
   bias at its present offset resistor, every finebins sample locked, but sample 7 of the
   strobebins bench at slow finds no lock: with the present latch its ring runs at 356.5 MHz
   at 0.766 V and 396.6 MHz at 1.062 V, and the lock search leaves the control range at
   1.114 V (sign-off runs of 742c511 and 84bec24). Its taps swing 0.29 V against 0.20 V
   in sample 9, which locks at 0.728 V, while the ring's bias, tail and degeneration nodes
   and the latch bias sit within 12 mV of sample 9's. Not yet traced.

Fine-bin bench control voltage did not move
   The bench drove vctrl through 85 kOhm into 1.8 pF, a 153 ns time constant, so a lock
   search hardly moved the ring. A search through 100 Ohm, with a fixed 450 MHz/V step
   gain and a settling time that grows with the step (the ring overshoots by about a
   third of a step for a few ns), read the frequency to 0.5%.

Fine-bin bench with a lock search per sample went back with the latch
   The bench that searches each sample's lock point and measures each latch's decision
   offset strobes the latches on a 3 ns cycle and counts a latch as decided at a full
   output swing. With the tracking latch, whose outputs swing about 0.4 V, it stopped on
   an undecided latch, and at a sixth of the supply a latch read low at +60 mV. The bench
   went back to its previous form with the tracking latch, at 0.6 V of control voltage,
   and came back with the latch whose regeneration stage swings rail to rail.

Join misses from a latch decision offset (open)
   In one join sample with the previous latch, tap 0's latch decided 0.68 LSB late on the
   rising crossing and 0.68 LSB early on the falling one, while its tracked output crossed
   within 25 ps of both. Every count agreed with its fine state, but codes at bin edges
   landed more than one LSB from the strobe time estimated from the average aperture. It
   is the fine-bin error that the finebins row judges, seen through the join check.

Cascoded preamp alone did not free the tap load from the latch state
   With a cascoded preamp (gates on vddl) feeding the double-tail sense amplifier
   directly, the ring at typical and vctrl = 0.6 V ran at 377.37 MHz with both banks
   holding and 374.37 MHz with both tracking (0.8 %). The sense amplifier's input gates
   change by about 3 fF between precharge and hold, and the cascode (Vds near 0.2 V,
   short channel) isolates the tap from the preamp output only weakly. With the sense
   amplifier's inputs tied to a fixed voltage the difference vanished (372.574 against
   372.573 MHz). A second resistor-loaded gain stage between preamp and sense amplifier
   (0.011 % at typical, 0.07 % at fast), then a complementary gate load described below.

Preamp offset from the cascodes
   Finebins at typical measured decision offsets up to 18.5 mV (sigma about 10 mV)
   against about 6 mV expected from the 2u x 0.45u pair. The taps sit about 0.12 V below
   vddl, so with cascode gates on vddl the input pair has only 0.13 V of drain-source
   voltage and works near triode. The cascodes' threshold mismatch then reaches the
   input nearly in full. 10u cascodes instead of 4u. A DC sweep over 12 seeds at slow
   gives 6.7 mV of preamp offset sigma instead of 9.2 mV. A preamp without cascode, with
   Miller neutralization instead, gave 6.4 mV but moved the ring by 0.16 % between
   holding and tracking at typical.

Residual state dependence at fast
   With 10u cascodes and the second stage, the ring at fast and vctrl = 0.6 V ran at
   481.99 MHz with both banks holding and 482.81 MHz with both tracking (0.17 %). The
   sense amplifier's input gates, again; tied to a fixed voltage they left 483.266
   against 483.269 MHz. A copy of each input device with its gate on bp or bn and source
   and drain on clk. It has a channel only while clk is low, so the gate load on bp and
   bn is the same in both phases: 481.661 against 481.655 MHz.

Cascoded preamp raised the ring's tuning gain
   With the cascoded preamp the ring bench gave a tuning gain of 407.7 MHz/V at typical
   (row ring_tuning_gain, at most 400), against 380 with the tracking latch. The input
   pair works near triode under the cascodes, so its gate capacitance falls as the tap
   common mode drops with rising tail current, and the ring speeds up faster than the
   control voltage alone would make it. A plain pair with its drains on the 15 kOhm
   loads, in saturation, with 1u x 0.13u Miller neutralization (391.7 MHz/V at typical).
   The complementary gate load keeps the tap load independent of the bank state without
   the cascodes (447.055, 447.059 and 447.063 MHz at fast and 0.6 V for both banks
   holding, one, and none). The ring is slower than with the cascodes: the nominal lock
   point at slow moves from 0.78 V to about 0.82 V.

Fine-bin lock search measured the wrong control voltage
   The first pass of the search at slow read 361 MHz at 0.82 V, where the same sample
   runs at 408.4 MHz, and the search then took up to nine passes. The search variable
   started at the corner's estimated lock point, but the control source still held its
   netlist value of 0.7 V until the first step. The source is set to the start value
   before the first transient.

Fine-bin bench over one CPU-minute a sample
   63 s a sample at typical and 72 s at slow with the lock search starting from 0.7 V at
   every corner; a slow sample that took seven passes spent 31 s in the search and 28 s
   in the offset bisection. The slow lock points spread from 0.72 to 0.95 V over the
   mismatch samples, and a step read too soon after it lags by about a quarter of the
   frequency change, so the damped search hunted. Start near the corner's lock point,
   wait 1.5 ns and 60 ns a volt after a step, and take the secant slope between passes
   once two are known.

Double-tail latch decided on its own mismatch when clkb came late
   Finebins measured decision offsets of 8.7 mV rms at typical, 9.2 at slow and 12.5 at
   fast (up to 39 mV), against about 6.4 mV of preamp offset from a DC sweep; one slow
   sample reached 0.317 LSB. A single latch at fast whose clkb was an inverter after
   clk, as the strobe makes it, decided the same way for +40 mV and -40 mV in every one
   of 12 mismatch seeds. The input stage's 1u x 0.13u tail pulled x1 and x2 down before
   clkb turned the regeneration stage on, so the release devices were already off and
   the regeneration stage started from no input. This is most likely also the weak
   transfer behind the 30 to 50 mV offsets of the first double-tail latch. A 0.5u x 1u
   input-stage tail. With clk first, the decision offsets of 6 seeds now follow the DC
   preamp offsets within about 2 mV at slow and 5 mV at fast. A latch decides 0.1 uV at
   its taps 1.15 ns after clk at slow and 0.5 ns at fast.

Ring tuning gain at slow below its row (open)
   With the final latch the ring bench at slow gives a lock point of 0.821 V (met) and a
   tuning gain of 284 MHz/V, against the ring_tuning_gain row's 300 to 400 MHz/V (384
   with the tracking latch). At typical it gives 0.679 V and 391.8 MHz/V, both met. The
   preamp with its neutralization loads each tap more than the tracking latch did, so
   the slow lock point moves from 0.759 V to 0.821 V, where the ring's tuning curve
   flattens towards its 436.7 MHz top. The cascoded preamp loaded the taps less (0.78 V,
   369 MHz/V at slow) but raised the typical tuning gain to 407.7 MHz/V. None yet.
   Candidates are a lighter tap load (a smaller pair, which costs offset), a cascode
   that leaves the pair in saturation, or more tail range in the ring at slow.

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

Phase pump currents up to 9% apart with mismatch
   The pump bench (DC sweep of the control voltage on the pump, its loop filter and the
   bias block, 8 mismatch samples) gave 3.2 to 7.8% at typical, 2.3 to 6.3% at slow and
   4.2 to 9.0% at fast over 0.4 to 0.8 V. The lv NMOS sink's current rises by about 25%
   a volt of drain voltage, at l=2u and still at l=6u, and its drain followed the control
   voltage up to about 0.6 V, where the down switch starts to act as a cascode. The
   2u/2u sinks also gave about 2% current sigma a device. The phase pump now has its own
   bias line, 12u/6u sinks under a 4u/1u cascode with a low-voltage cascode reference at
   the same drain voltage (about 0.25 V), and 24u/3u sources. Worst of 8 samples: 2.7%
   at typical, 2.9% at slow and 3.4% at fast.

Longer sinks alone did not match the pump
   Moving the sinks to 12u/6u and the sources to 24u/3u without a cascode left 7.0% at
   typical and 8.5% at fast without mismatch, because the drain pull of the sink hardly
   fell with length.

Sampled loop margin under 52 degrees at the corners
   With 85 kOhm, 23 pF and 1.8 pF the sampled margin was 52.0 to 53.8 degrees at Kvco 330
   to 390 MHz/V and fell to 48.9 with R, C and Icp all 10% high at 390 MHz/V. The loop
   filter is now 76 kOhm, 23 pF and 0.8 pF with the 10 uA pump, which gives 55.2 to 56.3
   degrees nominal and at least 52.6 over the spreads. The nominal crossover stays at 317
   to 374 kHz. With C1 and Icp held, a crossover 10% lower could not keep 52 degrees
   (R alone at 70 kOhm gives 51.0 worst).

Phase pump switch charge at coincident edges
   A comparison with the reference and divided edges together puts 8.3 fC of the phase
   pump's own on the filter at typical and 17.0 fC at fast with the control voltage at
   0.4 V, against 9.2 and 11.2 fC with the previous pump (scratch transient through the
   phase detector). The larger sources hold more charge on their drain while the switch
   is off. Sources of 12u/1.5u turned it to -27 fC at slow and 0.8 V, as the sink side's
   charge then dominates, so the 24u/3u sources stay. The locked loop's static phase
   offset at fast grows by about 0.6 ns. The steered pump that followed leaves 1.4 fC at
   typical and 3.3 fC at fast (pump_gain bench).

Acquisition
-----------

The acquisition as first built never ended
   The control voltage ran to the top rail from either rail and from the lock point, and
   acq stayed high. Every synchronised reference edge restarted the divider, so each
   edge set UP and the divided edge 136 ring periods later only cleared it. The three-
   period synchroniser kept the widest pulse at two periods or more, so the exit test
   could not pass, and the hand-over's own restart set UP for about three periods, which
   started the acquisition again. The dividers restart on every second synchronised edge
   with the phase detector held clear, and the pulse at the edge in between is the
   period error. The exit test counts ring periods between synchronised edges in the
   logic itself.

A stale divided clock after a restart
   Found by reading the frame logic before the first model run. After a restart the
   divided clock register kept its old level, and the state decode raised it at the
   first prescaled clock edge, 9 ring periods after the restart, which the detector
   would take as a comparison. The restart cleared the state counter only; the divided
   clock register and the flag that holds it low through a partial frame were reset by
   rst_n alone. The restart also clears the divided clock, the last-state flag and that
   flag, so the first divided edge is the wrap from state 16 to 0.

Measurements swinging between +2 and -2 ring periods
   In the Icarus model at typical from 1.2 V, the measured period went 139, 134, 138,
   134, 138, 135, 137 ring periods; the hand-over came at 6.6 us and lock within 306 ps
   at 11.25 us. 100 uA for one ring period (plus the 10 uA pump and the IR step it makes
   on the control voltage) moves the ring by about 1.5 to 2 measurement steps, so a
   measurement of two periods comes back as two periods of the other sign. The
   acquisition pump is enabled one ring period into each pulse (from the divided edge
   for DN, from the synchronised edge for UP), so a pulse of two periods moves C1 by
   one. The model then hands over at 2.4 to 3.9 us with one acquisition in every case.

Nine nanoseconds of phase error at the hand-over
   In the model the first comparisons after the hand-over read 9.5 ns, and lock within
   306 ps came at 8.3 to 9.9 us, one case at 11.25 us. The hand-over restart starts from
   the synchronised edge, which comes 3 to 4 ring periods (7 to 10 ns) after the raw
   reference edge that the phase loop then compares with. A restart presets the divide-
   by-17 to state 1, so the first divided edge follows the restart's release by 128
   periods. The acquisition releases the restart 8 periods after the synchronised edge
   while measuring (136 in all) and 4 periods after it at the hand-over, which leaves
   the divided edge within one ring period of the raw reference. Lock in the model then
   came at 4.0 to 7.75 us.

The start path lost its first reference period in simulation
   In Icarus the start path's ring-edge flag stayed unknown until the first falling
   reference edge, so the first stall went undetected and a stalled ring got two start
   pulses. The flag's clear acts on the reference level, and an asynchronous clear that
   is already low at time zero gives the simulator no edge. The flag is cleared in reset
   too, and the model bench's reference starts high for 1 ps so that asserting reset
   gives the clear an edge.

A slow start read as a stalled ring
   The ring bench reads 0 MHz at 0.3 V at slow, which looked like a ring that stalls
   below about 0.35 V. That bench looks at 14 ns, and at low tail current the ring takes
   longer than that to start. In 60 ns runs the ring with its converters and latches
   runs at 216 MHz at 0 V at slow, 258 MHz at typical and 316 MHz at fast. None needed
   in the ring. The model's tuning curves come from the 60 ns sweep, and the start path
   is checked on a model ring that is made to stop below 0.35 V.

The loop bench's ring ran above 408 MHz at 0 V
   The first transistor runs of the loop from 0 V measured 171 ring periods per
   reference period at typical (about 520 MHz) and 143 at slow, before any pumping, so
   the loop could not have locked. The bench loaded the taps with the four tap
   converters only. The eight latches' preamps are most of the tap load, and without
   them the ring is far faster at every control voltage. The loop bench carries both
   banks of latches (one tracking, one holding) and the strobe's gate inputs on phase 0,
   as the ring bench does, so its tuning matches the ring bench's lock point.

The acquisition pump delivered a fixed charge on every pulse
   In the transistor loop run at typical from 0 V the measurement went 149, 128, 142,
   132, 139 ring periods, each correction about twice the error, where the model went
   143, 134, 136, 136 and handed over. The 80u x 2u source of the acquisition pump sits
   in triode at vddl between pulses, and when a pulse starts its channel charge goes
   into C1. A pump bench with the pump alone gave 424 fC for a two-period UP pulse (one
   period with acq), where 100 uA for one period is 245 fC: about 360 fC a pulse on top
   of 123 uA. The phase pump's 10 uA and the model have no such term. The acquisition
   sources are now 20u x 0.5u (PMOS) and 7u x 0.5u (NMOS), a quarter of the area or
   less. The same bench gives 242 fC for that pulse and 225 fC for each further period
   (92 uA, UP and DN within 1%), 216 fC at slow and 240 to 250 fC at fast, with about 17
   fC left over a pulse. The model's 100 uA pump with no fixed term now stands for it,
   and the model still locks every case with the pump at 85 or 125 uA.

The loop bench ran at reltol 1e-4
   A transistor loop run cost about 14.6 CPU-minutes a simulated microsecond. The deck
   set reltol 1e-3 before including the sign-off header, whose own option line comes
   later and wins. The option follows the includes. With reltol 1e-3 and a 25 ps step
   cap the ring period held at its lock point moves by 0.14% at typical and 0.13% at
   slow against reltol 1e-4 with a 10 ps cap, at less than half the CPU time. A 50 ps
   cap moved it by 0.36% and saved nothing, so it is not used.

The idle acquisition pump leaked into C1
   In the convert bench at fast the phase at the detector drifted by about 150 ps a
   comparison (-298, -308, -462, -615 and -751 ps), and at slow the phase step reached
   640 ps. An operating point of the pump alone with acq and start low put 28.7 nA into
   C1 at fast, 0.8 ns of static phase against the 10 uA pump, which the bench's 8 ns
   balance run never saw. The start switch went straight from the source's drain at vddl
   to C1 (23 nA), and the enable switches sat between the pulse switches and their
   sources, so the inner nodes leaked towards the rails between comparisons and dumped
   that charge into C1 on every locked pulse.

   A first repair put the enables on C1's side, 0.3 um long, with the pulse and start
   switches on the source side. The idle leak fell to 0.05 nA at fast, and the phase steps
   to 60, 20 and 125 ps at typical, slow and fast. The pulse switches still swung the inner
   nodes to the rails on every idle comparison, and those nodes then recharged from C1
   through the enables for tens of nanoseconds (0.7 fC at fast, more than 8 ns of balance
   run saw), so the balance point depended on the run's length. The detector's pulses now
   reach the acquisition switches through a NAND and a NOR with acq, so the idle pump's
   inner nodes stay still. The pump then puts under 0.001 fC into C1 in a comparison at
   every corner and still gives 67.5 uA at slow (68.8 before). The balance run lasts 40 ns
   to take in the phase pump's own tail.

A locked loop read as not locked
   The transistor loop run at typical from 0 V ended with "not within tolerance at the
   end of the run", although the phase at the detector had settled near -500 ps and
   moved by about 10 ps a comparison at the end. The bench judged the phase against
   zero. The locked loop sits at its static phase offset, which at the detector's inputs
   is the pump's balance point (351 ps at typical in the convert bench) plus the
   reference select's delay. Lock is judged about the settled phase, the mean of the
   last three comparisons, which must agree within 50 ps. The phase track is printed
   before the lock figure, so a run that fails still shows it.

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
   At mid trim the ramp was 11.5% slow at the slow corner, so the 90% reference strobed
   after the psr bench had stopped. The bench now runs to 720 ns. The same slope error
   made pixels near +full scale read 1023 at slow and +1.05 V read 927 at fast in the
   range bench, which now searches the trim as the calibration will. Until the trim
   calibration is built the trim stays at 32, where the ramp is still 8.4% slow at slow
   (ramp bench, sign-off run of 742c511), and the datasheet says so beside full scale.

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

Loop oscillated with the cascoded phase pump
   With the phase pump on its own bias line (24u/3u sources, cascoded 12u/6u sinks) the
   pump bench met the mismatch budget, but in the converter the divided periods came out
   333.11, 334.14, 332.18 and 334.70 ns, and the phase at the detector alternated between
   -0.26 and +0.77 ns with a growing swing. The pump's own pre-run showed why: the net
   charge of one comparison moved by about 38 fC per ns of reference lead over 300 ps
   either side, and about 70 near zero, against 11.4 for the previous pump. While a
   switch is open the large source's drain rests at the rail, and its charge flows out
   during the 300 ps pulse, so the current at the end of a pulse is several times the
   10 uA. The loop's gain per comparison was about four times the design value. The
   pump now steers: its source and sink conduct all the time, into the output during a
   pulse and into a dummy node that a follower holds at the output's voltage otherwise,
   so their drains never swing. The pump_gain bench holds the charge per second of lead
   through the phase detector to 9 to 11 uA, and the convert bench prints the same
   figure (pump_gain_ua) from its pre-run.

Steering switches lost drive at the ends of the lock range
   With 2u switches the steered pump's gain was 4 to 11% under its DC current, worst at
   0.8 V on the filter at slow and at 0.4 V at fast. The NMOS switches sit above the
   sink's cascode, so near 0.8 V their source is about 0.6 V up with the body reverse
   biased, and they dropped 0.2 V and settled slowly, and the PMOS pair does the same
   near 0.4 V. At fast the shortest pulses are about 200 ps. The switches are now 6u
   NMOS and 4u PMOS, with 1 pF rather than 0.5 pF on the dummy node.

Acquisition pump shares charge with C1 on every phase pulse (open)
   With acq low, the acquisition pump's inner nodes between its enable and pulse
   switches float, and the pulse switches connect them to C1 at every comparison: -0.4
   to +0.7 fC at coincident edges at 0.6 V and up to 4.7 fC at 0.4 and 0.8 V. The
   acquisition pump needs its inner nodes held while acq is low.

Lock search read the ring before the latches' bias settled
   With the preamp latch the convert bench's lock search, which reads the time digitizer
   alone from 10 to 28 ns, found 2451 ps, but the ring settles with about 8 ns to
   2424.4 ps after 50 ns at typical. The main run's first frame was 1.1% short, the phase
   at the detector reached 4.5 ns and five-point INL 4.8 LSB. The latches' bias line
   settles from the operating point with the ring running. The search now runs 70 ns and
   reads the ring after 45 ns.

Larger steps in the join snapshot runs put taps outside the rails
   With steps of up to 20 ps in the runs that store a snapshot, the grid points that
   ngspice interpolates held taps at 1.9 V and -0.5 V, and the bank then armed from such a
   snapshot never counted. The snapshot runs keep 10 ps steps.

Latch outputs loaded unequally in the converter (open)
   Each latch's qp drives a fine-bit input of the logic while qn carries only its 4 fF of
   wire, and the convert bench gives the fine-bit bridges no pin load. The regeneration
   stage then sees about one flip-flop input more on one side. A dummy gate on qn equal to
   the logic's input is still to be added and the fine bins checked with it.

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

Sign-off time
-------------

Sign-off over its CPU budget
   The whole sign-off took about 245 CPU-minutes (convert 33 a corner, join 20, range 15),
   against 180. The whole-converter run was held to 10 ps steps and cost about 1.2 CPU-s a
   simulated ns, and the join and range runs spent most of their time in short steps as
   well. Gear steps capped at 20 or 50 ps cost more than at 10 ps, because rejected steps
   and Newton iterations rose, and lengthened the ring period by 0.07 to 0.18%.
   Trapezoidal steps capped at 20 ps at reltol 1e-3 cut a 200 ns stretch of the main run
   from 237 to 156 CPU-s with the ring period within 0.003% of gear at 10 ps, and the join
   runs from 81 to 43 CPU-s with strobe timings within 3 ps. The range frame runs went to
   reltol 1e-3 (906 to 383 CPU-s at typical, same codes, delays within 2 ps) and their top
   end to two pixels, and the join sweeps to 2 ps steps. The lock search of the convert
   bench uses the main run's options, so both see the same ring frequency.

Sign-off time (join, finebins, range)
--------------------------------------

join still over its share of the budget
   The join bench took 341 CPU-s a sample at typical. Snapshots at computed points with
   20 ps steps, early reads, narrow edge searches and openings from one idle run brought it
   to about 200, against the 150 a sample that 300 a corner needs. What is left is the
   simulated time the coverage sets (42 sweep strobes, 8 openings of 2 to 3 ring periods
   each, two searches) at about 1.1 CPU-s a simulated ns, plus about 0.4 s of operating
   point and start-up steps for each of some 70 runs. The mean step is 12 ps against the
   20 ps cap, at 3.4 Newton iterations a point, most of it in device evaluation.

join edge search read after its run had ended
   After the ring bias change the join bench at slow stopped with "out of interval" in its
   first edge search. Each search probe ran 0.4 ns past the strobe plus the read delay and
   read the fine bit that long after the latch clock, but the strobe-to-latch-clock delay at
   slow was 408 ps. The probes now run 0.6 ns past the strobe plus the read delay.

Sign-off over its CPU budget with the drawn core (open)
   The CI run of the drawn core took 210 CPU-minutes against 180, with three transistor loop
   runs and two range runs beside it, which made the command benches 15 to 20% dearer than in
   lighter runs. The drawn core's own finebins row, the offsets bench and the extracted cells
   added more than the join and range cuts saved. On two cores of a machine three times
   slower it would not finish in 120 minutes.

Offsets bench without a figure at slow (open)
   In the CI run after the ring bias change, slow sample 2 of the offsets bench stopped with
   "no crossing of 15.62 mV within 150 ps of the zero crossing" in its bank measurement, so
   that sample gave no path residue or parity offset. Its tap-crossing window was set on the
   ring before the change and has not been widened yet.

join snapshots needed 10 ps steps
   The prefix and pair runs wrote their raw files through ``option interp`` onto a 10 ps grid,
   because interpolated points at larger steps put taps at 1.9 V and -0.5 V. A snapshot is now
   taken at the last point the run computed before the wanted time, so those runs take 20 ps
   steps like the rest. The prefix run went from 38 to 19 CPU-s, and the ring period moved
   by 0.08% (lsb_ps 331.19 to 331.47 at typical, sample 1).

join read every strobe 1.5 ns after the latch clock
   Most of each strobe run was the wait for the read, sized for a latch resolving 0.1 uV at
   slow. The bank is now read at twice the strobe-to-latch-clock delay (0.43 ns at typical,
   0.64 ns at slow), and the strobe runs again to the 1.5 ns read only where a fine or counter
   bit is not within 10% of a rail. A fixed 0.4 ns early read was rejected: at slow 13 of 21
   sweep reads were not yet at a rail there, against 2 of 21 at 0.6 ns.

join searched each edge over 1.25 ns
   The flips lay 30 ps before to 140 ps after the ring edge at every corner, so the search
   now tries -0.25 to +0.35 ns first (8 steps), and the falling edge +-60 ps around the lag
   the rising edge gave (6 steps). The wide bounds stay as the fallback.

join: counter stages that never toggle cost a third of the time step
   Stages 2 to 7 of both counters (about 340 of some 950 transistors) never toggle in a
   conversion of at most three counted edges. They were kept, because the bench holds the
   counter cell as drawn.

join: looser tolerances
   vntol=1e-4 saved nothing on a sweep deck. abstol=1e-10 saved 9% of the points; it was
   not taken, because the strobe timings were not compared.

finebins offset search at reltol 1e-3 stopped on timestep too small
   The latch offset search (16 strobes of 3 ns) takes about 27 of 39 CPU-s a sample. At
   reltol 1e-3 it took 40% of the CPU, and the DNL of the samples that ran stayed within
   0.004 LSB at typical and slow, but with 200 ps steps 2 of 10 samples at slow stopped on
   'timestep too small' (node vddl) as a latch decided, and with 100 ps steps one sample at
   slow and one at typical still did. At reltol 3e-4 the two failed samples passed, for only 15% less CPU. The search
   stays at reltol 1e-4. The only cut taken is the strobe cycle the search used to run after
   its last probe, whose decisions were never read (one of 17 cycles, with the same offsets
   and DNL).

finebins lock run at reltol 1e-3
   It saved 0.7 of 8.3 CPU-s and moved bin widths by 0.1 ps, so it stays at 1e-4.

finebins lock search hunts
   About 2.4 passes a sample are needed at typical and 2.5 at slow, against one where the
   first guess lands within 0.5%. The frequency measured 3 ns after an upward step of the
   control voltage reads 2 to 3 MHz above where it settles, so the next step overshoots
   back. Each extra pass costs about 4.5 CPU-s. It was left alone, because a change moves
   the lock point and with it the DNL figures.

finebins offset brackets narrower than +-60 mV
   Offsets reached 20 mV at typical and 28.6 mV at fast, so +-30 mV would have needed a
   fallback often and saved only 2 of 16 strobes.

range step cap
   At reltol 1e-3 a 100 ps cap in place of 50 ps cut the first 560 ns of the frame run by 21%
   at typical, with the same reads and hold delays within 5 ps, and 200 ps saved only 2% more
   while moving the hold delay by 14 ps. The search runs at reltol 1e-4 and 100 ps moved
   comparator edges by 4 ps for 43% less CPU; at reltol 1e-3 and 100 ps they moved by 13 ps,
   and at 200 ps by 37 ps, which changed codes. Over the whole bench the frame run got 17%
   faster at typical and slow but not at fast (257 to 279 CPU-s, on a loaded machine), so
   range went from 401 to 306 CPU-s at typical, 392 to 320 at slow and 359 to 357 at fast,
   against 250. The 12-frame run holds most of it, and its steps are set by the phase 0
   edges, with about 20% of points rejected.

Drawn core (layout)
-------------------

Ring stage: pbias track beside one output track
   Symptom: outn carried 0.51 fF to pbias and outp only 0.18 fF in the extracted ring stage.
   Cause: the pbias track ran 0.21 um below the lower of the two crossing output tracks, so only
   outn had it as a neighbour.
   Fix: pbias is joined under the input pair, away from both output tracks (0.25 and 0.22 fF now).

Ring stage: three small well ties
   Symptom: NBL.a and NBL.b errors in the kit's DRC deck.
   Cause: each ntap1 PCell draws its own nBuLay, and three 1 um ties 0.7 um apart left nBuLay
   notches under 1.5 um and pieces under 1 um wide.
   Fix: one ntap1 across the whole row.

Ring bias: resistor bars at 1 um pitch
   Symptom: pSD.b, EXTB.b/c and Sal.b errors between the series bars, Sal.d/e at the end of the
   shorter resistor.
   Cause: the bars' implant and salicide-block layers were closer than their spacing rules but
   did not overlap.
   Fix: bars at 0.8 um pitch so that pSD, EXTBlock and SalBlock merge, and 0.85 um of poly gap
   between resistors of different length (later replaced by folded resistors, below).

Latch: input-stage gate track drawn across the axis
   Symptom: LVS found bp and bn as one net.
   Cause: a sign slip in the Metal2 track joining the input-stage gate to its complementary gate
   load made the left track reach the right side's pad.
   Fix: the track runs from the axis outward on its own side only.

Latch: precharge clock beside the qn crossing track
   Symptom: qn had 0.40 fF to clk and qp 0.14 fF (2.47 against 2.23 fF in all).
   Cause: the clk track to the precharge gates ran 0.25 um above the upper of the two crossing
   tracks of the regeneration stage, which belongs to qn.
   Fix: clk reaches the precharge gates on Metal3 columns up the outside of the cell; qp and qn
   now carry 2.16 fF each and 0.02 fF to clk.

Resistor bodies as floating nets
   Symptom: finebins on the extracted core took about 112 CPU-s a sample at typ, against 40 on
   the schematics; the ring bench alone was not slower.
   Cause: Magic extracts each rppd body as a net of its own with coupling capacitors, and signoff
   ties it to ground through 1e15 Ohm. With the loads drawn as series bars (12 a latch, 7 in
   ring_vi, 103 in the bench) ngspice needed twice the time per point; the same deck with those
   nets removed took 52 s and gave the same DNL to five digits.
   Fix: every resistor is one rppd folded once (b = 1), 4 body nets a latch and 2 in ring_vi.
   The folded length is chosen so that the kit's LVS length, 2 l + 1.18 um, is within 1 % of the
   schematic's and the model's own length, 2 l + 0.73 um, within 0.6 %.

Extracted ring slower than the schematic
   Symptom: ring at 0.6 V and typ, 377.3 MHz on the schematics and 367.0 MHz extracted; lock point
   0.679 V against 0.706 V at typ, and 0.853 V against 0.862 V at slow, above the 0.85 V limit,
   with 211 and 194 MHz/V of tuning gain there. In one of ten mismatch samples at slow the ring
   reaches only 401 MHz at 1.08 V, so finebins finds no lock (on the schematics the same sample
   locks at 0.85 V and all ten give at most 0.284 LSB).
   Cause: the drawn cells add about 6 fF of wiring on each tap (2.5 fF in the ring stage's own
   outputs, 1.4 fF on each latch input, 0.3 fF in the converter, 0.4 fF on the next stage's
   input), which the schematics did not estimate; at slow the ring's tuning curve flattens near
   the top of the control range, where the schematic already sits.
   Fix: the ring bias's offset resistor went from 58 to 50 um, which adds about 3 uA of offset
   current to every tail. The extracted ring now locks at 0.611, 0.763 and 0.383 V with 378,
   369 and 327 MHz/V at typ, slow and fast, and all ten slow finebins samples lock (worst
   0.270 LSB). The ring and start-up benches and the loop and join decks now carry the bias
   lines' 10 fF each, which moved out of ring_vi into the time digitizer. That did not
   explain the schematics' own move at slow, from 0.821 V with the cells' estimated wire
   loads to 0.853 V without them (0.853 V again with the bias-line loads); its cause was not
   traced.

Latch: p+ implant notch between the taller regeneration pair
   Symptom: pSD.b (pSD space or notch at least 0.31 um) at the latch's axis once the
   regeneration pmos pair was drawn 3u x 0.2u.
   Cause: each mirrored PCell draws its own p+ implant, and the two left a 0.18 um notch
   between them.
   Fix: one p+ implant box spans the pair across the axis.

Latch: neutralization devices moved beside their own input
   Symptom: an attempt to take the input crossing off the taps cut the dp-dn coupling from 0.43
   to 0.07 fF, but dp-an rose from 0.05 to 0.23 fF and dp-ap fell from 0.18 to 0.03 fF.
   Cause: with the preamp's gain near 3, coupling to the own output counts about four times and
   coupling to the far output cancels about twice, so the estimated input load rose from 1.4 to
   1.6 fF.
   Fix: reverted; the crossing of the inputs stays.

Path and bank offsets
---------------------

Offset search read as a failed run
   The decision-offset search steps by ``stop`` and ``resume``, and every step logs
   "simulation interrupted", which the shared watched runner takes for a failure. The
   offsets bench runs that deck through its own check instead: a non-zero exit (the
   search's own checks quit 1), a transient operating point or a timestep too small fail it.

Held values measured on a vector that did not exist
   ``meas tran ... avg v(outp,outn)`` failed with "no such vector". The held difference is
   now a vector made with ``let`` before the measures, and every held value is echoed
   under its own name, so a failed measure leaves a missing figure that stops the bench.

Path difference depended on the track time
   The first sequence let path a track from the operating point and path b from the rail
   that the open OTA runs to, for 40 ns each. The difference between the paths moved by
   30 uV between 160 ns and 326 ns of tracking. Each path now tracks for the frame's 133
   ring periods, and both read samples start from the OTA's rail, as in the frame.

Held values read 0 V with a 5 ns step cap
   A trial of the track-and-hold deck with a 5 ns step cap in place of 1 ns gave every held
   value as exactly 0 V, and the early-window measures failed as out of interval. The cause
   was not looked into. The deck keeps the 1 ns cap, and the bench refuses a path gain that
   is not near 1, which such a run would give.

Path residue misses 0.1 LSB (open)
   After the per-parity offset, path a and path b still differ by 0.10 to 0.27 LSB at
   +full scale at every corner and sample (row path_residue). Both paths hold the same value
   within 0.1 uV until they connect to the comparator. With mismatch on the output switches
   alone the residue is 0.13 LSB at typical, and with none in the paths 0.009 LSB. A 0.5, 1
   or 4 um wide output switch gives 0.22, 0.24 and 0.27 LSB, so width is not the lever. It
   stays pending with its figure.

Corner crossings
----------------

Ring tuning gain outside 300 to 400 MHz/V at the crossings (open)
   With the ring bias offset resistor at 58 um the tuning gain was 463 MHz/V at ss, -20 C
   and low supply with typical passives, 428 at ff, 85 C and low supply, and 415 at typical
   transistors with best-case passives. The gain follows the rppd degeneration resistor of
   the ring's voltage-to-current converter. With the offset resistor at 50 um and the drawn
   cells, the ring bench at the crossings gives 446 and 402 MHz/V at the first two and 354
   to 394 at the other three. Listed in the pending file, not mended.

Ramp reset and comparator recovery at ss, 85 C and low supply (open)
   The ramp resets to 0.1 mV in 7.06 ns against 7, and the comparator recovers in 5.07 ns
   against 5, the slowest case for the hv devices. Neither has a change small enough to
   leave the other corners alone. Listed in the pending file, not mended.

Tap 2 latches with opposite offsets in the two banks
   In every mismatch sample and corner of the offsets bench, and in the finebins runs of
   the crossings, bank a's tap 2 latch read about -10 mV and bank b's about +10 mV.
   Exchanging the two instances in the netlist order exchanged the offsets. Mismatch is
   drawn in netlist order, and the kit's lv NMOS draws at those positions are not fixed
   from seed to seed (listed with ``listing e`` for seeds 1 to 10), so which latch stands
   out depends on the bench's netlist. Without mismatch the strobed ring puts every edge
   within 2 ps of its tap crossing (strobebins, fast), so no tap is special by design.
   What is special is the sense amplifier's share of a latch offset, which counts far
   more on a strobe than at DC; see Fine bins off when the running ring is strobed.

Fine bins off when the running ring is strobed
   Strobing the running ring through lvl_down and the strobe bank, one bank at a time,
   gave fine-bin DNL of 0.298 and 0.308 LSB at slow and 0.297 and 0.170 LSB at fast
   (strobebins, samples 1 and 2), while the bins from DC decision offsets gave at most
   0.270. A latch decides about half a nanosecond after its tap crosses, through two
   gain stages whose gain at the ring frequency is well below their DC gain. An offset
   then moves its edge about 1.7 times as far as the tap's slope (0.5 to 0.57 mV/ps at
   slow) alone would, and at slow sample 2 that rule places every edge within about
   8 ps. The errors followed the latch instance when two bank b latches were exchanged
   between taps 1 and 2. A stiffer supply, buffering the tap converters' inputs and
   flipping the held bank's decision moved no edge. Now the two latches of a tap tie
   their preamp outputs, so both banks see one preamp of twice the pair area at the same
   tap load (0.273, 0.256, 0.269 and 0.191 LSB, and 0.193 LSB worst at slow from the DC
   offsets). What is left is the shared preamp's offset and, at single latches, a
   sense-amplifier part that does not show at DC (25 to 45 ps). A second stage at twice
   the current and half the load took about 15% more off, but raised the ring's tuning
   gain at slow from 369 to 398 MHz/V, beside its 400 limit, so it was not kept.

Strobed bins bench read a paused run as a failure
   The first strobebins runs stopped each probe at its early read with ``stop when`` and
   resumed only where the latch was undecided, and ngspice prints "tran simulation
   interrupted" at each pause, which the shared runner took for a failed run. The runner
   now lets exactly as many of those lines through as there were pause requests, where a
   bench asks for it.

Strobed bins bench missed state 0's flip at fast
   Run over ten mismatch samples, the strobebins bench stopped at fast in samples 5, 6
   and 10 with no change into state 0 between 1.0 ns before and 0.1 ns after tap 0's
   rising crossing. At fast the latch clock comes 0.33 ns after the strobe, and the
   preamp, second stage and sense amplifier lag the tap by more than that, so state 0's
   flip falls 30 to 100 ps after its tap crossing, and further in those samples. The
   search now spans +-0.6 ns around the crossing, still less than the half period to the
   same latch's other flip.

Strobed bins limited by the regeneration pmos pair
   In ten mismatch samples the strobebins bench gave 0.447 LSB at fast (sample 9, bank a,
   its tap 1 latch 47 ps late on one crossing and 77 ps early on the other) and 0.328 LSB
   at slow (sample 9). Runs at the flip strobes of fast sample 9 timed each latch's stages
   against its tap crossing: the shared preamp's output crossed 190 to 213 ps later and the
   second stage's 288 to 316 ps after that, but the sense amplifier decided with bp - bn
   crossing anywhere from 92 to 168 ps after the latch clock, up to 76 ps apart between a
   latch's rising and falling crossings. A deck of one tap's two latches on a 408 MHz sine
   through 2 kOhm, with 16 seeds and the mismatch of one device group at a time (run
   outside the sign-off), put the decision's rise-fall spread at 17.6 ps rms at fast, and
   16.8 with only the regeneration stage's pmos pair (2u x 0.13u) mismatched. The pair starts each
   decision at full gate drive against Xm15 and Xm16, whose difference the weak input-stage
   tail builds only slowly, so a few mV of its threshold mismatch outweigh the input. At
   3u x 0.2u the deck gives 8.4 ps at fast, and the longest time to half the supply at the
   balance point stays close (0.48 ns at fast and 1.18 ns at slow, against 0.47 and 0.89 to
   1.26 ns). A 2u x 0.3u pair, or 4u x 0.26u with 2u release devices, took as much off but
   regenerated about 60% slower at slow, and 2u release devices with the 3u x 0.2u pair
   gained little (7.0 ps) and moved the decision 85 ps earlier. With the 3u x 0.2u pair
   the strobed bench gives at most 0.201 LSB at fast in ten samples (new draws for the
   latches, whose extracted devices now come in another order, and the same ring draws).
   At slow the deck's spread stays at
   13 to 18 ps, because there the shared preamp dominates (the tap slews only 0.45 mV/ps),
   followed by the second stage and the input stage (about 8 and 7 ps). Bank b of slow
   sample 8 reads 0.308 LSB, half of it the ring's own tap spacing, and sample 7 does not
   lock (Ring does not reach 408 MHz in one slow sample). Open at slow.

Fine-bin row at slow with the redrawn latch (open)
   In the CI run of the 3u x 0.2u regeneration pair, the locked fine-bin row read 0.304
   LSB at slow (finebins sample 9), with one latch bisected to 30.2 mV; samples 5 and 8
   also have one latch at 30.2 mV (0.273 and 0.235 LSB). The redrawn latch extracts its
   devices in another order, so its mismatch draws are new. Sample 9's deck with the
   previous 2u x 0.13u pair put in its place, which keeps the draws, still reads 0.302 LSB
   and 30.2 mV, so the draws and not the new size give it. In the same run, 6 of the 8
   latches of slow sample 9 bisect to within 15 uV of zero, and in the CI run of b76a5b1
   all eight of that sample did. A deck of one tap's two latches at slow with DC inputs
   (run outside the sign-off) gives thresholds of -6.2 to +0.1 mV over 8 seeds, so at slow
   the finebins search does not measure the latches' offsets. Not yet traced.

Offsets static run stopped at fast with the redrawn latch
   With the 3u x 0.2u regeneration pair, the offsets bench's static run (taps held, both
   banks strobed every 3 ns) stopped at fast sample 1 with a timestep too small at vddl at
   0.3 ns; the same draws with the previous pair ran through. The static deck now puts
   1 TOhm on every node, as the hold deck does, which gave offsets within 0.2 mV of a run
   with 50 ps steps instead of 200 ps.

Range bench on the hold paths
-----------------------------

These notes come from a version of the range bench that holds every pixel on the real
track-and-hold paths behind their level shifters. That version is not in the sign-off yet,
because of the two open findings below and its CPU time; the sign-off's range bench still
drives the comparator from sources through 200 Ohm.

Top pixel no longer strobes at fast (open)
   With every pixel on the real hold paths, the +1.000 V pixel reads 1023 without a strobe
   at fast, so range_clamp counts one error there (typical and slow still strobe). The
   held value reaches the comparator 3.4% low at fast (see below), and the trim search
   makes up that gain by slowing the ramp. The ramp's start levels do not move, so the
   ramp now crosses the top pixel's 971 mV at ring period 132.2, and with the comparator
   delay the strobe would come after the bank is disarmed at period 133. At typical the
   crossing is at period 131.5 and the strobe just makes it. Removing the connection loss
   below, or giving the ramp more overrun, would bring the top pixel back; both lie
   outside the bench.

Held pixel loses 2.7 to 3.6% when its path connects (open)
   On the hold paths, the comparator sees 2.65% less than the held value for positive
   pixels and 2.82 to 2.85% less for negative ones at typical (26.6 mV and 28.5 mV at
   1.0 V differential), and 3.37% and 3.55% less at fast. The logic raises conn as it
   drops cmp_reset, both on the ramp reset's falling edge, and the level shifter is slow
   to release its output on a falling input. At typical the connect switch is on 0.49 ns
   after the edge and the input reset is off 0.96 ns after it (0.40 and 0.91 ns at fast),
   so for about half a nanosecond the hold capacitor is tied to vcm through both
   switches. In a short deck with the comparator on fixed ramp levels, the loss was 2.2%
   with the logic's timing and 0.8% with conn raised 1.5 ns after cmp_reset falls, so the
   overlap is about two thirds of it and charge sharing with the comparator input the
   rest. The common part is a gain error that the trim removes (trim 30 to 25 at typical,
   51 to 47 at slow, 9 to 3 at fast, and the stored offset up by 11 to 20 codes). The
   difference between the two signs is not removed by a line through the 10% and 90%
   references. By a straight-line estimate it leaves about 0.35 LSB of bow at mid-scale.
   The prescaler now opens the reset a ring period before the connection (Path connected
   before the comparator-input reset opened), which removes the overlap; this version of
   the range bench has not been run since.

Short frames left the hold paths unsettled (fixed in that version)
   The range bench shortens frames whose pixel strobes early, to 16 to 19 ring periods.
   With the pixels on the real hold paths, the path of the next pixel tracks only during
   such a frame. Through the 1 kOhm OTA stand-in and the track switch, a 1 V step a side
   was still 13 mV off after 16 periods at typical and 32 mV off at slow, so frames 4, 7,
   9 and 10 (and the search's 90% reference) would have converted a different pixel from
   the one named. A frame during which a path has to move by more than 50 mV now runs at
   least 40 periods (the step settles to 1 mV in 34 periods at slow), and the search's
   lead and 10% frames run 40 periods each. That lengthens frames 3, 6, 8 and 9 and adds
   90 periods to the frame run.

Ramp feedthrough on the held node (noted)
   While the ramp runs, the comparator input drifts by about +0.03 mV a ring period
   (+2.8 mV at mid-scale and +4.1 mV at the top at typical) through the preamp's input
   pair onto the hold node. It acts as a 0.2% gain error, which the trim takes up.

CPU over its allowance (open)
   The hold paths and their five level shifters add 64 transistors to the frame and
   offset runs (242 to 306) and to the search runs (94 to 158), and the tracking frames
   add 90 periods to the frame run and 24 to each search run. Trapezoidal steps (reltol
   1e-3 in the frame runs, 1e-4 in the search) cut the frame run's time points by 16%,
   with the same codes and delays within 4 ps. Run side by side with the previous bench on
   this machine, the bench takes 26% more CPU at typical (336 to 422 CPU-s), 30% more at
   slow (353 to 458) and 17% more at fast (377 to 442), against the 20% allowed. The search runs grew most (about
   60%), because the hold paths and level shifters add two thirds to their transistors.
