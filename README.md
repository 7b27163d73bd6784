# Demi-stretch

Demi-stretch is the fine time-to-digital converter of one macro-pixel of a direct
time-of-flight SPAD depth sensor, built in SKY130 at 1.8 V. A photon edge starts a current of
14 uA into a MIM capacitor. The first clock edge at least one arming delay later (about 0.3 ns,
set by a current from the bias) steers that current away and turns on a sink of 1 uA, so the
capacitor returns to its reset level 14 times more slowly than it left it. A comparator marks
the return, and a 5-bit counter counts the 250 MHz clock over the stretched interval. One code
is 4 ns / 14 = 286 ps of input time, over input intervals of about 0.3 to 4.3 ns, at 10 MS/s.

```
            ┌──────────────────────── ds_core ────────────────────────┐
 IREF ─────►│ ds_bias ──VBP,VBPC──► ds_source 14 uA ──steer──┐         │
            │   │  │                                          ▼         │
            │   │  └──VBN,VBNC────► ds_sink 1 uA ◄──steer─── CAP       │
 VREF ─────►│   │    ds_cap: MIM and reset switch to VREF ────┘         │
            └───┼──────────────────────────────┬──────────────────────┘
                │ comparator bias              ▼ CAP
                └──────────────────────► ds_comparator (threshold VREF - 12 mV)
                                               │
 PHOTON ──► ds_window ──charge, discharge──► ds_drive ──► switch gates in ds_core
 CLK ─────► (kit cells, ds_arm_delay)         ds_drive ──► comp
              ▲ arm, reset_cap    │ stopped           │
              │                   ▼                   ▼
 CLK ─────► ds_control (SystemVerilog in d_cosim) ──► CODE[4:0], VALID, OVERFLOW
```

## Results

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), is the user guide: ports, operating
conditions, how a conversion runs, the electrical characteristics over the corners, the main
curves, the model and the known limits.

The core (`ds_core`: bias, source, sink and capacitor) is drawn by `layout/ds_core.py` and
every bench that holds it simulates its extracted netlist (Magic, capacitance only). The
comparator, the window with its arming delay stage and the drivers are still schematics with
estimated wire loads, and the `headroom` bench holds the schematic bias and source so that it
can read each device's Vdsat. Every figure below comes from `.ci/run` (`make test`, which runs
`signoff run --release` on `signoff/demi_stretch.toml` and `signoff/ds_core.toml`) in a fresh
clone of commit 75426cd, on 8 cores, from the bench named in the last column. That run took
31 minutes and 213 CPU-minutes (`/usr/bin/time -v bash .ci/run`), over the 30 minutes and 170
CPU-minutes that CI aims at (see Known limits), and ended SIGNOFF PASS for both
configurations, with `signoff/pending` empty. The corners are tt
(1.8 V, 25 C), ss_cold (1.62 V, -20 C) and ff_hot (1.98 V, 85 C).

| figure | limit | tt | ss_cold | ff_hot | view | bench |
|---|---|---|---|---|---|---|
| stretch factor k | 13.58 to 14.42 | 14.021 | 14.157 | 13.869 | extracted core | stretch |
| stretched-time INL (% of span) | 1.0 | 0.42 | 0.37 | 0.27 | extracted core | stretch |
| mismatch sigma/mean of k, 30 samples | 0.01 | 0.0059 | | | extracted core | stretch |
| code error of 16 intervals (LSB) | 1.0 at tt, 1.5 | 0.458 | 0.458 | 0.458 | extracted core | convert |
| 16 codes monotonic | 1 | 1 | 1 | 1 | extracted core | convert |
| constant code offset before trim (LSB) | reported | 1.10 | 1.10 | 0.47 | extracted core | convert |
| analog power at 10 MS/s, full scale (uW) | 250 | 193.7 | | | extracted core | power |
| model's k against the transistors' (%) | 1 | 0.50 | 0.11 | 0.15 | model, extracted core | model |
| input-referred jitter, estimate from .noise (ps rms) | 15 (stretch) | 9.80 | 9.29 | 10.45 | extracted core | jitter |
| code-density DNL of 100,000 photons (LSB) | 0.3 (stretch) | 0.029 | 0.059 | 0.058 | model | density |
| failed checks of the logic bench | 0 | 0 | | | RTL and model | logic |
| unknown outputs after reset | 0 | 0 | | | RTL and model | logic |
| worst setup slack, slow corner, 5 % derate (ns) | 0 | 0.320 | | | routed logic | flow |
| worst hold slack, fast corner, 5 % derate (ns) | 0 | 0.207 | | | routed logic | flow |
| routing violations | 0 | 0 | | | routed logic | flow |
| stretch factor of the core alone | 13.58 to 14.42 | 14.111 | 14.205 | 13.881 | extracted core | core |

