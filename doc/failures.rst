Design failures
===============

Each entry is a failure met while the first cut was designed, with its cause and its fix.
Figures are from block testbenches on the schematic, run once during design and not kept in
the project, unless a bench of the project is named.

Core
----

Feed cascodes without headroom
   The standard ``pfet_01v8`` needs about 1.24 V of gate drive at 14 uA at tt and 1.30 V at
   ss_cold, so VBP fell to 0.31 V at ss_cold and the feed cascodes had no room. The PMOS
   reference and source are low-Vt devices (``pfet_01v8_lvt``, W = 60 um, L = 10 um). Their
   worse matching constant raised the matched area to about 2030 um2.

Steering switches starved
   A minimum standard PMOS switch needs about 1.28 V of source-gate voltage at 14 uA at
   ss_cold, which CAP near 0.5 V does not leave. The steering and reset PMOS are low-Vt.

Length beyond the model bins
   L = 26 um gives "could not find a valid modelname", because the longest binned L is
   20.2 um. Every L is kept at 20 um or less.

Low sink output resistance
   With the NMOS units at a drain voltage of 0.15 V the sink was only about 100 MOhm. The
   units now sit at about 0.32 V behind L = 4 um cascodes.

Mirror PMOS in triode
   A simple diode for VBPC did not track the cascode, which left the mirror device in triode
   (1 to 6 MOhm). A stacked generator, a triode device under a cascode replica, replaced it.

Switches between mirror and cascode
   With the steering switches moved below the cascode, the cascode source had to recharge at
   every start and the off cascode leaked into CAP. k came out at 13.52 with 1.6 % INL, so
   the switches went back above the cascode.

Slow reset
   A 1 um reset NMOS was 5.4 kOhm at ss_cold, a 1.5 ns time constant against a 4 ns reset
   step. It was widened to 3 um.

Start settling of the source
   With break-before-make steering on both edges, the 14 uA charged the large mirror drain
   during the gap and reached CAP through the cascode with a time constant near 0.5 ns. Short
   intervals lost part of that charge to the dump, and the ``stretch`` bench gave an INL of
   1.63 % of span at ss_cold (0.78 % at tt). The CAP switch now leads on both edges and the
   dump switch follows three gate delays later. At the start both switches are on for a moment
   while CAP sits at VREF, which costs a fixed charge only. The INL fell to 0.38 % at ss_cold.

Source cascode in triode at the top of CAP
   At ss, 1.62 V and 85 C the source cascode had 0.22 V of Vsd against a Vdsat of 0.33 V with
   CAP at 0.9 V, and the ``stretch`` bench gave an INL of 1.16 % of span. Its gate bias came
   from 0.42 um devices that did not follow the 4 um cascode over the corners. The mirror
   devices are now 120/8 (Vdsat under 0.22 V), the cascodes 20/0.5 in four fingers, and the
   VBPC replica has the cascode's length and current density (5.71/0.5 at 4 uA). The
   ``headroom`` bench holds CAP at 1.0 V and finds at least 66 mV above Vdsat on every device of
   the stack at the corners and crossings.

Reference cascode squeezed at ff_hot
   The reference cascode sits between the mirror's drain and its gate, so its Vsd is the
   mirror's Vsg less the mirror's Vsd. With the low threshold of ff_hot this left it in triode
   (0.276 V against a Vdsat of 0.342 V). Only a lower cascode Vdsat frees it, because the mirror
   needs its own margin, which is why the cascodes are 20 um wide.

Comparator preset lost with the new mirror
   XMPCN copies VBP for the comparator's threshold current. At its old 4.1/10 it carried
   0.4 uA from the 120/8 reference, and the preset fell from 18 mV to 8 mV (``armed`` bench). It
   is now 8.57/8, one fourteenth of the reference at the same length.

NMOS units near triode after the VBPC change
   The VBNC branch hangs from VBPC. The new VBPC sits about 0.27 V higher at tt, which cut that
   branch to about 0.4 uA and left the NMOS units at 0.11 V of Vds. XMPNB is now 2.5/4, and the
   units sit at 0.25 to 0.38 V again.

