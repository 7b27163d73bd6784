Design review
=============

The plan was reviewed by reading and arithmetic before any circuit was drawn, and each
finding below changed the plan. A second review of the plan added the cases C1 to C3. Every
row names the test or run that would fail if the fault came back. Where that test is not
built yet, the row says so, and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 25 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A 1 ns photon pulse, delayed by the arming delay, rises and falls inside the
       clock-high half, so a clock-low latch never sees it and no stop edge comes.
     - blocks
     - A sticky arming flag, set by the delayed photon and cleared by ``arm`` low, feeds the
       clock-low decision latch.
     - ``convert`` and ``history`` benches: 1 ns photons at 26 positions across the clock
       period; ``power`` bench: four full-scale frames.
   * - R2
     - Counting while the synchronised comparator is high starts from samples taken before
       the stop, so codes near 2 ns go missing.
     - blocks
     - The counter counts every clock edge from the stop until the synchronised comparator
       falls. The latency is a constant offset.
     - ``convert`` bench (``codes_typical``, ``codes_monotonic``); ``tests/test_control.py``
       runs the sequencer in Icarus through codes 0 to 18; the ``logic`` bench checks every
       code of 1000 random photons around the model against the count it derives from the
       stop edge, the comparator's fall and the synchroniser (row ``logic_bench``), and
       catches the planted late count (``tests/faults/logic_late_count.patch``).
   * - R3
     - A charge window built in the logic and rebuilt by a bridge with a 1 ns ramp never
       reaches the driver threshold at short intervals.
     - blocks
     - The window is built from kit cells at transistor level (``ds_window``). The photon and
       stop edges never pass through a bridge, and every bridge has 10 ps delays.
     - ``stretch`` and ``convert`` benches print the interval at the switch gates beside the
       applied one.
   * - R4
     - Capacitance that follows CAP while charging and leaves with the source at the stop
       lowers the stretch factor, k = 14 C / (C + Cx).
     - blocks
     - The source's steering switch sits beside the capacitor, and steering is
       break-before-make on the CAP side.
     - ``stretch`` bench (``stretch_factor`` at every corner); the ``model`` bench prints
       C and C + Cx from two conversions of the core at every corner (for example 235.2 and
       242.5 fF at tt).
   * - R5
     - A model with one capacitance misses the transistors' k by 1.6 %.
     - blocks
     - The model takes the charge-phase and discharge-phase capacitances from a core
       transient at the same corner.
     - ``model`` bench at every corner (row ``model_agreement``, 1 %). The model takes C
       from the discharge ramp and C + Cx from the ratio of the charges that a short and a
       long conversion move, because the comparator's well follower makes the capacitance on
       CAP depend on the ramp (``failures.rst``, Model).
   * - R6
     - With the threshold at the reset level, the comparator can sit mid-rail during reset,
       short intervals are clipped, and the return delay depends on the peak level.
     - blocks
     - The threshold sits 12 mV below VREF, from a divider of like poly units across VREF,
       so the comparator is high from reset to return (first planned as 20 mV from a poly
       resistor carrying an IREF-derived current; ``failures.rst`` tells why it changed).
     - ``stretch`` bench INL from 0.3 ns, with 30 mismatch samples at tt.
   * - R7
     - The arming delay nearly doubles at ss_cold, so a 0.55 ns interval stops one clock late.
     - blocks
     - The arming delay is 0.3 ns at tt and within 0.2 to 0.6 ns at the corners. The
       ``stretch`` bench drives charge and discharge directly over 0.3 to 4.3 ns.
     - ``convert`` bench at every corner (``codes_corners``, ``codes_monotonic``). The probe
       frames of the ``history`` bench measure the arming delay (row ``arming_delay``, 0.2 to
       0.6 ns).
   * - R8
     - The feed units and the sink work at different drain voltages, which moves k by up to
       1.55 % at ff_hot with weak output resistance.
     - costs margin
     - Output resistance floors of 25 MOhm for the source and 500 MOhm for the sink.
     - ``stretch`` bench (``stretch_factor`` at every corner); the ``model`` bench prints the
       output conductance of the source and the sink from DC sweeps of CAP at every corner.
       The sink's 0.19 nS at tt (5.4 GOhm) clears its floor. The source's 43 to 49 nS over
       the corners (20 to 23 MOhm) misses the 25 MOhm floor, which moves the charging current
       by about 0.08 % over the CAP swing, and the ``stretch_factor`` and ``stretch_inl``
       rows hold.
   * - R9
     - Overflow at code 31 and 1 ns bridges make a frame longer than 25 clocks.
     - costs margin
     - One reset clock, 10 ps bridges, and a timeout 21 clocks after the stop.
     - ``power`` bench: four back-to-back frames at 10 MS/s, each giving ``valid``;
       ``logic`` bench: bursts of frames 25 clocks apart, one with the comparator held high
       (row ``logic_bench``).
   * - R10
     - A comparator delay under 1 ns needs about 90 uA, and at 25 uA it changes with the
       interval.
     - costs margin
     - The delay is budgeted at 3 ns, constant within 0.1 ns, with up to 40 uA.
     - ``stretch`` bench INL; the ``model`` bench prints the comparator's delay on the
       discharge ramp at every corner (3.39 to 3.89 ns). The comparator draws 62 uA at tt, so
       it misses both the 3 ns and the 40 uA targets (see ``failures.rst``).
   * - R11
     - The matched devices need about 1430 um2, not 1000 um2.
     - cosmetic
     - The floorplan takes 1430 um2.
     - The drawn core takes 16,357 um2 (``ds_core.area_um2`` in ``signoff run
       signoff/ds_core.toml``).
   * - R12
     - A bench whose operating point fell back to a transient one converts while the bias
       lines still settle.
     - costs margin
     - Every transient bench starts from a converged operating point.
     - Each bench's post-processing reads its ngspice log and fails on a transient
       operating point (``dsmeas.oplog``, tested in ``tests/test_oplog.py``).
   * - C1
     - CAP floats while armed with no time limit, so after a long dark wait leakage moves it
       and the next code is wrong.
     - blocks
     - ``ds_control`` drops ``arm`` and repeats the reset step after 255 armed clocks
       without a stop. A DC run of ``ds_core`` with ``ds_comparator`` at ff_hot, made once
       and not kept as a bench, showed a net CAP leakage near 1 pA, at the level of the
       simulator's gmin. Over 255 clocks (1.02 us) that moves CAP by about 4 uV, and even
       100 pA would stay under 0.03 LSB. A photon in the one reset clock is ignored, which
       costs 0.4 % of the armed time.
     - ``history`` bench: one frame after a dark wait of about 280 clocks must give the same
       code as the same interval without the wait (row ``long_wait``);
       ``tests/test_control.py`` checks that ``arm`` drops after exactly 255 clocks.
   * - C2
     - The 21-clock timeout can coincide with a valid long conversion at ss_cold and flag it
       as overflow.
     - costs margin
     - At the 21st clock the comparator's fall has priority. Overflow is set only if the
       synchronised comparator is still high then.
     - ``tests/test_control.py``: a fall at the 21st clock gives code 18 without overflow, a
       comparator that never falls gives overflow. The margin to the timeout is R14.
   * - C3
     - The 16-code bench skips both ends of the range and nothing bounds the arming delay,
       so a long decision path would stop short photons one clock late unseen.
     - blocks
     - The ``history`` bench measures the arming delay with 11 probe frames from 0.15 to
       0.65 ns (row ``arming_delay``, 0.2 to 0.6 ns). The 16 intervals run from 0.65 to
       4.15 ns, inside [d + 0.05, 4 + d - 0.05] ns for every allowed d.
     - ``convert`` bench at every corner (``codes_corners``, ``codes_monotonic``);
       ``history`` bench (``arming_delay``).