The arming delay d sets the converted range, d to 4 ns + d. It is 0.312 ns at tt, 0.378 ns at
ss_cold and 0.280 ns at ff_hot, and 0.268 to 0.378 ns over every crossing of the
specification's ranges (see below), so the range is 0.268 to 4.38 ns at its widest against the
specification's 0.3 to 4.3 ns. The 16 intervals run from 0.65 to 4.15 ns. At tt they give the
codes 3 4 5 6 7 7 8 9 10 11 12 12 13 14 15 16. The constant code offset is not trimmed. Over
the 30 mismatch samples of the `stretch` bench at tt the intercept of stretched against input
time, which carries the preset, the delays and the comparator offset, has a mean of 6.54 ns and
a sigma of 0.79 ns, so the code offset before trim varies by 0.20 LSB (sigma) around the 1.10
LSB that the `convert` bench finds at tt. The jitter is an estimate from `.noise` analyses of
the source, the sink, the comparator and the reset switch, because ngspice has no periodic
noise analysis and its devices are silent in a transient.

The `stretch` bench converts through the PHOTON and CLK ports of the whole converter. It finds
the arming delay by six halvings to 5 ps, then converts 21 intervals from 10 ps above it to
4.3 ns, or to 20 ps inside the converted range where that ends lower (4.29 ns at tt and
4.25 ns at ff_hot). The interval is read at the ports, from PHOTON rising to the clock edge
that stops the charge, and the stretched time from that edge to COMP falling.

The `model` bench simulates the blocks at its corner, writes the parameters of the real-number
model `model/ds_model.sv`, runs the `stretch` bench's sweep on transistors itself and the
model over the same intervals. The model's codes of the 16 intervals carry an offset of 1.10,
1.10 and 0.55 LSB (tt, ss_cold, ff_hot) against the transistors' 1.10, 1.10 and 0.47, and its
margin to the timeout is 9.29, 8.23 and 12.26 ns against the `timeout` bench's 9.02, 8.27 and
12.33 ns. The `density` bench runs the model and the logic's RTL over 100,000 seeded
photons with the jitter of the `jitter` deck at its corner.

![One conversion at tt](doc/conversion_tt.png)

The plot shows one conversion of 4.15 ns from the `convert` bench at tt (extracted core).
It and the datasheet's curves are drawn by `python3 doc/plot_datasheet.py RUN_FOLDER` from the
`build/signoff/demi_stretch` folder of the same `.ci/run`.

### The window's decision

A photon edge sets a flag, which starts the charge at once and, through the arming delay stage
`ds_arm_delay`, reaches a set-reset latch that passes it while the clock is low. The stage
copies the IREF line's unit current through two mirrors to about 55 uA, which discharges a 1.05
um square MIM and its detector from VDDD, so most of the arming delay follows IREF and the MIM
rather than the gate delay. The stop is not taken from the latch. It is the clock edge delayed
by three buffers and gated by the latch, so a decision still resolving moves it only when it
takes longer than that allowance.

CHARGE carries only the start of the charge to the drivers and DISCHARGE only the stop. Both
rise through like `and3` gates, and the drivers take each down a chain of its own and join them
only at the source switch's gate, so no pulse as short as the interval passes through a chain
of gates. Over each sweep of the `stretch` bench, the shortest interval included, the source
gate is open for the interval less 41 to 47 ps at tt, 42 to 50 ps at ss_cold and 30 to 34 ps
at ff_hot, and less 19 to 83 ps over its 30 mismatch samples at tt, each sample within a few
picoseconds of its own offset. Scratch runs of a deck that drives CHARGE and DISCHARGE from
bench edges, as the `timeout` bench does, opened the gate for the interval less 31 ps at tt,
33 ps at ss_cold, 30 ps at ff_hot and 44 ps at ss, 1.98 V, 85 C, so the `timeout` bench
charges at least as long as the converter.