Start error from the dump level
   With the wide cascode the first interval (0.3 ns) read 0.62 % of span short at tt and
   0.92 % at ss, 1.62 V, 85 C. The dump node sat at 0.82 V, so SRCOUT fell by 0.2 V when the CAP
   switch closed, and the cascode source settled into the start of the interval. A low-Vt diode
   (4/1) holds the dump node at 0.59 to 0.67 V, and the INL fell to 0.21 % at tt and 0.29 % at
   the crossing (stretch bench, schematic, first comparator).

Reset pedestal
   Releasing the reset switch dropped CAP by 6.3 mV at tt, 5.2 mV at ss_cold and 8.0 mV at
   ff_hot. Dummy switches of half width on the opposite phase (1.5/0.15 NMOS, 1/0.35 low-Vt
   PMOS) bring the step to -0.14 to +0.32 mV at the three corners.

Comparator
----------

Standard input pair without headroom
   The standard PMOS threshold is about 1.03 to 1.11 V at L of 1 um or more, so a 0.58 V input
   puts the tail node above 1.62 V at ss_cold. The pair is low-Vt.

Low-Vt pair without room at ff_hot
   With the pair's bulk at the tail, its threshold fell to 0.27 V at ff_hot, the pair drains
   could not rise above the 0.74 V that the NMOS mirror needs, and the pair barely split with
   20 mV of overdrive. The bulk is at VDDA, whose body effect raises the threshold most at
   ff_hot.

Low-Vt cascodes in triode
   Low-Vt cascodes with their gates at VSSA were in triode at the trip level at ff_hot, which
   gave low gain and up to 8 mV of early trip. The cascodes are standard devices with their
   wells at their sources.

Delay and offset above target
   The delay is 3.9 ns at tt and 5.0 ns at ss_cold against a 3 ns target, and the 3-sigma
   offset is about 15 mV against 10 mV. The low-Vt pair matches half as well as the standard
   one, and its 40 um2 devices add about 85 fF to CAP, which slows the discharge to about
   3.9 mV/ns. More tail current (39 uA in all) gave 3.4 ns at tt and moved the ff_hot
   threshold to 8.9 mV. The delay stays constant within 27 ps over the peak levels, so the
   ``stretch`` bench is unaffected, but the margin to the timeout is smaller. At ss_cold the
   top of the range (4.55 ns) converts to code 18, the last normal code, with about 2 ns of
   stretched time to spare, which one sigma of comparator offset (about 5 mV at 3.2 mV/ns)
   nearly uses up. The comparator was redesigned, as the next entries tell.

Input capacitance of the pair
   The first pair added about 85 fF to CAP, most of it gate-to-well capacitance. The new pair
   (low-Vt 100/0.4 in ten fingers) sits in wells that followers drive from its own gates, so
   INP no longer charges that capacitance. The comparator adds 16 to 27 fF over the corners,
   and the threshold comes from a divider of like res_high_po units across VREF, whose ratio
   holds the preset through the resistor corners (trip within 0.4 mV of its threshold at the
   seven corners and crossings, scratch runs).

Threshold following the resistor corner
   The threshold resistor carried a current copy, so the res_high_po corners moved the preset
   by about 3 mV and left it 7.7 mV off at ff_hot. The threshold now comes from a divider of
   like units across VREF.

Wells of the pair
   A shared well dragged THRESHOLD 9 mV down on the ramp, so each device of the pair has its
   own well, and the reference well is held by 0.5 pF. A 40/1 follower ran out of headroom at
   ss_cold with INP at 0.9 V, so the followers are 40/0.35.

Loads at ff_hot
   With the tail only about 0.65 V above ground at ff_hot, an NMOS mirror load put the pair in
   triode (trip 2 mV off, 52 uA). The first stage has low-Vt cascodes on a divider tap and
   42 kOhm poly loads.

Delay still above target
   The redesign kept the delay near 4.0 to 5.4 ns on a 4 to 7 mV/ns ramp over the corners and
   crossings, against 3 ns. At ss_cold the first stage takes 1.9 ns, the second 0.75 ns, the
   sharpening stage 1.2 ns and the buffers 0.4 ns. Its lower input capacitance steepens the
   discharge, which shortens the preset time, and that is where the timeout margin was gained.

