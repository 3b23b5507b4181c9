Design review
=============

The plan was reviewed before any circuit work by reviewers who had no part in it and
who were given only the requirements and the plan. They worked concrete cases through it
by hand and with small behavioural loop estimates, and ran no circuit simulation. Each
finding below keeps its failing case, how serious it is, what the plan now does about
it, and the test or run that covers it. A finding whose test is not built yet says so,
and its row stays on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The ramp reset at +full scale and started at -full scale, so pixels within 15 to
       28 LSB of +full scale never strobed at slow, and the unsettled preamp gave -6.6,
       -4.4 and -2.8 LSB at codes 1, 5 and 10.
     - serious
     - Frame events placed to one ring period by the synchronous prescaler. Lead-in of
       3 periods, 128 full-scale periods, 2 of overrun, 3 of reset. Comparator delay
       at most 3 ns and recovery at most 5 ns at slow; ramp reset to 0.1 mV in 7 ns.
     - ``range`` bench rows (pixels at +1.000, +0.980 and -0.980 to -1.000 V strobe with
       their steady delay) and the ``comp`` and ``ramp`` bench rows on delay, recovery
       and reset. The model's comparator with inputs past both ends comes with the
       model.
   * - 2
     - The plain loop could not give both 50 degrees in the sampled loop and lock within
       10 us at every corner.
     - serious
     - Frequency acquisition first (divider restarted on every reference edge, 100 uA
       pump into C1), then the phase loop with 76 kOhm, 23 pF and 0.8 pF.
     - Covered later by the model bench (rows ``lock_time`` and ``loop_phase_margin``),
       which is not built yet. The acquisition logic and pump exist now.
   * - 3
     - A counter clocked through the fine latch disagreed with it within 3 to 4 ps of a
       phase-0 edge: +8 LSB in about 1.4e-3 of conversions.
     - serious
     - Two counters per bank on the rising and falling edges of phase 0, gated off within
       a quarter period of the strobe; the latched fine state picks the one whose last
       edge lies at least 2 LSB before the strobe.
     - ``join`` bench, with mismatch, at every corner: strobes in 2 ps steps across
       +-20 ps of every counter edge, each code checked against its strobe time.
   * - 4
     - A reopened bank that ended in fine states 4 to 7 counted its own latch's
       transition, so the next code was 8 LSB high.
     - serious
     - Counters no longer count through the latch, and their clock gates open on a
       whole ring phase with the clear held until then.
     - ``join`` bench: two back-to-back conversions on one bank (fine 5 then 1 and the
       reverse), the bank armed again at four phases of a ring period, two of them late
       in the phase-0-low half.
   * - 5
     - A pixel at -1.020 V fired during the reset state, the bank never saw an edge and
       read 1023, so a black pixel read white.
     - serious
     - The bank is armed on the comparator's level, so a comparator already high
       closes it at once and the code clamps to 0.
     - ``range`` bench rows on the sequences +0.5, -1.02, -0.99 V and +1.05, -1.02 V.
   * - 6
     - A locked row asked for a whole-converter sweep across a coarse boundary that no
       bench made and that would have taken 28 to 56 minutes.
     - serious
     - The row was removed from the lock before work began.
     - ``join`` bench rows at every corner, the five-point rows and the power row.
   * - 7
     - A 15 MOhm ramp output resistance bows the ramp by 0.33 LSB best fit, over its
       0.3 LSB share, and worse at slow.
     - moderate
     - At least 35 MOhm over the whole swing at slow.
     - ``ramp`` bench row on the smallest output resistance at every corner; the INL
       row comes with the model.
   * - 8
     - Five samples with two frames of latency need seven frames, and a divider at an
       arbitrary phase fails the five-point row at every corner.
     - moderate
     - A pre-run finds the control voltage and the divider's phase, and the reference
       is aligned to the divided clock within 50 ps. At most 560 transistors in the
       deck, counted by a script, with the logic as digital models.
     - ``convert`` bench, which prints its largest phase-detector pulse, its
       transistor count and its CPU time.
   * - 9
     - About 80 fF of parasitic load per ramp side needs 14.3 uA at slow against a top
       trim of 14.55 uA, so slope mismatch can saturate the trim.
     - moderate
     - 13.0 uA at mid trim, including the node's parasitic load.
     - ``ramp`` bench (current at mid trim and trim range). The searched trim code
       comes with the calibration model.
   * - 10
     - At 3.6 V every hv gate driver and level shifter output is 9 to 12% over the
       kit's rated 3.3 V gate voltage.
     - moderate
     - None that keeps the specification's supply range. The stress is stated in the
       datasheet.
     - ``convert`` bench, which prints the largest hv gate voltage at each corner.

