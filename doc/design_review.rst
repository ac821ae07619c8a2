Design review findings
======================

The plan was reviewed before design work started, a second set of cases
was raised later by reading the plan and the specification, and the first
channel was reviewed again from runs at corners that CI did not cover (R11
to R16) and from the plan for the fourth corner and the drawn core (R17 to
R21). R22 and R23 came from the logic testbench around the model. R24 to
R35 come from a review of the signed-off channel, partly from runs outside CI
and partly from reading the plan for the array. R36 to R41 come from a review
of the faster reset, run from a clean clone with operating points and short
simulations at single corners. Each finding is listed with the case that fails, how serious it is,
what was done, and the bench or run that covers it. Bench names refer to
``signoff/channel.toml`` and ``signoff/core.toml``; every analog bench there runs at
tt_1v20_27, ss_1v08_m40, ss_1v08_125 and ff_1v32_125 under ``signoff run``,
with the charge amplifier and the shaper extracted from their layout. Figures
in rows R1 to R10 and S1, S2 come from the schematic of the first channel.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 32 20

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - tt, 5 fC: the chain gain is below the hand figure, so taps from the
       hand gain sit off 30% and 70% and the 5 fC width comes out long.
     - Blocks width_5fc_typical, threshold_upper
     - Taps are set by counting unit segments of the ladder from the
       simulated 5 fC peak at tt (26.8 mV: taps 8 and 19 mV below vbl).
       The shaper RC was brought to 41 ns because the op-amp and the CSA
       rise delay the peak by about 8 ns.
     - ``widths`` (width_5fc_ns), ``thresholds``, ``peaking`` at all corners
   * - R2
     - tt, 30 samples: 1.4 mV sigma plus 1.5 mV systematic exceeds 1 fC at
       3 sigma.
     - Blocks threshold_lower, threshold_upper
     - Op-amp pair 108 um2 (0.57 mV sigma from a seeded run), discriminator
       pair 128 um2, ladder 800 unit segments (0.05 mV sigma).
     - ``thresholds``, 30 seeded samples at tt
   * - R3
     - Every corner: S2 and S3 inject charge on the summing node at release
       and the lower discriminator fires after every reset.
     - Blocks events_encoded, recovery_5fc, recovery_100fc
     - Half-size dummies on the opposite phase at the summing node and at
       the inner C1 node, mask held three cycles after S2 and S3 open.
     - ``event_5fc``, ``event_100fc`` (release_step_mv), planted fault
       ``tests/faults/s3_dummy_phase.patch``
   * - R4
     - The sequencer watching the masked upper hit re-arms at once and
       re-triggers on the release step.
     - Blocks recovery rows
     - The sequencer takes the raw ``cmp_upper``, and re-arms only after it
       has been seen low.
     - ``tests/sequencer_tb.sv`` (comparator high out of reset, late event),
       ``event_100fc``
   * - R5
     - ss and ff: a plain NMOS S1 at the CSA input is off at ss and injects
       too much charge at ff.
     - Blocks recovery rows at the corners
     - Bootstrapped S1 with a series rppd and a dummy at ``in``. The
       release transient of the CSA still lasts about 15 ns, so S2 and S3
       open four cycles after S1 (see doc/design_failures.rst).
     - ``event_100fc`` at every corner. The 600 ns release-only run outside
       CI was not done.
   * - R6
     - ff, switches closed: the CSA and shaper loops lose phase margin in
       reset.
     - Degrades recovery margin
     - S1 path and S2, S3 sizes were chosen for margin in reset. The CSA
       holds 72 to 85 degrees in reset. The shaper holds only 28 to 43
       degrees since its Miller capacitor was cut for the peaking time, and
       is listed in signoff/pending. Its release still settles, as the
       release-step rows show.
     - ``csa_loop``, ``shaper_loop`` (phase_margin_reset_deg), every corner
   * - R7
     - Every corner: bias reference noise mirrored into the CSA folding
       source.
     - Blocks noise
     - The folding source and sink gates are filtered inside ``csa_amp``
       (2.2 Mohm rhigh, 4 pF cap_cmim, 18 kHz).
     - ``noise`` at every corner (enc_fc). Per-device totals from
       ``noise ... 1`` are not reliable with the kit's OSDI models, so the
       largest contributors are not printed by the bench.
   * - R8
     - Model against transistors: a CSA model without the Rf*Cf pole misses
       the 5 fC width.
     - Blocks model_agreement
     - The model's CSA carries the rise pole and the Rf*Cf decay, both
       fitted to the CSA output of ``model/front_end.spice`` at the same
       corner, so the width-0 pulses of ``make rate`` carry the undershoot.
       The bench prints the undershoot after 5 fC on the transistors and in
       the model.
     - ``model`` at four corners (``width_error_pct``,
       ``undershoot_transistor_mv``, ``undershoot_model_mv``)
   * - R9
     - CI: a whole-channel start-up bench would take hours.
     - Blocks CI
     - ``bias_startup`` runs the bias cell with diode loads only. Every deck
       gives its maximum step.
     - Time of ``.ci/run``, recorded in README.md
   * - R10
     - ss, 5 fC: the peak clears the upper tap by a few mV, so a slow
       discriminator or a 3 sigma offset loses the event.
     - Degrades margin
     - The 5 fC peak at ss is about 23.4 mV against the 19 mV tap (``peaking``
       at ss_1v08_m40 printed 93.7 mV at 20 fC). All five charges are encoded
       at ss.
     - ``widths`` at ss_1v08_m40 (encoded)
   * - S1
     - A large event arriving during the release is still above the upper
       threshold when the mask falls, and the sequencer waits for it to go
       low, so it is never reset.
     - Blocks recovery at high rates
     - Fixed. If the synchronised ``cmp_upper`` is high when the mask is due
       to fall, the mask stays and the reset is repeated.
     - ``tests/sequencer_tb.sv`` (late event) and ``late_events``, own row
       late_event_recovery
   * - S2
     - An event that straddles the mask release gives a valid-looking but
       wrong width.
     - Wrong data
     - Fixed. A latch in each discriminator's mask gate keeps ``hit`` low
       after the mask falls until the lower comparator has been seen low.
     - ``straddle``, own row straddle_hits, with the planted fault
       ``tests/faults/upper_latch_cleared_by_itself.patch``, and
       ``bench/disc_trip.spice`` (run by hand). The measure fails when
       the lower comparator is not high at the mask's fall, so that the
       case is a straddle at every corner (lead 0.80 to 4.53 ns)
   * - R11
     - ss, 1.08 V, 125 C: peaking 71.8 ns and 5 fC recovery 151.8 ns, a
       corner that CI did not run.
     - Blocks peaking_time, recovery_5fc
     - ss_1v08_125 is a locked corner. The op-amp pair had fallen into triode
       there (next row and doc/design_failures.rst).
     - Every channel row at ss_1v08_125 under ``signoff run``
   * - R12
     - Every corner: the amplifiers add 8 to 21 ns to the peaking time, and
       the op-amp's pair loads the summing node with several times C2.
     - Blocks peaking_time at the slow corners
     - Pair cut from 108 to 54 um2, loads with a low Vsg so the pair stays
       saturated at 1.08 V, Miller capacitor 0.54 to 0.36 pF, op-amp current
       up by half, CSA folding source at 75 times its input. RC back to 39
       ns, since the drawn core adds about 2 ns.
     - ``peaking`` at four corners; the share per corner is in README.md
   * - R13
     - ss and ff: the loop benches biased the amplifiers from a fixed 10 uA.
     - Degrades the stability evidence
     - ``csa_loop`` and ``shaper_loop`` wire the bias cell, the ladder and
       both discriminators as in the channel and print the bias current they
       ran at.
     - ``csa_loop``, ``shaper_loop`` at four corners (phase_margin_deg and
       phase_margin_reset_deg)
   * - R14
     - Slow and hot, 5 fC: the peak cleared the upper tap by under 4 mV.
     - Degrades events_encoded
     - Gain raised where it was lowest by the op-amp fix. The clearance is
       printed and held as an own row, at least 10%, against a design aim of
       20%.
     - Own row upper_clearance (``widths.upper_clearance_pct``) at four
       corners
   * - R15
     - tt under mismatch: no run showed the release with mismatch.
     - Coverage gap
     - A 5 fC event with its reset under 10 fixed-seed samples.
     - Own row release_mismatch (``release_mismatch``), every sample at most
       150 ns
   * - R16
     - Every threshold sample simulated an 800-device ladder.
     - Slows CI
     - The ladder is 12 rppd devices: unit segments only around the taps, 10
       um wide so that the contact resistance does not move the taps over
       corners, and one bulk segment. The taps stay at 8 and 19 mV below vbl.
     - ``thresholds``, 30 samples at tt (about a third of the former run
       time)
   * - R17
     - Four corners: the amplifiers' share scales alike at every corner under
       a larger feedback factor, so its spread of 2.8 stays.
     - Puts the peaking margin at risk
     - Three bias variants were tried and none flattened the gm of the
       amplifiers (doc/design_failures.rst). The share now spreads by about 2
       and the peaking rows hold 4 ns inside their window. The ratio stays
       listed in signoff/pending.
     - ``peaking`` at four corners, share recorded in README.md
   * - R18
     - ss_1v08_m40, 100 fC: a larger C1 would be slewed by the CSA sink
       during the reset.
     - Blocks recovery_100fc if C1 grows
     - C1 is unchanged; the smaller op-amp pair was taken instead. The sink
       current rose with the folding source.
     - ``event_100fc`` at ss_1v08_m40 with width 7; width 6 run by hand
       (README.md)
   * - R19
     - Every corner: recovery moves in 5 ns steps with the clock phase, and
       the benches tried one phase.
     - Blocks the recovery margin
     - The 5 fC event runs at two phases 2.5 ns apart and the row takes the
       worse. The upper tap clearance is an own row.
     - ``event_5fc`` (recovery_phase1_ns, recovery_phase2_ns) at four corners
   * - R20
     - Extracted core: unmatched gate routes near ``sum`` put charge on it at
       the release.
     - Blocks recovery and events_encoded on the extracted core
     - ``switch_gate`` and ``dummy_gate`` run as a matched, shielded pair. On
       the first drawn core the control lines of both reset paths also
       coupled onto ``in``, the Rf midpoint and ``inner``, and were re-routed
       (doc/design_failures.rst).
     - Own rows release_step_5fc and release_step_100fc at four corners on
       the extracted core; planted layout fault in ``signoff/core.toml``
   * - R21
     - core_noise with no load on the op-amp; ``sum`` and ``in`` without
       estimates once the cells are drawn.
     - A locked row judged without its real load
     - ``bench/core_noise.spice`` holds both discriminators, the bias and the
       ladder from their schematics. ``netlist/channel.spice`` carries
       estimates on the routes between the cells, ``in`` and ``sum``
       included.
     - ``core_noise`` at four corners (``signoff/core.toml``); ``noise`` in
       the channel
   * - R22
     - Model, tt: a second charge that arrives 2.5 to 7.5 ns before S2 and S3
       open is partly cleared, because the shaper is reset while the CSA is
       still rising. It comes out as a smaller charge, as a lone lower hit
       or as a long pair (33.6 ns against 12.7 ns at 5 fC).
     - Wrong data in the dead time
     - None in the design. The remainder is a real pulse that starts after
       the release, like a smaller event, so no mask or latch can tell it
       apart; a mask held 4 or 5 cycles after S2 and S3 (tried on copies of
       the RTL) still let it through. The cases are counted apart from the
       failures and listed in ``signoff/pending``. A time-to-digital
       converter rejects them by one rule: a pair longer than 20.9 ns, or a
       lower hit with no upper hit, is not an event. With the mask held 3
       cycles after S2 and S3 the rule rejects every one of them.
     - ``logic`` (``dead_time_misses``, own row logic_misencoded) and the
       rate record (doc/rate.md)
   * - R23
     - Model, tt: a 100 fC charge 3 ns before S2 and S3 open crosses the
       upper threshold 6.6 ns after they open, later than the synchronised
       decision that ends the mask, so it is reset under a new mask and not
       by the repeat.
     - Low. The event is still reset and gives no hit, because the mask
       latch holds both hits while the lower comparator is high.
     - The logic bench accepts either path for that case and holds the
       repeat itself with a larger charge, which crosses in time.
     - ``logic`` (late events) and ``late_events``, own row
       late_event_recovery
   * - R24
     - ss_1v08_m40, 100 fC: the shaper overshoots 60 mV after S2 and S3 close,
       undershoots to 6.4 mV below its baseline and rings for 30 ns under the
       mask; ``shaper_loop`` gives 28 to 43 degrees in reset.
     - Holds the sequence long; a crossing could fire the lower comparator
       under the mask
     - A 0.36 pF Miller capacitor switched in at the op-amp's output during
       the reset, with a slow switch driver (``doc/design_failures.rst``).
     - ``shaper_loop``, own row shaper_reset_margin at four corners;
       ``event_100fc`` at ss_bcs_1v08_m40 once (``doc/crossings.rst``)
   * - R25
     - ss_1v08_m40: the CSA's output sink carries 17 uA at the edge of
       saturation, so S1 needs 7 cycles after 100 fC.
     - Blocks a shorter sequence
     - Sink diode drawn in the output's finger width and a lower replica, so
       the sink is in saturation at every corner (42 to 167 uA). No boost
       during the reset, because its release would step the CSA output. The
       shaper op-amp's slewing, not the sink, now sets S1 at 6 cycles, so the
       width stays 7 and ShaperLag 3.
     - ``csa_loop`` (``sink_ua``, own row csa_sink_saturation); the reset
       sweep (``doc/reset_sweep.rst``)
   * - R26
     - ``csa_loop`` takes the reset margin with S1's boost capacitor
       uncharged (0.51 V of gate drive at ss_1v08_m40).
     - The margin is not shown
     - The bench holds S1's gate at 0.8 vdd above ``sw`` and settles the
       operating point with a 100 us transient.
     - ``csa_loop``, own row csa_reset_margin at four corners
   * - R27
     - Idle, a 30 mV supply step with a 1 ns edge moves the CSA output 8.7 mV
       and the shaper 20 mV, and fires the lower comparator.
     - Blocks an array on a shared supply
     - The CSA's bias gates follow vdd through filtered nodes, which halves
       the CSA's move. The shaper op-amp's output stage still follows vdd
       near 100 MHz. Indirect compensation through NMOS cascodes, the third
       attempt, left 5.0 to 6.1 mV and was not kept. Open in
       ``signoff/pending`` until the op-amp's output device sits on vss.
     - ``supply_step``, own rows supply_step_hits and supply_step_move at
       four corners
   * - R28
     - ff, 1.08 V, 125 C: the lower comparator trips 4.5 mV below the
       baseline instead of 8 mV, and with mismatch one sample is high at
       idle.
     - Dead channels inside the specified range
     - The discriminator's output stage trips at the conversion stage's
       mirror voltage at every corner. The spread under mismatch at that
       crossing stays wide (``signoff/pending``).
     - ``thresholds``: own rows threshold_lower_nominal and
       threshold_upper_nominal at four corners, comparators_idle on 30
       samples at tt; the 30 samples at the crossing (``doc/crossings.rst``)
   * - R29
     - The routed sequencer draws 194 uW with the channel idle.
     - Power with the sequencer over 1.8 mW
     - The state machine is clocked through ``sg13g2_lgcp_1`` while it is
       not armed and quiet; the synchroniser stays clocked.
     - ``flow``, own row flow_idle_power; ``logic`` and ``rtltest``
   * - R30
     - A test pulse through a switch on ``in``.
     - Blocks the array's test pulse
     - Planned for the array: the test capacitor stays on ``in`` and its far
       plate is switched.
     - The array's crosstalk and test-pulse benches, later work
   * - R31
     - CI time of the eight-channel runs.
     - Blocks the 30-minute aim
     - Planned for the array: trim from the slow-ramp bench, crosstalk on
       three channels in CI.
     - The time of ``.ci/run`` once the array is built
   * - R32
     - Trim range and step, and the test capacitor's tolerance.
     - Blocks the trim aim
     - Planned for the array: 5 bits per discriminator.
     - The trim bench, later work
   * - R33
     - The op-amp's loads not interdigitated, no dummy units round C1 and C2,
       the input device's source on the shared ``vss``.
     - Threshold spread and the quiet of ``in`` on silicon
     - The core is drawn in rows (``doc/layout.md``). The op-amp's folding
       sources and NMOS mirror are interdigitated A B B A and centred on the
       input pair, each row of C has a dummy unit at both ends, and the input
       device's source and ring reach the ``vss`` pin on their own strap.
     - ``thresholds`` and the event benches on the extracted core; layout
       plot
   * - R34
     - ss_1v08_m40: width 1 recovers in 374 ns; the README gives no valid
       range.
     - Documentation
     - README and datasheet give the widths that settle at every corner and
       what a shorter one does.
     - The reset sweep (``doc/reset_sweep.rst``)
   * - R35
     - The model's widths run 13 to 21% long from 10 to 100 fC at tt.
     - The transfer curve and the rate record rest on one charge
     - The delay laws are fitted to the channel's own crossings, and the CSA
       rise, a slew limit and the shaper gain to the widths at every charge.
     - ``model``, own row model_widths at four corners; ``make rate``
   * - R36
     - Idle, ss_1v08_m40, AC on vdd: the gain from vdd to the shaper output
       peaks at 1.18 V/V near 95 MHz, 1.14 V/V of it from the shaper op-amp,
       whose PMOS output device follows vdd through its Miller capacitor.
     - Blocks the supply rows and an array on a shared supply
     - The op-amp folds its NMOS pair at vbl into an NMOS mirror referred to
       vss and drives an NMOS common-source output with a PMOS current-source
       load, its cascode gate also referred to vss. The CSA's filtered bias
       gates moved to the top plates of C3 and C5, because 56 fF of bottom
       plate to the substrate let the folding source's gate follow vdd.
       ``supply_step`` also steps the channel's ground with the supply riding
       on it. That step fires both discriminators through the reference,
       which stays on the bench's ground, and stands in ``signoff/pending``.
     - ``supply_step``, own rows supply_step_hits and supply_step_move at four
       corners; the ground step printed (``ground_move_mv``, ``ground_hits``)
   * - R37
     - Fast process, 1.08 V, 125 C: the discriminator's first stage has a
       gain of 1.75 against 10.6 at tt, because its rppd loads drop the tail
       current times the load and leave the pair and its cascode in triode.
     - Blocks the thresholds over the corners and a trim that holds over
       temperature
     - PMOS loads whose gates sit a level shift below the common-mode node
       of R1 and R2, no cascode. The first stage keeps a gain of 6 to 8 with
       every device saturated. The cause written earlier in
       ``doc/crossings.rst`` (a cascode gate above vdd) is corrected there.
     - ``disc_gain``, own row discriminator_first_gain at four corners; the
       30 samples of ``thresholds`` at that crossing (``doc/crossings.rst``)
   * - R38
     - ff_1v32_125: the CSA output rests at 0.266 V, the sink cascode M5 is in
       triode and the open-loop gain falls to 149 at 1 MHz.
     - Degrades the charge gain and makes it depend on the signal
     - A narrower input device (100/0.42 um) raises the output's rest level
       by 60 to 95 mV at the hot corners, M5 and M6 run in weak inversion,
       and a replica stack sets the input cascode's gate. The sink still
       follows the bias, so the reset's pull-down is unchanged.
     - ``csa_loop``, own rows csa_open_gain and csa_sink_saturation (M5 and
       M6) at four corners
   * - R39
     - ``reset_plate`` in ``shaper_amp`` has no DC path while S2 and S3 are
       open, so its level is set by the simulator's shunt.
     - A node that the simulator defines
     - A keeper of about 3.9 Mohm (rhigh) from ``reset_plate`` to vbl.
     - ``shaper_loop`` prints ``reset_plate_offset_mv`` at four corners
   * - R40
     - No bench shows the channel ready after the supply ramps.
     - Coverage gap
     - ``power_up`` runs the whole idle channel from a 10 us ramp. The input
       charges through Rf from the detector, so the baseline settles in tens
       of microseconds. A power-on reset is not built, so the 20 us aim stands
       in ``signoff/pending``.
     - ``power_up``, own row power_up_settle at four corners
   * - R41
     - Recovery after 5 fC is 104 to 117 ns against the 100 ns aim.
     - Misses the stretch row
     - No shorter S1 width is offered (R42). Two synchroniser stages are
       kept, because no run of the kit's flip-flop was made.
     - ``event_5fc``, stretch row recovery_5fc_stretch at four corners
   * - R42
     - Width 4, 100 fC, ss_1v08_m40, extracted channel: recovery misses
       150 ns at some arrival phases; the documents called width 4 settled.
     - Documentation
     - Width 4 and 5 claims withdrawn; only 7 given.
     - ``event_100fc`` at width 7, four corners