Well recovery after a conversion
   After a conversion CAP sits below the threshold, and the input well slews back with its
   follower's current. With one 4 uA unit the well was still moving when the reset opened and
   pulled CAP by 1.4 mV through the gate (``history`` bench, 303 ps at tt). Three units per
   follower bring that to 30 ps, but the comparator then draws 47 to 52 uA, over its 40 uA
   target. The 3-sigma offset at ff_hot is 9.3 to 10.8 mV over two sets of 30 samples, over
   its 9 mV target.

First stage too slow at high temperature
   At ss, 1.62 V and 85 C the comparator took about 4.9 ns, 2 ns of it in the first stage,
   whose cascode node carries the pair's drain junction and whose 42 kOhm loads settled on
   6 uA a side. Five tail units with 28 kOhm loads, a 2/0.8 mirror and a third unit in the
   second stage bring the delay to 3.2 to 3.9 ns over the corners (scratch decks with an
   ideal ramp on the extracted core). The comparator then draws 62 uA at tt, over its 40 uA
   target, and adds 18 to 31 fF to CAP instead of 15 to 26 fF.

Short intervals tripping early with longer loads
   With five tail units and 34 kOhm loads, the whole tail on one side during the charge phase
   drove that load far up, and intervals under 1 ns tripped 0.16 ns sooner than 4.3 ns ones at
   ff_hot. With 28 kOhm the delay spread over the sweep is under 40 ps at tt, ss_cold and
   ff_hot and 61 ps at ss, 1.62 V, 85 C.

Threshold still settling after start
   With the larger tail the first reset after start kicked THRESHOLD through the reference
   gate, and the divider's 13 ns time constant held the first frame 0.2 mV low (``history``
   bench, 65.8 ps at tt). Divider units of half the length (2 uA from VREF, 7 ns) give
   13.9 ps at tt and 11.9 ps at ff_hot.

Reference follower on one device
   One 8/2 device in place of two 4/2 units gave the reference follower another current and
   moved the trip about 1 mV below THRESHOLD at every corner. The half-width reference follower
   keeps two separate units, and a quarter-width one added 0.9 mV sigma through the body
   effect at ff_hot, against 0.7 mV for the half-width one.

Sharpening stage near triode
   With the 2/0.8 mirror, 1/1 PMOS loads left SHARP_REF at 0.21 V at ss_cold, at the edge of
   triode for its NMOS copy. 2/0.5 loads give 0.39 V. Biasing that load from a VCMP_P unit
   without the SHARP_REF branch kicked VCMP_P when SHARP left the rail, which doubled the
   apparent capacitance on CAP to about 50 fF, so the branch stays.

Rejected speed-ups
   Second-stage pairs of 8/0.35 or smaller reached 2 to 3 ns at ss, 1.62 V, 85 C but raised
   the offset sigma at ff_hot to 4.5 to 9 mV over 13 size sets. An NMOS second stage has no
   room, because the wide low-Vt pair leaves its tail at 0.68 V at ff_hot, and a longer pair
   that lifts the tail put 70 to 86 fF on CAP. Speed-up capacitors of 3 to 5 fF and a skewed
   first inverter each added 0.1 to 0.6 ns at ss, 1.62 V, 85 C.