The `boundary` bench converts photons in 10 ps steps over 100 ps on either side of the
arming boundary, through the real window and drivers into the core and the comparator, and
the stretched time rises with every step (row `boundary_monotonic`). Its steps sit half a
step off the boundary found by halving, so no photon lands on the latch's balance point.
The `resolution` bench gives the odds of that case instead. At ss, 1.62 V, 85 C the latch
resolves with a time constant of 67 ps, and 0.02 % of photons, uniform over a clock period,
see their stop moved by more than 14 ps (row `late_decision_odds`). The same deck
with the window of the previous release gives a fall of 77 ps at tt and 215 ps at ss,
1.62 V, 85 C (run by hand).

### Rows of the project's own configuration

These rows hold the findings of the design review (`doc/design_review.rst`) and the crossings
of the supply and temperature ranges that the locked corners miss.

| row | figure | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|---|
| source_headroom | smallest Vsd - Vdsat of the source stack, CAP at 1.0 V (mV, schematic) | at least 50 | 85.0 | 72.3 | 66.0 | headroom |
| source_headroom_slow_hot, _fast_low | the same at ss 1.62 V 85 C and at ff 1.62 V -20 C (mV) | at least 50 | | 74.0 | 78.0 | headroom |
| stretch_inl_slow_hot | stretched-time INL at ss 1.62 V 85 C (% of span) | 1.0 | | 0.48 | | stretch |
| stretch_inl_slow_high_hot | the same at ss 1.98 V 85 C (% of span) | 1.0 | | 0.40 | | stretch |
| stretch_factor_fast_low_hot | stretch factor k at ff 1.62 V 85 C | 13.58 to 14.42 | | | 13.657 | stretch |
| stretch_inl_fast_low_hot | stretched-time INL at ff 1.62 V 85 C (% of span) | 1.0 | | | 0.67 | stretch |
| arming_delay | shortest photon lead that stops on the edge (ns) | 0.25 to 0.40 | 0.312 | 0.378 | 0.280 | timeout |
| arming_delay_slow_hot, _fast_low | the same at ss 1.62 V 85 C and at ff 1.62 V -20 C (ns) | 0.25 to 0.40 | | 0.378 | 0.276 | timeout |
| timeout_margin | comparator fall to the last deciding clock, 4 ns + d (ns) | at least 4 | 9.02 | 8.27 | 12.33 | timeout |
| timeout_margin_samples | the same, least of 30 samples (ns) | above 0 | | 4.02 | | timeout |
| timeout_margin_slow_hot | the same at ss 1.62 V 85 C (ns) | at least 4 | | 7.35 | | timeout |
| timeout_margin_slow_hot_samples | the same, least of 30 samples at ss 1.62 V 85 C (ns) | above 0 | | 3.86 | | timeout |
| timeout_margin_slow_high_supply | the same at ss 1.98 V -20 C (ns) | at least 4 | | 6.45 | | timeout |
| timeout_margin_slow_high_hot | the same at ss 1.98 V 85 C (ns) | at least 4 | | 4.95 | | timeout |
| cap_peak | highest CAP level at 4 ns + d (V) | at most 1.0 | 0.848 | 0.831 | 0.863 | timeout |
| boundary_monotonic | largest fall of stretched time across the arming boundary (ps) | at most 30 | -134.5 | -132.8 | -129.6 | boundary |
| boundary_monotonic_slow_hot | the same at ss 1.62 V 85 C (ps) | at most 30 | | -132.2 | | boundary |
| late_decision_odds | photons whose stop the decision latch moves by more than 14 ps, at ss 1.62 V 85 C | at most 0.001 | | 2.0e-4 | | resolution |
| armed_margin | CAP at rest less the static trip, least of 30 samples (mV) | above 0 | 5.47 | 5.57 | 4.96 | armed |
| armed_margin_3sigma | mean less 3 sigma of that margin, 30 samples (mV) | above 0 | 2.20 | 2.54 | 1.46 | armed |
| reset_pedestal | step of CAP at reset release (mV) | -2 to 2 | -1.17 | -1.16 | -0.91 | armed |
| long_wait | code change after a dark wait past the armed timeout | 0 | 0 | 0 | 0 | history |
| rest_history | stretched time of the first frame after the start and after the armed timeout against a later one (ps) | at most 60 | 15.4 | 18.9 | 12.8 | history |
| powerup_settle | bias settled after 10 ns, 1 us and 100 us supply ramps (us) | at most 20 | 10.85 | 10.96 | 10.67 | powerup |
| powerup_comparator | comparator high at the end of each ramp | 1 | 1 | 1 | 1 | powerup |
| comparator_trip_shift | static trip of the comparator less VREF - 12 mV (mV, schematic) | -3 to 3 | -0.375 | -0.125 | -0.625 | trip |

