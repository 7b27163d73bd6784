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
     - ``convert`` bench: 1 ns photons at 27 positions across the clock
       period, one of them 0.08 ns after a rising edge; ``power`` bench: four full-scale frames.
   * - R2
     - Counting while the synchronised comparator is high starts from samples taken before
       the stop, so codes near 2 ns go missing.
     - blocks
     - The counter counts every clock edge from the stop until the synchronised comparator
       falls. The latency is a constant offset.
     - ``convert`` bench (``codes_typical``, ``codes_monotonic``); ``tests/test_control.py``
       runs the sequencer in Icarus through codes 0 to 18. The self-checking bench around the
       model is not built yet (``logic_bench`` pending).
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
     - ``stretch`` bench (``stretch_factor`` at every corner).
   * - R5
     - A model with one capacitance misses the transistors' k by 1.6 %.
     - blocks
     - The model takes the charge-phase and discharge-phase capacitances from a core
       transient at the same corner.
     - The model bench is not built yet (``model_agreement`` pending).
   * - R6
     - With the threshold at the reset level, the comparator can sit mid-rail during reset,
       short intervals are clipped, and the return delay depends on the peak level.
     - blocks
     - The threshold is 20 mV below VREF, made by a kit poly resistor with an IREF-derived
       current, so the comparator is high from reset to return.
     - ``stretch`` bench INL from 0.3 ns, with 30 mismatch samples at tt.
   * - R7
     - The arming delay nearly doubles at ss_cold, so a 0.55 ns interval stops one clock late.
     - blocks
     - The arming delay is 0.3 ns at tt and within 0.2 to 0.6 ns at the corners. The
       ``stretch`` bench drives charge and discharge directly over 0.3 to 4.3 ns.
     - ``convert`` bench at every corner (``codes_corners``, ``codes_monotonic``). Its probe
       frames measure the arming delay, and the run fails when it leaves 0.2 to 0.6 ns.
   * - R8
     - The feed units and the sink work at different drain voltages, which moves k by up to
       1.55 % at ff_hot with weak output resistance.
     - costs margin
     - Output resistance floors of 25 MOhm for the source and 500 MOhm for the sink.
     - ``stretch`` bench (``stretch_factor`` at every corner).
   * - R9
     - Overflow at code 31 and 1 ns bridges make a frame longer than 25 clocks.
     - costs margin
     - One reset clock, 10 ps bridges, and a timeout 21 clocks after the stop.
     - ``power`` bench: four back-to-back frames at 10 MS/s, each giving ``valid``.
   * - R10
     - A comparator delay under 1 ns needs about 90 uA, and at 25 uA it changes with the
       interval.
     - costs margin
     - The delay is budgeted at 3 ns, constant within 0.1 ns, with up to 40 uA.
     - ``stretch`` bench INL. The comparator misses the 3 ns target at tt and ss_cold (see
       ``failures.rst``).
   * - R11
     - The matched devices need about 1430 um2, not 1000 um2.
     - cosmetic
     - The floorplan takes 1430 um2.
     - Core layout area, not drawn yet (``ds_core-layout`` pending).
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
     - ``convert`` bench: one frame after a dark wait of about 280 clocks must give the same
       code as the same interval without the wait, or the run fails;
       ``tests/test_control.py`` checks that ``arm`` drops after exactly 255 clocks.
   * - C2
     - The 21-clock timeout can coincide with a valid long conversion at ss_cold and flag it
       as overflow.
     - costs margin
     - At the 21st clock the comparator's fall has priority. Overflow is set only if the
       synchronised comparator is still high then.
     - ``tests/test_control.py``: a fall at the 21st clock gives code 18 without overflow, a
       comparator that never falls gives overflow. The ``convert`` probes at ss_cold reach
       code 18 at 4.55 ns, the last normal code, with about half a code (2 ns of stretched
       time) left before the timeout. That is near one sigma of comparator offset, because
       the comparator is slower than its budget (``failures.rst``). This margin is open.
   * - C3
     - The 16-code bench skips both ends of the range and nothing bounds the arming delay,
       so a long decision path would stop short photons one clock late unseen.
     - blocks
     - The ``convert`` bench measures the arming delay with 11 probe frames from 0.15 to
       0.65 ns and fails when it leaves 0.2 to 0.6 ns. The 16 intervals run from 0.65 to 4.15 ns,
       inside [d + 0.05, 4 + d - 0.05] ns for every allowed d.
     - ``convert`` bench at every corner (``codes_corners``, ``codes_monotonic``).