Timeout margin
   The ``timeout`` bench converts 4 ns plus the measured arming delay and asks for 4 ns
   between the comparator's fall and the last clock whose sample can still end the count
   (19 clocks after the stop). These designs were measured on the extracted core:

   - First-cut comparator, 20 mV preset, the 0.6 ns bound in place of the measured delay:
     3.09 ns at tt.
   - Redesigned comparator, 20 mV preset: 3.35 ns at tt, 1.27 ns at ss_cold, 3.17 ns at
     ff_hot and -2.12 ns at ss, 1.62 V, 85 C.
   - Preset lowered to 12 mV: 4.70 ns at tt, 2.75 ns at ss_cold and -0.35 ns at ss, 1.62 V,
     85 C, where the top of the range overflows.
   - Three 4 uA units on each well follower: 5.49 ns at tt, 3.45 ns at ss_cold, 5.27 ns at
     ff_hot and 0.50 ns at ss, 1.62 V, 85 C (CI run).
   - Faster comparator (entries above): 4.48 ns at ss_cold, 4.83 ns at ss, 1.98 V, -20 C and
     1.65 ns at ss, 1.62 V, 85 C (``signoff sim`` at ss_cold), 6.43 ns at tt and 6.35 ns at
     ff_hot.

   At ss, 1.62 V and 85 C the comparator still takes 3.9 ns and the 12 mV preset takes
   3.7 ns of discharge, so about 2.4 ns are missing there. A smaller conversion capacitor was
   tried as well. An 8.1 um square MIM in place of 9.07 um adds about 1.0 ns at every slow
   corner, but the larger CAP swing takes 0.8 % off k and adds 0.1 % of span to the INL
   (0.53 % at tt, 0.70 % at ss, 1.62 V, 85 C, extracted core), and a 7.6 um one lifts CAP to
   0.994 V at ff_hot. Neither closes the row, so the capacitor stays at 9.07 um. The row
   ``timeout_margin_slow_hot`` stays open in ``signoff/pending``. A synchroniser that decides
   on the sample one clock later would close it, at the cost of its metastability margin.

Armed margin with the lower preset
   With the 20 mV preset and the first comparator the least armed margin was 6.8 mV over 30
   samples at tt (offset sigma 5.1 mV). With the redesigned comparator and the 12 mV preset it
   was 3.3 mV over 30 samples at each corner. With three units per well follower one of the
   30 samples at ff_hot rested 0.43 mV below its trip, although the mean less 3 sigma stayed
   at 0.63 mV. With the faster comparator the least margin at ff_hot is 3.3 mV and the mean
   less 3 sigma 2.0 mV, with a sigma of 3.0 mV (``armed`` bench, 30 samples).

Rest level after a conversion
   With the two-clock reset and the first comparator the rest level still depended on the
   frame before by 66.5 ps of stretched time at tt and 61.9 ps at ss_cold, from the
   comparator's flip kicking its tail bias VCMP_P. With one unit per well follower the
   redesigned comparator gave 303 ps at tt (the frame after the armed timeout rested 1.37 mV
   lower than a later one), 10 pF on VCMP_P gave 297 ps, a third reset clock (a scratch
   sequencer with a 26-clock frame, not kept) gave 104 ps, and three units per follower gave
   30 ps (``history`` bench at tt, extracted core). That design gave 88.9 ps at ff_hot in CI,
   where the input well still settled after the reset opened. Four units on the input
   follower and the faster divider give 8 to 14 ps at every corner.

Layout of the core
------------------

Long SNKOUT route
   With the sink cascode in the middle of the NMOS array, SNKOUT carried 30.8 fF over about
   190 um, which added about 10 ns of stretched-time offset. The sink cascode now sits beside
   the sink switches, and the long route runs on SNKTAIL.

Wiring on SRCOUT
   Local interconnect along the whole 20 um drain of XMPSC gave SRCOUT 2.06 fF of wiring. The
   drain is contacted only at the strip ends, and SRCTAIL is reached through pads, which
   leaves 0.95 fF (``signoff extract``).

Wiring on CAP
   Long parallel runs to far collectors gave CAP 35.6 fF, with 2.2 fF each to RST and SRCDUMP.
   Every device on CAP now sits in one cluster on short met3 lines, which gives 18 fF.

Shorts in the routing channel
   Tracks from both sides of the channel landed on each other's lines (VBP on VBPC, SNKOUT on
   VBNC). The array and the other blocks now have their own line groups, joined in met4.

Latch-up and implant rules
   Tall devices in the rows were more than 15 um from a tap (LU.2, LU.3), and lvtn and psdm
   were too close between the switch strip and XMPSC. A local tap sits under each supply
   column, and the implant boxes are merged.

Ratio fault that did not match
   The first version of the planted ratio fault turned a dummy into a feed unit, which left
   the other dummies of that row on the IREF and VBNC strips, and LVS does not drop those. The
   fault takes a comparator-bias position instead.

Window, drivers and logic
-------------------------