The armed-margin sigma over 30 samples is 2.9 to 3.5 mV, which is mostly the comparator's
offset. The `trip` bench runs only the model's DC sweep of the comparator, so the planted divider fault
that it catches does not rerun the `model` bench's transistor sweep. The `powerup` bench also follows the arming delay stage's own bias line, which
settles with the others.

### The drawn core

The core measures 142.75 by 114.58 um (16,357 um2). The NMOS units of the IREF line share one
common-centroid array with a ring of dummies and the sink unit near its centre, the PMOS
source and reference are interleaved in four rows of 7.5 um fingers, and the source cascode
and both steering switches abut beside the capacitor. The sink's dump node is held by a
low-Vt PMOS follower with its gate on VSSA, fed from the comparator's PMOS bias line, in a
small n-well beside the sink switches. Magic's extraction puts 0.95 fF of wiring on SRCOUT,
2.4 fF on SNKOUT and 18 fF on CAP, of which 12 fF is to VSSA and may count part of the MIM's
edge twice. DRC (KLayout and Magic) and LVS are clean in `signoff run signoff/ds_core.toml`
of the same `.ci/run`, which also catches both planted faults: a fifteenth feed unit in the
schematic and the layout (row `core_stretch_factor`) and a cascode gate on the wrong bias
line in the layout (LVS).

![Layout of ds_core](doc/ds_core_layout.png)

The picture is drawn by `python3 doc/plot_layout.py` from `build/layout/ds_core.gds`.

### Crossed corners

The `timeout` and `stretch` benches were run at every crossing of the specification's supply
and temperature ranges, the digital supply following the analog one, on the extracted core.
The figures marked CI come from the CI run above (the locked corners and the rows at
crossings). The others were run once with `signoff sim` on the sources of commit 75426cd.

| crossing | arming delay (ns) | clock to stop (ns) | stretched time (ns) | timeout margin (ns) | timeout source | k | INL (% of span) | stretch source |
|---|---|---|---|---|---|---|---|---|
| ss, 1.62 V, -20 C (ss_cold) | 0.378 | 1.146 | 66.58 | 8.27 | CI | 14.157 | 0.37 | CI |
| ss, 1.62 V, 85 C | 0.378 | 1.107 | 67.54 | 7.35 | CI | 14.030 | 0.48 | CI |
| ss, 1.98 V, -20 C | 0.353 | 0.739 | 68.81 | 6.45 | CI | 14.238 | 0.24 | signoff sim |
| ss, 1.98 V, 85 C | 0.361 | 0.775 | 70.27 | 4.95 | CI | 14.136 | 0.40 | CI |
| ff, 1.62 V, -20 C | 0.276 | 0.746 | 63.70 | 11.55 | CI | 13.873 | 0.48 | signoff sim |
| ff, 1.62 V, 85 C | 0.276 | 0.754 | 59.60 | 15.65 | signoff sim | 13.657 | 0.67 | CI |
| ff, 1.98 V, -20 C | 0.268 | 0.538 | 64.90 | 10.56 | signoff sim | 13.969 | 0.41 | signoff sim |
| ff, 1.98 V, 85 C (ff_hot) | 0.280 | 0.580 | 63.09 | 12.33 | CI | 13.869 | 0.27 | CI |

Every crossing keeps more than one clock of margin. The least is at ss, 1.98 V and 85 C,
which is held by the row `timeout_margin_slow_high_hot`. There the step of CAP at the stop
used to grow with the supply, because the sink's dump node sat near VDDA - 0.7 V and SNKOUT
brought its charge to CAP at every stop (`doc/failures.rst`). The stretch factor is lowest at
ff, 1.62 V and 85 C, 0.6 % above its limit, where the source has the least room over CAP's
swing. Rows hold k and the INL there and the INL at both slow hot crossings.