Review of the first cut
-----------------------

The first cut was then read block by block, as a designer reads it, by reviewers with no
part in it. They reran psr and finebins at slow and modelled the loop and the
acquisition logic as built. The changes to the plan that followed were reviewed once
more, through a behavioural model of the loop and an ngspice run of a sense amplifier's
gate capacitance. The rows below are the serious findings.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - Every restarting reference edge set UP and the restarted divider's edge came 136
       ring periods later, so from either rail and from the lock point the control
       voltage ran to the top rail and acquisition never ended.
     - critical
     - The period is measured between restarts of both dividers on alternate
       synchronised reference edges with the detector held clear, as in findings 16 to
       18.
     - Icarus model of the acquisition logic around a behavioural ring (``make
       acq_model``, 28 cases over corners, rails and reference phases) and the transistor
       loop runs (``make loop``), which lock from 0 V in 6.85 us at typical and 8.18 us
       at slow, and from vdd in 5.18 us at typical. The model's lock rows come with the
       model.
   * - 12
     - The counter clear was NOR(enable, hold), so a bank that never strobed cleared its
       counts when it was disarmed, and a pixel above full scale read 0.
     - serious
     - The counters are cleared by the bank clear alone, the logic reads each bank's
       hold flag and gives 1023 for a bank that closed without a strobe, and the active
       bank is disarmed at ring period 133 by the ramp reset.
     - ``logic`` bench (two frames with the hold flag low read 1023, with raw codes of 3
       and 200, and both banks disarmed in the reset state), and the ``range`` bench, which
       judges the clamp cases by their codes through the counters and read-out.
   * - 13
     - The latch's 20 kOhm tracking output, loaded unequally, acted as 28 to 97 mV of
       offset and gave fine bins of 86 to 654 ps at slow.
     - serious
     - A preamp on each tap that stays biased in every phase, with Miller
       neutralization, a second gain stage, and a double-tail sense amplifier whose
       regeneration stage holds the decision at full swing while the bank holds. The
       latch outputs drive the fine bits directly, each with an equal load.
     - ``finebins`` bench with 10 samples at every corner on the drawn and extracted ring,
       converters and latches (row ``fine_dnl``), and the drawn core's own configuration
       (row ``fine_dnl_extracted``).
   * - 14
     - The fine-bin bench held the control voltage at 0.6 V, so slow samples ran at 296
       to 324 MHz, and edges out of order gave no figure.
     - serious
     - Each sample runs at its own locked control voltage, each bin edge is where that
       latch's decision flips, and a bin edge out of order gives a failing figure.
     - ``finebins`` bench (row ``fine_dnl``).
   * - 15
     - Two stacked PMOS diodes on the ramp's bias input put the bias sink's cascode in
       triode at slow, and the ramp current rose 0.53% for 0.1 V of vddh (supply span
       shift 4.87 LSB).
     - serious
     - One diode under a cascode whose gate has its own branch, and a second NMOS
       cascode under the trim DAC against impact ionization at fast.
     - ``psr`` at every corner (row ``supply_span``) and the ``ramp`` bench's own row
       ``ramp_supply_shift`` through the real bias block.
   * - 16
     - Acquisition that measures in whole ring periods, with a pump that moves the ring
       by more than one step, alternated between -2.44 and +2.46 ns and never handed
       over.
     - serious
     - Hand-over after two measurements of at most one ring period; the pump may step
       down as the measurement shrinks.
     - ``make acq_model`` and ``make loop``, with finding 11.
   * - 17
     - With the synchronised reference the phase loop was bang-bang, with the raw one
       in both modes the synchroniser delay trained the ring to 138 periods.
     - serious
     - Synchronised reference for the measurement, raw reference for the phase loop, the
       divide-by-17 preset for exactly 136 periods, and the lock detector blind for
       three comparisons after the hand-over.
     - ``make acq_model`` and ``make loop``, with finding 11.
   * - 18
     - A ring that does not run at 0 V leaves nothing clocked to pump, so the loop stays
       at 0 V.
     - serious
     - A start path clocked by the reference pumps C1 until ring edges appear.
     - ``make acq_model`` with a model ring that stops below 0.35 V.
   * - 19
     - A sense amplifier straight on the tap changes its gate load by about 20 fF when it
       fires and slows the ring until the next clear, so the LSB follows the code.
     - serious
     - A biased preamp between tap and sense amplifier, and a gate load on the sense
       amplifier's inputs that has its channel only while the bank tracks, so the load
       on the preamp outputs is the same in both states. The ring's frequency moves by
       at most 0.018% between both banks holding and both tracking.
     - ``convert`` bench, own row ``loop_phase_step``: pixels ordered so that a code
       near the top is followed by one near the bottom.
   * - 20
     - The sign-off needed about 320 CPU-minutes, against 120 minutes on a two-core
       CI machine.
     - moderate
     - 180 CPU-minutes for the whole sign-off. The convert run starts locked at a frame
       boundary and ends once its fifth conversion has settled. Whole-converter runs take
       trapezoidal steps of at most 20 ps at reltol 1e-3, and join, ringstart and the
       range frames run at reltol 1e-3 with larger steps where no snapshot is stored.
     - CI's own CPU time, by bench and corner.
   * - 21
     - The five-point run converted while the loop pulled in: the first divided edge came
       0.47 ns before the reference, and the phase moved by up to 0.59 ns within one
       judged frame.
     - serious
     - The run starts from a state locked for the whole converter: the reference at the
       lead where one comparison leaves no net pump charge, after the divided edge that
       a short run of the main deck gives.
     - ``convert`` bench, own row ``loop_phase_step`` (at most 80 ps between consecutive
       comparisons) at every corner.
   * - 22
     - Behind a kit x1 cell the level shifter released 20.7 ns late at slow, and never
       with vddh at 3.6 V.
     - critical
     - Latch pull-downs gated by lv inverters.
     - ``psr`` with kit-cell drivers, rows ``ramp_release``, ``ramp_release_vddh_high``
       and ``supply_span_vddh_high``.
   * - 23
     - cmp_reset fell as conn rose, and the level shifter releases late, so both
       switches tied the hold capacitor to vcm.
     - serious
     - The prescaler ends cmp_reset a ring period earlier.
     - ``psr`` rows ``reset_lead``, ``reset_lead_vddh_high`` and ``supply_span``; ``logic``
       bench.