Review of the first cut
-----------------------

The first cut on transistors was reviewed by reading its netlists and waveforms and by single
bench runs on the schematic, at the locked corners and at crossings that the specification's
ranges allow. Each row below is held by a row of the project's own configuration
(``signoff/demi_stretch.toml``). Rows still missed stand in ``signoff/pending`` with their
best figure.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 25 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R13
     - At ss, 1.62 V and 85 C the source cascode is in triode with CAP near 0.9 V, and the
       stretch INL is 1.16 % of span. The VBPC generator is built of 0.42 um devices that do
       not follow the cascodes, and the reference cascode is in triode at ff_hot.
     - fails a row at a crossing
     - Mirror devices 120/8, cascodes 20/0.5, a VBPC replica at the cascode's length and
       current density, and a dump level near VREF (``failures.rst``).
     - ``headroom`` bench, CAP held at 1.0 V: rows ``source_headroom`` (every corner),
       ``source_headroom_slow_hot`` and ``source_headroom_fast_low``, at least 50 mV above
       Vdsat on every device of the source stack. ``timeout`` bench row ``cap_peak`` keeps the
       highest CAP level under that 1.0 V. ``stretch`` bench row ``stretch_inl_slow_hot``.
   * - R14
     - At ss_cold the comparator's delay and offset leave about 2 ns of stretched time before
       the last clock whose sample can end the count, and about 6 % of dice flag overflow at
       the top of the range.
     - yield
     - A new comparator with a third of the input capacitance, a preset of 12 mV in place of
       20 mV, and a larger tail with lighter loads. The margin is met at the locked corners
       and at ss, 1.98 V, -20 C, and missed at ss, 1.62 V, 85 C (``signoff/pending``).
     - ``timeout`` bench, which measures the arming delay d and converts 4 ns + d: rows
       ``timeout_margin`` (4 ns at every corner), ``timeout_margin_samples`` (30 samples at
       ss_cold, each above 0), ``timeout_margin_slow_hot`` (out of reach, with its attempts
       in ``doc/records``) and ``timeout_margin_slow_high_supply``.
   * - R15
     - The reset pedestal (5 to 8 mV) and a 6 mV trip shift at ff_hot leave CAP only 4.7 mV
       above the trip while armed, and 5 of 30 samples start low or undecided.
     - yield
     - Half-width dummy switches on the opposite phase cancel the pedestal. The new
       comparator trips within 0.4 mV of its threshold at every corner, and its preset is
       12 mV.
     - ``armed`` bench: rows ``armed_margin`` (every one of 30 samples at each corner),
       ``armed_margin_3sigma`` (mean less 3 sigma above 0) and ``reset_pedestal`` (2 mV).
   * - R16
     - SRCOUT follows CAP while charging, so each femtofarad on it takes 0.22 % off k, and k
       is already 1.2 % low at tt.
     - margin after layout
     - XMPSC, XMPSW and XMPSD abut in the layout (0.95 fF of wiring on SRCOUT, extracted). A
       3 um finger beside the source mirror puts k back on 14 at tt.
     - ``stretch`` bench on the extracted core (``stretch_factor``); ``core`` bench
       (``core_stretch_factor`` in ``signoff/ds_core.toml``).
   * - R17
     - The bias starts only because the ideal IREF source flies to about 100 V, and a 10 ns
       supply ramp at ss_cold stops ngspice.
     - margin
     - Every bench takes IREF from a PMOS mirror with finite compliance
       (``benches/references.inc``).
     - ``powerup`` bench with 10 ns, 1 us and 100 us ramps: rows ``powerup_settle`` (20 us)
       and ``powerup_comparator`` at every corner.
   * - R18
     - The first conversion after power-up and after the armed timeout reads long, because
       the one reset clock leaves CAP at a level that depends on where it started.
     - fails a code
     - ``reset_cap`` is asserted while ``rst_n`` is low, and each reset lasts two clocks, the
       first overlapping the done step, so the frame stays at 25 clocks. The comparator's
       input well follower carries four units so that the well settles within the reset, and
       its threshold divider settles in about 7 ns.
     - ``history`` bench row ``rest_history`` (60 ps of stretched time at every corner);
       ``tests/test_control.py`` checks the two-clock reset and the 25-clock frame.