The armed margin and the headroom at the crossings that no row holds were not run again on
this design.

## Known limits

The comparator draws 62 uA at tt against its 35 uA budget, and takes 3.4 to 3.9 ns on the
discharge ramp. The analog power stays under its limit (see the results).

The comparator synchroniser has two kit flops. The `resolution` bench fits a resolution time
constant of 91 ps to the kit's `dfrtp_1` at ss, 1.62 V, 85 C (and about 240 ps at ss_cold,
where the curve is not logarithmic). With about 3.4 ns between the two flops, an extrapolation
of the fitted curves gives a mean time between failures of a few years at ss, 1.62 V, 85 C and
far less at ss_cold for an array of 10,000 converters at 10 MS/s, against the 1000 years that a
synchroniser is usually given. A failure there shows as one frame's code, since every frame
starts again from the reset step. A synchroniser that decides one clock sooner was rejected for
the same reason (`doc/failures.rst`).

The decision latch of the window resolves slowly at ss_cold, where photons within about 1 ps
of the arming boundary see their stop up to 470 ps late (`resolution` bench run outside
CI, 1.0e-3 of photons moved by more than 14 ps). The row `late_decision_odds` judges the
ss, 1.62 V, 85 C crossing only.

The arming delay stage is small, so its mismatch moves the arming delay by a sigma of 36 ps at
ss, 1.62 V, 85 C and 52 ps at ss_cold (30 samples of the `timeout` bench each, 0.35 to 0.49 ns
and 0.34 to 0.54 ns). The margin to the timeout in every sample stays above 3.86 ns and
4.02 ns there.

The source's output resistance, measured with the rest of CAP's node by the DC sweeps of the
`model` bench, is 20 to 23 MOhm over the corners against a planned floor of 25 MOhm. Over the
0.25 V swing of CAP that moves the charging current by about 0.08 %, and the stretch factor
and INL rows hold.

The PMOS source and reference are low-Vt devices of 120/8, so the matched devices take about
2400 um2 instead of 1430 um2, and a 3 um finger beside the source mirror centres k on 14,
because the source's switched node takes 2.5 % off the ratio.

The window's arming delay stage draws about 7 uA of static current from VDDD, which the
`power` bench does not count, because it measures VDDA.

At ff_hot the stretched times of the `stretch` bench scatter by about 0.2 % of span around a
smooth curve, which is the simulator's tolerance (reltol 3e-4) on the comparator's fall. A
`signoff sim` run at reltol 1e-4 gives 0.16 % INL there against the 0.27 % of CI, with the same
k, in 1.5 times the CPU time.

CI took 213 CPU-minutes and 31 minutes on 8 cores in the run above, against the 170
CPU-minutes and 30 minutes that it aims at. The `stretch` bench converts through the window and
the drivers, whose edges set its time step, and its 36 runs (30 of them the mismatch samples of
`stretch_mismatch`) take about 59 minutes of it; the `timeout` bench takes 38, `history` 26,
`convert` 20 and `armed` 17. Looser tolerances on the `stretch` bench halve its time but
scatter the stretched times by up to 0.4 ns, and larger steps on the `convert` bench saved
12 %, so neither was taken.

## Set-up and use

You need the tools of this machine's image on the PATH: ngspice 45 with its code models and
`ivlng.vpi`, Icarus Verilog, Magic, Netgen, KLayout with its Python module under
`$PYTHON_EXE`, OpenROAD and Yosys with OpenROAD-flow-scripts under `$FLOW_HOME`, the SKY130
PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command. `signoff` judges every
bench against the locked limits in `signoff/demi_stretch.limits.toml` and
`signoff/ds_core.limits.toml`, and the drawn core against the kit's DRC and LVS. The locked
`signoff/ds_comparator.limits.toml` belongs to the comparator's layout, which is not drawn
yet, and no configuration includes it. Its last
line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed stands in `signoff/pending`. `make test` runs it with `--release`,
which fails unless every open row is recorded as out of reach.

Two commands do all the set-up. The first runs the main job, a conversion sweep of the whole
converter at the typical corner, which prints its codes:

    make convert

It takes about 5 to 8 minutes on one core. The second installs the Python packages, builds
the logic and the core layout, runs the unit tests and then the whole sign-off of both
configurations:

    make test