Second review of the plan
-------------------------

A second reading of the plan against the specification worked the cases below by hand,
without simulation. Its case of the divider restart is finding 11.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - With only the 51 MHz clock, yelsa_ctrl could place the comparator-input reset at
       period 128, under a ramp already above a pixel near code 1013, and a false strobe
       would read about 1000.
     - serious
     - Every event of the reset state follows the prescaler: the ramp reset, and the
       comparator-input reset as its own decode. The logic masks, swaps and disarms on
       the ramp reset.
     - ``logic`` bench on the prescaler and logic together (reset state from period 133,
       comparator-input reset ending at 135) and ``psr`` row ``reset_lead``.
   * - 25
     - The fine-bin DNL was judged on a schematic with equal wire estimates on every tap,
       while the crossed return and the wires to two banks load the taps unequally.
     - serious
     - The ring stage, tap converter, ring bias and latch are drawn, DRC and LVS clean,
       and simulated extracted. The folded ring with the converters and latches mirrored
       about it is not drawn yet.
     - ``finebins`` on the extracted cells and the drawn core's configuration (row
       ``fine_dnl_extracted``); the core arrangement is on ``signoff/pending``
       (``layout``).
   * - 26
     - A fresh trim search in every line blank flips between two trims one step (3.8 LSB
       at 90% of full scale) apart when noise sits at a decision level, which shows as
       bands between lines.
     - serious
     - The search ends on the nearer of its last two trims, and later blanks keep the
       stored trim unless its span is off by more than three quarters of a step.
     - Not built yet: the calibration and its repeated runs with noise in the model are
       on ``signoff/pending`` (``calibration``).
   * - 27
     - Integer offsets stored separately for each parity can put the two parities' code
       edges almost 1 LSB apart (137.97 and 138.03 store as 137 and 138).
     - serious
     - One offset a parity with four fraction bits, averaged over 64 conversions, chosen
       from the path and bank offsets measured on transistors.
     - ``offsets`` bench (rows ``parity_offset`` and ``path_residue``); the model's INL
       over both parities against one line comes with the model (``signoff/pending``).