Review of the model and the logic
---------------------------------

The model, the logic's benches and the flow were reviewed by single runs of their benches at
the three corners (``signoff sim``), before the whole sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 25 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M1
     - The model, with C + Cx and C from the slopes of one conversion, gives k = 14.16
       against 14.01 on transistors at tt. The comparator's well follower lags the 60 mV/ns
       charging ramp and hands its charge back after the stop, so the capacitance on CAP
       reads 259 fF early in the charge and 236 fF late in it.
     - fails a row
     - C + Cx comes from the ratio of the extra charge that the source gives a long
       conversion to the extra charge that the sink takes back before the trip.
     - ``model`` bench (row ``model_agreement``) at every corner.
   * - M2
     - A slip in the comparator's threshold divider moves the trip by several millivolts.
       The armed budget allows a systematic shift of 3 mV, and no row held the trip itself.
     - costs margin
     - The model bench measures the static trip against VREF - 12 mV at every corner.
     - ``model`` bench (own row ``comparator_trip_shift``, 3 mV), which catches the planted
       full-length top unit of the divider (``tests/faults/comparator_threshold_unit.patch``).
   * - M3
     - A stop on the clock edge at which the armed timeout drops ``arm`` gives the model a
       zero-width ``stopped`` pulse, as the window's stop flop would give a short one before
       ``arm`` resets it.
     - cosmetic
     - None. The sequencer is in the done step by then and ignores ``stopped``.
     - ``logic`` bench: a stop on the 254th armed clock converts, and the armed timeout
       closes its frame (row ``logic_bench``). A stop on the 255th clock itself is not run.