The sign-off takes about 31 minutes on 8 cores. While you work on one bench, run it
at one corner with `signoff sim signoff/demi_stretch.toml BENCH --corner tt`.

The sequencer `ds_control` goes through the stock OpenROAD flow for sky130hd at 250 MHz
with `make flow`, which runs the `flow` bench in about 2 minutes on 2 cores. The flow repairs
and times the slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) Liberty corners with a
5 % derate, and the bench prints the worst setup and hold slack over both corners and the
design-rule violations left after routing. You can run it by hand with
`python3 -m dsmeas.flow`, which works in a new folder under `/tmp` unless you give `--work`.

## Logic benches

The sequencer `rtl/ds_control.sv` is checked in Icarus around the real-number model in
`model/`, with the parameters of `model/ds_model_tt.params`. You run both testbenches with

    python3 -m dsmeas.logic

which compiles them with `iverilog -g2012 -Wall`, runs them with `vvp`, and prints `failures`
and `unknown_outputs`. It takes a few seconds. In `signoff/demi_stretch.toml` the same command
is the bench `logic`, which gives the figures of the rows `logic_bench` and `logic_reset`. The
command fails without a figure when a compile or a run fails, when a log lacks its closing
line, or when a bench ran fewer checks than it should.

`benches/logic.sv` compares every code with the count that it derives from the stop edge, the
comparator's fall and the two clocks of the synchroniser, so a count that starts a clock early
or late fails. Its seed is fixed, and it runs these frames:

| part | frames |
|---|---|
| random photons | 1000, uniform in phase against the clock, 0 to 3 clocks after arming |
| late comparator | falls 17.5, 18.5, 18.95, 19.05 and 20.5 clocks after the stop |
| overflow | the comparator held high, and the sink command forced off inside the model |
| armed timeout | two dark spells of 255 clocks, then a frame |
| last armed clock | a stop 254 clocks after arming |
| photons while disarmed | one in the reset step, and one that rises there and is held past arming |
| 10 MS/s | four bursts of 20 photons 25 clocks apart, one frame with the comparator held high |

The codes of the frames that the bench leaves alone must lie within 1 LSB (286 ps) of the
interval after the mean offset of the run is removed. They must not fall as the interval
grows by more than six times the model's jitter times the square root of two, because the
jitter can swap two closer intervals. Every check prints a PASS or FAIL line, and the log ends
with `failures N`.

`benches/logic_reset.sv` drives every input of the sequencer unknown, asserts and releases
`rst_n`, and counts the x and z output bits on both clock edges from the assertion on. It runs
13 frames, an armed timeout and a second reset from unknown inputs in the middle of a count,
and ends with `unknown_outputs N`.

The planted fault `tests/faults/logic_late_count.patch` starts the count a clock late. The
bench then fails almost every frame.

`model/ds_model_tt.params` holds the model's parameters at tt. It is generated by
`make model-params`, which runs the `density` bench at tt and copies the file that the bench
writes, so regenerate it after a change to a circuit.

## Layout of the project

| folder | content |
|---|---|
| `circuits/` | one SPICE subcircuit a block (`ds_arm_delay.spice` is the window's arming delay stage), and `demi_stretch.spice`, the whole converter |
| `layout/` | `ds_core.py`, which draws the core into `build/layout/ds_core.gds` (`make layout`) |
| `rtl/` | `ds_control.sv`, the frame sequencer and counter, and its d_cosim wrapper |
| `model/` | the real-number model (`ds_model.sv`, its core and its parameter file reader) and the generated parameters at tt |
| `flow/` | the OpenROAD flow's configuration and constraints of `ds_control`, and the script that times each corner |
| `benches/` | ngspice decks of the benches and the block decks of the model, and the SystemVerilog testbenches of the model and the logic; `*_photons.inc` are generated by `python3 -m dsmeas.schedule` |
| `dsmeas/` | measurements that turn bench output into figures |
| `tests/` | unit tests of the measurements, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | the two sign-off configurations (`demi_stretch.toml` of kind models, `ds_core.toml` of kind analog), the locked limits and the pending list |
| `doc/` | the datasheet, the design review, the design failures, the records of the attempts at the timeout margin at ss, 1.62 V, 85 C before the window's redesign closed it (`doc/records`), and the scripts of the plots |