Review of the shared preamp outputs
-----------------------------------

Tying the preamp outputs of a tap's two latches was reviewed before it landed, with ngspice
runs of one tap's latches and of the ring with all eight latches. The held bank never flipped
and the other bank's firing or arming moved a threshold by at most 0.14 mV. The row below
is the finding that led to the change.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - Strobing the running ring put fine-bin edges up to 95 ps off (0.31 LSB at slow,
       sample 2), which bins from DC decision offsets did not show.
     - serious
     - The two latches of a tap tie their preamp outputs.
     - ``strobebins`` row ``fine_dnl_strobed`` at slow and fast.

Review of the counter gate latches
----------------------------------

Taking the hold flag into each counter gate through a latch was reviewed twice before it
landed, with ngspice decks of the ring, both latch banks, the strobe bank and kit-cell
counters at slow, typical, fast and ff at 1.08 V. The first version, on phase 3, put the
rising-edge counter's race only 0.40 LSB from the fine 5-to-6 change at fast. The second, on
phase 0, kept both races more than 1.2 LSB inside the fine states where the other counter is
picked and gave no wrong code. Its finding on the falling-edge latch's feedback was mended
after it and is in Design failures. The row below is the fault that led to the change.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 29
     - A hold flag just after a phase-0 edge cut that counter's clock pulse short, and the
       flip-flop missed it while the fine state picked that counter.
     - serious
     - Clock-gating latches on phase 0 pass the flag.
     - ``join`` rows ``join_choice`` and ``join_race_margin``.

Strobed fine bins in ten samples
--------------------------------

This finding came from the sign-off's strobed bench, run in ten mismatch samples, and not
from a review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 30
     - One latch decided 47 ps late and 77 ps early on its tap's two crossings (0.447 LSB
       at fast, sample 9).
     - serious
     - Regeneration pmos pair 3u x 0.2u instead of 2u x 0.13u.
     - ``strobebins`` rows ``fine_dnl_strobed_fast`` and ``fine_dnl_strobed`` (pending at slow).

Full scale before the trim calibration
--------------------------------------

This finding came from reading the datasheet against the ramp bench at slow, and not from a
review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 31
     - With the trim fixed at 32, the ramp is 8.4% slow at slow, so pixels near +full
       scale read 1023.
     - moderate
     - The trim calibration; until then the datasheet states it.
     - ``ramp`` bench slope; pending row ``calibration``.