Review of the window's decision path
------------------------------------

The plan for the window's decision path, the comparator within its budget and fine mode was
reviewed by reading and arithmetic, and the crossings of the specification's ranges were read
against the locked corners. The rows below belong to the window's decision path. The rows of
the comparator and of fine mode (R22 to R26) are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 25 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R19
     - An arming delay built of kit gate delays runs from 0.225 ns at ff_hot to 0.575 ns at
       ss_cold, so the converted range at the slow corners is 0.55 to 4.58 ns and the longest
       stretched interval 64.8 ns, against the specification's 0.3 to 4.3 ns and 61 ns.
     - fails a row at a crossing
     - Most of the arming delay comes from ``ds_arm_delay``, a current of about 55 uA copied
       from the IREF line through two mirrors, which discharges a small MIM and its detector
       from VDDD. The clock path to the decision repeats the flag path's gates, so the gate
       delays cancel to first order.
     - ``timeout`` bench: ``arming_delay`` (0.25 to 0.40 ns) at every locked corner,
       ``arming_delay_slow_hot`` at ss, 1.62 V, 85 C and ``arming_delay_fast_low`` at ff,
       1.62 V, -20 C; the README's table of the crossings.
   * - R20
     - With a 3 ns comparator the margin to the timeout at ss, 1.62 V and 85 C is still about
       2.5 ns against one clock, and the comparator's absolute delay was budgeted where only
       its change over the sweep matters.
     - fails a row
     - The shorter arming delay takes about 2.4 ns of stretched time off the top of the range
       there. At 1.98 V and 85 C the margin was 1.23 ns, because the sink's dump follower
       from VDDA made the step of CAP at the stop grow with the supply. The dump is now held
       by a low-Vt PMOS follower near the bottom of CAP's range. A synchroniser that decides
       one clock sooner was weighed and rejected for its mean time between failures
       (``doc/failures.rst``).
     - ``timeout`` bench: ``timeout_margin_slow_hot``, ``timeout_margin_slow_hot_samples``
       (30 samples), ``timeout_margin_slow_high_hot`` at ss, 1.98 V, 85 C, the worst
       crossing; ``power`` bench.
   * - R21
     - A photon just inside the arming boundary changes the stop flop's input right before
       its clock, the flop resolves late and lengthens the charge, so the stretched time falls
       as the interval grows across the boundary.
     - fails a code at the range's edge
     - The flag is decided by a set-reset latch while the clock is low. The stop comes from the
       clock edge delayed by three buffers and gated by that latch, so only a decision still
       resolving after the allowance can move it.
     - ``boundary`` bench: ``boundary_monotonic`` at every locked corner and
       ``boundary_monotonic_slow_hot`` (30 ps of stretched time); ``resolution`` bench:
       ``late_decision_odds`` at ss, 1.62 V, 85 C. The window before this change gives a
       fall of 77 ps at tt and 215 ps at ss, 1.62 V, 85 C in the same deck (run by hand).
   * - R27
     - Intervals near the arming delay reach the drivers as short pulses and shrink there:
       0.99 % INL at ss_cold.
     - fails a row
     - CHARGE carries the start, DISCHARGE the stop, down separate chains.
     - ``stretch`` bench through PHOTON and CLK: every stretch row.
   * - W1
     - Weighing a synchroniser that decides one clock sooner needs the kit flop's resolution
       time constant at the slow corners. The ``resolution`` bench fits about 90 ps at ss,
       1.62 V, 85 C and about 240 ps at ss_cold, so even the two-flop synchroniser, with
       about 3.4 ns between its flops, leaves an array of 10,000 converters at 10 MS/s a mean
       time between failures of a few years at ss, 1.62 V, 85 C and far less at ss_cold.
     - yield
     - None yet. A third flop would cost the clock of timeout margin that the one-clock-sooner
       synchroniser would have won. A late decision spoils at most one frame's code, because
       every frame starts again from the reset step.
     - ``resolution`` bench prints ``flop_tau_ps`` at ss, 1.62 V, 85 C (no row); the README's
       and the datasheet's known limits.