Reset switch open during reset
   While ``rst_n`` was low the logic held the reset switch open, so CAP floated to 810 mV and
   the first frame read 0.5 to 0.8 ns long. ``reset_cap`` is now asserted while ``rst_n`` is
   low.

One reset clock too short
   One clock did not let VREF recover through its 200 Ohm and 10 pF, nor the switch settle,
   so the rest level followed the level CAP started from. The reset now lasts two clocks, the
   first overlapping the done step, and the frame stays at 25 clocks.

Reset release on a clock edge
   The converter fixture released the logic reset at 10 ns, at the same instant as the
   10.05 ns clock edge, so the logic saw both at once. The release is at 12 ns.

d_cosim image used twice
   A standalone ``op`` before ``tran`` starts the Icarus image once, and the transient then
   finds "This VVP simulation has already run" and no ports. The converter benches have no
   standalone ``op``. Their post-processing checks the transient's own initial solution.

d_cosim path in lower case
   ngspice lowercases the ``sim_args`` path, so an image under a folder with capitals is not
   found, and a deck with no analog devices then hangs. The benches name the image with
   ``$ROOT`` and signoff copies it into the run folder under a lower-case name.

Arming delay too long
   The flag flop, the decision latch and the stop-flop setup alone came to about 430 ps
   against a 300 ps target. The stop flop's clock is delayed by two ``clkbuf_1`` stages, and
   matching stages on the start path keep the start and stop delays equal.

Photon racing ARM
   At ss_cold a photon 0.55 ns before ARM rose set CHARGE but not the flag, because the two
   flops took different points of the photon chain. CHARGE then had no stop. Both flops take
   the same photon buffer, and the start-matching delay follows the first flop.

CHARGE glitch when ARM falls
   The delayed photon flag outlived the cleared stop flop and left a 115 ps pulse on CHARGE.
   CHARGE is gated with ARM through an ``and3b``.

Break-before-make gaps too wide
   The gaps reached 213 ps at ss_cold, because the ``nand2_2`` inputs loaded the tap chain
   unevenly. The source chain is built of ``inv_2`` with a matching dummy load on its last
   tap.

Reset skew
   RST and RST_B were 58 ps apart at tt and 103 ps at ss_cold, one stage against two. RST
   goes through a ``nand2_2`` with one input tied high and RST_B through an ``inv_4``.

Window's decision path
----------------------

These come from scratch decks of the window alone (biased from ``ds_bias``) at tt, at the
locked corners and at the crossings, and from ``signoff sim`` runs of the project's benches
named in each entry, none kept.

Arming delay stage sharing charge with its tail
   The first stage switched its 48 uA current source onto the timing node from a tail that
   rested at ground. The node gave a third of its charge to the 27 fF of tail drains at once,
   so the stage was mostly a gate delay (0.115 ns at ff_hot, 0.393 ns at ss_cold) and the
   arming delay ran from 0.18 to 0.56 ns. The switch now sits under the current source, so the
   node only loses charge through the current.

Kit inverter as the detector
   With the node ramping at about 2 V/ns, the kit ``inv_1`` took 110 to 330 ps past its trip
   to switch, more at the slow corners, and the MIM's share of the delay was 59 ps/um2 at
   ss_cold against 36 ps/um2 at ff_hot. The detector is a pair of standard-Vt devices of like
   threshold, followed by two kit inverters that square its edge. The MIM stays at the
   smallest size that DRC allows, and the clock path to the decision carries a matching load,
   chosen by a fit of the arming delay over the locked corners and the crossings.

Kit latch too slow to decide
   The kit ``dlrtn_1`` takes 0.5 ns from D to Q at the slow corners. Behind an allowance of
   two buffers the stop was still 67 ps late for a photon 10 ps inside the boundary at ss,
   1.62 V, 85 C, and 200 ps late at 2 ps. A set-reset latch of two ``nand2_1`` resolves in two
   gate delays. With the stage's slow edge squared before it and three buffers of allowance
   the stop is on time from 2 ps inside the boundary and 22 ps late at 0.5 ps.

Start and stop out of step
   With the photon buffer removed from the flag path the charge interval at the switch gates
   read 160 to 230 ps long. The start path repeats the stop path's cells, and an ``inv_4``
   load on the start overshot by 70 to 200 ps. An ``inv_1`` load leaves 4 ps at tt, -6 ps at
   ff_hot and -29 to +12 ps at ss, 1.62 V, 85 C.

Timeout margin at 1.98 V and 85 C
   With the new window the ``timeout`` bench gave 3.81 ns at ss, 1.62 V, 85 C and 1.23 ns at
   ss, 1.98 V, 85 C (extracted core, two-flop synchroniser), where no row had looked before.
   A synchroniser that decides one clock sooner gave 7.98 and 5.23 ns and left 1.42 ns of
   slack after its flop at the flow's slow corner, but the ``resolution`` bench finds a
   resolution time constant of 242 ps for the kit flop at ss_cold and 91 ps at ss, 1.62 V,
   85 C, which puts the mean time between failures of 10,000 converters at 10 MS/s far below
   1000 years. The sequencer keeps its two flops. The ``model`` bench then showed the cause:
   the step of CAP at the stop was 9.1 mV at 1.62 V and 19.5 mV at 1.98 V (ss, 85 C), because
   SNKOUT, about 8 fF, joins CAP from the sink's dump level, which a follower from VDDA held
   near VDDA - 0.7 V. A low-Vt PMOS follower with its gate on VSSA holds the dump at 0.5 to
   0.8 V. Sized w = 1, l = 1 it left 3.56 ns at ss, 1.98 V, 85 C (schematic core). At w = 4,
   l = 0.5 the margins were 7.72 and 5.69 ns, but the dump fell to 0.48 V at ff_hot, the sink
   left saturation while it dumped, and its surge at the stop gave the ``core`` bench an INL
   of 1.7 % and k = 13.64 at ff_hot (extracted core). At l = 0.75 the ``core`` bench was clean
   (0.09 %) but the extracted margin at ss, 1.98 V, 85 C was 3.89 ns. l = 0.6 gives 0.31 % and
   k = 13.89 there on the schematic, and margins of 6.20 and 4.55 ns in CI (extracted core).

Short intervals lost in the window
   CHARGE was the ``and3`` of ``seen_late`` and ``stop_b``, so an interval near the arming delay
   reached the drivers as a pulse that short. Its fall came while its rise was still settling
   in the ``and3``, and the source gate of the shortest interval closed 8 ps early at tt and
   33 ps early at ss_cold against the longer ones. Through PHOTON and CLK with the extracted
   core (the ``stretch`` bench as it is now, run on the previous window with ``signoff sim``)
   the INL was 0.54 % at tt, 0.99 % at ss_cold, 0.52 % at ss, 1.98 V, 85 C and 0.69 % at ff,
   1.62 V, -20 C, while the bench that drove CHARGE and DISCHARGE from sources gave 0.37 % at
   tt. CHARGE now falls a buffer and an inverter after the stop, and the drivers end the
   charge from DISCHARGE down a chain of their own, so the pulse exists only at the source
   gate. With DISCHARGE still from its ``nor2`` the gate offset ran from -4 ps at tt to +40 ps
   at ss_cold, because the ``nor2``'s stacked PMOS is slow there. DISCHARGE now comes from an
   ``and3`` like CHARGE's, and ``seen_late`` carries the same loads as ``stop``. The offset is
   then -46, -50 and -34 ps (tt, ss_cold, ff_hot) and stays within 7 ps over each sweep.

Model
-----

These come from runs of the ``model`` bench with ``signoff sim`` at the three corners
(extracted core, schematic comparator), not kept.

Charge capacitance from the ramp slopes
   With the DC currents and C + Cx and C taken from the slopes of one 4 ns conversion, the
   model gave k = 14.16 against 14.01 on transistors at tt (1.1 %). The capacitance on CAP
   reads 259 fF early in the charge and 236 fF late in it, and 228 to 237 fF on the slow
   discharge, because the comparator's input-well follower lags the 60 mV/ns charging ramp
   and hands its charge back after the stop. C + Cx now comes from the ratio of the extra
   charge that the source gives a 4 ns conversion over a 1 ns one to the extra charge that
   the sink takes back before the trip, and C from the steady part of the discharge. The
   model's k is then within 0.25 % of the transistors' at every corner.

Charge at the stop as a sink delay
   The charge moved at the stop (switches, sink settling, the follower's charge) was first
   taken as extra sink delay, 2.1 ns at tt, so that the model's codes kept the transistors'
   offset. At ss_cold that delay came out at -0.14 ns, which no delay can be. It is now a
   step of CAP when the sink closes (9.0 mV at tt), which may take either sign.

Comparator trip sweep too slow
   The static trip swept the comparator's input in 0.1 mV steps over 60 mV, and that DC
   deck took 158 s at tt. Steps of 0.25 mV over 25 mV, and 20 mV steps for the current
   sweeps, bring the deck to 30 s.

Benches
-------

Step error in the history frames
   The 200 ps step limit left up to 4 ps of error on the charge window, which the stretch turns
   into 50 ps of stretched time. A dummy source in ``history_photons.inc`` holds the step to
   20 ps over the three compared frames only.

Core bench guards
   The core bench first failed at ss_cold, where a 0.3 ns window lifts CAP by only 9.6 mV
   against a 10 mV guard, and at ff_hot, where the run ended before CAP returned. The guard is
   2 mV, and each run lasts 5 + 16 T + 25 ns.

Last step too small
   A transient whose stop time fell on certain values stalled on a 1e-23 s last step
   ("Timestep too small" at the stop time). The ``stretch`` bench ends 13 ps off the
   nanosecond grid.

Print step as step limit
   ngspice limits the internal step to the print step, so ``tran 5p`` made the ``stretch``
   bench take 4 minutes a run and ``tran 20p`` made the convert bench run for over 10 minutes.
   The ``stretch`` bench then used 20 ps, whose k and INL agreed with 5 ps within 0.005 and
   0.01 % of span (next entry for its present setting). The converter benches use 200 ps and
   KLU.

Stretch bench too slow on the extracted core
   With 20 ps steps a run of the ``stretch`` bench took about 5 minutes on the extracted core,
   and its 34 runs took most of CI's time. Longer steps at the default reltol scattered the
   stretched times by up to 60 ps. At 100 ps with reltol 1e-4 the 21 stretched times agree
   with 10 ps steps at reltol 1e-4 within 4.4 ps (scratch run at tt), and a run takes about
   70 s. The option is set after each ``reset``, because ``reset`` restores the default: the
   first try set it before the loop, and its results matched those of the default reltol.

Stretch bench through the window
   Converting through PHOTON and CLK put the window and the drivers into every time step, and
   their edges, not the ramp, set the step count. At the old settings a run took about 190 s
   of CPU, and the bench runs 37 times in CI. The clock now gives only the edges that bear on
   the photon, the search trials keep the reset closed, the steps may grow to 1 ns on the
   linear discharge (the stretched times move by less than 8 ps) and reltol is 3e-4 with
   chgtol 1e-15 (k within 0.01 % and INL within 0.01 % of span of reltol 1e-4). A run takes
   about 100 s. Two other benches gave the time back. The ``timeout`` bench searches the
   arming delay on the first clock edge, so each trial ends at 3.5 ns instead of 7.5 ns at
   its 20 ps step, with the same arming delays at every corner and crossing. The
   ``boundary`` bench also steps up to 1 ns on the discharge, and the ``armed`` bench releases
   the reset 1 ns into its run instead of 6 ns, with the same levels to the microvolt. The
   comparator's trip shift comes from the ``trip`` bench, which runs only the model's DC sweep
   of the comparator, because the planted divider fault reran the whole ``model`` bench at
   every corner.

Metastable stop flop in the timeout bench
   The ``timeout`` bench took its clock-to-stop delay from a photon on the boundary that its
   search had just found, where the stop flop resolves slowly (0.965 ns against 0.844 ns at
   ss, 1.62 V, 85 C). At the top of the range the flop's input settles about 2 ns before its
   edge, so the window photon now leads by 2 ns more than the arming delay. The search also
   fails when it never catches or never misses a photon within its range.
