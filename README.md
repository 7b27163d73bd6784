# Demi-stretch

Demi-stretch is the fine time-to-digital converter of one macro-pixel of a direct
time-of-flight SPAD depth sensor, built in SKY130 at 1.8 V. A photon edge starts a current of
14 uA into a MIM capacitor. The first clock edge at least one arming delay later (about
0.3 ns) steers that current away and turns on a sink of 1 uA, so the capacitor returns to its
reset level 14 times more slowly than it left it. A comparator marks the return, and a 5-bit
counter counts the 250 MHz clock over the stretched interval. One code is 4 ns / 14 = 286 ps
of input time, over input intervals from 0.3 to 4.3 ns, at 10 MS/s.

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
 CLK ─────► (kit cells)                       ds_drive ──► comp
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
comparator, the window and the drivers are still schematics with estimated wire loads, and
the `headroom` bench holds the schematic bias and source so that it can read each device's
Vdsat. Every figure below comes from `.ci/run` (`make test`, which runs
`signoff run --release` on `signoff/demi_stretch.toml` and `signoff/ds_core.toml`) in a fresh
clone of commit 3ace9ff, on 8 cores, from the bench named in the last column. That run took
21 minutes, and a run on 5baf331, which has the same circuits, model and benches, gave the same
figures in 26.5 minutes, before the history bench's rows were moved ahead. Later runs on
e492892 (a bench's printout and documents changed) and on 0df9e4d (the model benches'
measurement code tidied, with the same printed figures) gave the same figures for both
configurations in 25 and 24.5 minutes. It ended SIGNOFF OPEN for demi_stretch, open only on the row
`timeout_margin_slow_hot`, which is recorded as out of reach, and SIGNOFF PASS for ds_core.
The corners are tt (1.8 V, 25 C), ss_cold (1.62 V, -20 C) and ff_hot (1.98 V, 85 C).

| figure | limit | tt | ss_cold | ff_hot | view | bench |
|---|---|---|---|---|---|---|
| stretch factor k | 13.58 to 14.42 | 14.012 | 14.159 | 13.906 | extracted core | stretch |
| stretched-time INL (% of span) | 1.0 | 0.42 | 0.26 | 0.38 | extracted core | stretch |
| mismatch sigma/mean of k, 30 samples | 0.01 | 0.0066 | | | extracted core | stretch |
| code error of 16 intervals (LSB) | 1.0 at tt, 1.5 | 0.492 | 0.508 | 0.492 | extracted core | convert |
| 16 codes monotonic | 1 | 1 | 1 | 1 | extracted core | convert |
| constant code offset before trim (LSB) | reported | 1.60 | 1.23 | 1.97 | extracted core | convert |
| analog power at 10 MS/s, full scale (uW) | 250 | 189.7 | | | extracted core | power |
| model's k against the transistors' (%) | 1 | 0.25 | 0.20 | 0.21 | model, extracted core | model |
| input-referred jitter, estimate from .noise (ps rms) | 15 (stretch) | 9.80 | 9.29 | 10.45 | extracted core | jitter |
| code-density DNL of 100,000 photons (LSB) | 0.3 (stretch) | 0.034 | 0.021 | 0.021 | model | density |
| failed checks of the logic bench | 0 | 0 | | | RTL and model | logic |
| unknown outputs after reset | 0 | 0 | | | RTL and model | logic |
| worst setup slack, slow corner, 5 % derate (ns) | 0 | 0.320 | | | routed logic | flow |
| worst hold slack, fast corner, 5 % derate (ns) | 0 | 0.207 | | | routed logic | flow |
| routing violations | 0 | 0 | | | routed logic | flow |
| stretch factor of the core alone | 13.58 to 14.42 | 14.108 | 14.232 | 13.999 | extracted core | core |

The 16 intervals run from 0.65 to 4.15 ns. At tt they give the codes 4 5 6 6 7 8 9 10 10 11
12 13 14 14 15 16. The constant code offset is not trimmed. Over the 30 mismatch samples of
the `stretch` bench at tt the intercept of stretched against input time, which carries the
preset, the delays and the comparator offset, has a mean of 8.42 ns and a sigma of 0.72 ns,
so the code offset before trim varies by 0.18 LSB (sigma) around the 1.60 LSB that the
`convert` bench finds at tt. The jitter is an estimate from `.noise` analyses of the source,
the sink, the comparator and the reset switch, because ngspice has no periodic noise analysis
and its devices are silent in a transient.

The `model` bench simulates the blocks at its corner, writes the parameters of the
real-number model `model/ds_model.sv`, runs the model over the 21 intervals of the `stretch`
bench and runs those intervals on transistors itself. The model's codes of the 16 intervals
carry an offset of 1.55, 1.10 and 1.97 LSB (tt, ss_cold, ff_hot) against the transistors'
1.60, 1.23 and 1.97, and its margin to the timeout is 7.18, 5.61 and 6.97 ns against the
`timeout` bench's 6.43, 4.48 and 6.36 ns. The `density` bench runs the model and the logic's
RTL over 100,000 seeded photons with the jitter of the `jitter` deck at its corner.

![One conversion at tt](doc/conversion_tt.png)

The plot shows one conversion of 4.15 ns from the `convert` bench at tt (extracted core).
It and the datasheet's curves are drawn by `python3 doc/plot_datasheet.py RUN_FOLDER` from the
`build/signoff/demi_stretch` folder of the same `.ci/run`.

### Rows of the project's own configuration

These rows hold the findings of the design review (`doc/design_review.rst`) and the crossings
of the supply and temperature ranges that the locked corners miss.

| row | figure | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|---|
| source_headroom | smallest Vsd - Vdsat of the source stack, CAP at 1.0 V (mV, schematic) | at least 50 | 85.0 | 72.3 | 66.0 | headroom |
| source_headroom_slow_hot, _fast_low | the same at ss 1.62 V 85 C and at ff 1.62 V -20 C (mV) | at least 50 | | 74.0 | 78.0 | headroom |
| stretch_inl_slow_hot | stretched-time INL at ss 1.62 V 85 C (% of span) | 1.0 | | 0.58 | | stretch |
| timeout_margin | comparator fall to the last deciding clock, 4 ns + d (ns) | at least 4 | 6.43 | 4.48 | 6.36 | timeout |
| timeout_margin_samples | the same, least of 30 samples (ns) | above 0 | | 2.28 | | timeout |
| timeout_margin_slow_hot | the same at ss 1.62 V 85 C (ns) | at least 4 | | **1.65** | | timeout |
| timeout_margin_slow_high_supply | the same at ss 1.98 V -20 C (ns) | at least 4 | | 4.83 | | timeout |
| cap_peak | highest CAP level at 4 ns + d (V) | at most 1.0 | 0.857 | 0.847 | 0.875 | timeout |
| armed_margin | CAP at rest less the static trip, least of 30 samples (mV) | above 0 | 3.94 | 4.32 | 3.32 | armed |
| armed_margin_3sigma | mean less 3 sigma of that margin, 30 samples (mV) | above 0 | 2.68 | 3.05 | 1.97 | armed |
| reset_pedestal | step of CAP at reset release (mV) | -2 to 2 | -1.17 | -1.16 | -0.92 | armed |
| arming_delay | from 11 probe frames (ns) | 0.2 to 0.6 | 0.325 | 0.575 | 0.225 | history |
| long_wait | code change after a dark wait past the armed timeout | 0 | 0 | 0 | 0 | history |
| rest_history | stretched time of the first frame after the start and after the armed timeout against a later one (ps) | at most 60 | 13.9 | 8.4 | 11.9 | history |
| powerup_settle | bias settled after 10 ns, 1 us and 100 us supply ramps (us) | at most 20 | 10.67 | 10.74 | 10.55 | powerup |
| powerup_comparator | comparator high at the end of each ramp | 1 | 1 | 1 | 1 | powerup |
| comparator_trip_shift | static trip of the comparator less VREF - 12 mV (mV, schematic) | -3 to 3 | -0.375 | -0.125 | -0.625 | model |

The figure in bold misses its row and stands in `signoff/pending`, recorded as out of reach.
The armed-margin sigma over 30 samples is 2.5 to 3.0 mV, which is mostly the comparator's
offset.

### The drawn core

The core measures 142.75 by 114.58 um (16,357 um2). The NMOS units of the IREF line share one
common-centroid array with a ring of dummies and the sink unit near its centre, the PMOS
source and reference are interleaved in four rows of 7.5 um fingers, and the source cascode
and both steering switches abut beside the capacitor. Magic's extraction puts 0.95 fF of
wiring on SRCOUT and 18 fF on CAP, of which 12 fF is to VSSA and may count part of the MIM's
edge twice. DRC (KLayout and Magic) and LVS are clean in `signoff run signoff/ds_core.toml`
of the same `.ci/run`, which also catches both planted faults: a fifteenth feed unit in the
schematic and the layout (row `core_stretch_factor`) and a cascode gate on the wrong bias
line in the layout (LVS).

![Layout of ds_core](doc/ds_core_layout.png)

The picture is drawn by `python3 doc/plot_layout.py` from `build/layout/ds_core.gds`.

### Crossed corners

Each block's shortest bench was run once outside CI with `signoff sim` at the crossings that
the specification's ranges allow, on the final sources (commit 15abe62): ss at 1.62 V and
85 C, ss at 1.98 V and -20 C, ff at 1.62 V and -20 C, and ff at 1.98 V and -20 C (the digital
supply follows the analog one). The first row's k, INL, timeout margin and headroom are the
CI run's own rows. k and INL come from the `stretch` bench, the timeout margin
and the arming delay from the `timeout` bench, the armed margin and the pedestal from the
`armed` bench without mismatch, all on the extracted core, and the headroom from the
`headroom` bench on the schematic.

| crossing | k | INL (% of span) | timeout margin (ns) | arming delay (ns) | armed margin (mV) | pedestal (mV) | source headroom (mV) |
|---|---|---|---|---|---|---|---|
| ss, 1.62 V, 85 C | 14.051 | 0.58 | **1.65** | 0.550 | 10.79 | -0.98 | 74.0 |
| ss, 1.98 V, -20 C | 14.243 | 0.27 | 4.83 | 0.350 | 10.93 | -1.09 | 86.4 |
| ff, 1.62 V, -20 C | 13.863 | 0.48 | 9.19 | 0.325 | 10.38 | -1.43 | 78.0 |
| ff, 1.98 V, -20 C | 13.961 | 0.42 | 8.14 | 0.225 | 11.12 | -1.01 | 85.8 |

One crossing misses a figure: the timeout margin at ss, 1.62 V, 85 C, kept as the row
`timeout_margin_slow_hot` in `signoff/pending`. The crossing at ss, 1.98 V, -20 C, where the
margin was short with the earlier comparator, is kept as the row
`timeout_margin_slow_high_supply`, and the INL at ss, 1.62 V, 85 C as `stretch_inl_slow_hot`.

`signoff sim` can't set the resistors and capacitors against the transistors, because they
belong to a corner. That crossing was run by hand instead: the deck of a `signoff sim` run
folder, with its resistor and capacitor corner files swapped, rerun in ngspice and through
the bench's own post-processing (scratch runs, not kept).

| crossing | k | INL (% of span) | timeout margin (ns) | armed margin (mV) | pedestal (mV) |
|---|---|---|---|---|---|
| ss, 1.62 V, -20 C, low resistors and capacitors | 14.053 | 0.40 | 5.58 | 10.23 | -1.43 |
| ss, 1.62 V, 85 C, low resistors and capacitors | 13.918 | 0.67 | **2.86** | | |
| ff, 1.98 V, 85 C, high resistors and capacitors | 14.088 | 0.30 | 5.14 | 11.35 | -0.84 |

The timeout margin misses at ss, 1.62 V, 85 C with low resistors and capacitors as well
(2.86 ns against 4 ns), the same failure as the row `timeout_margin_slow_hot`, which holds the
worse case with high ones. k and INL in that table come from the comparator before its last
change, which moves the intercept of the stretched time but not its slope. The fast passives
raise CAP to 0.90 V at the top of the range at ss, under the 1.0 V of the `headroom` bench.

## Known limits

The comparator is slower than its budget. Its delay is 3.2 to 3.9 ns on the discharge ramp
over the corners against 3 ns, and at ss, 1.62 V and 85 C that delay and the 12 mV preset
leave 1.65 ns between the comparator's fall at the top of the range and the last clock that
can end the count, against one clock (4 ns). A long interval there converts, but with less
margin to overflow than the row asks. The row stands in `signoff/pending`, and its four
attempts are recorded in `doc/records` and named by the row's `out_of_reach` list, so
`signoff run --release` lets it stand. To be fast enough elsewhere, the comparator draws 62 uA at
tt against a 40 uA target, and it adds 18 to 31 fF to CAP. The analog power stays under its
limit (see the results).

The source's output resistance, measured with the rest of CAP's node by the DC sweeps of the
`model` bench, is 20 to 23 MOhm over the corners against a planned floor of 25 MOhm. Over the
0.25 V swing of CAP that moves the charging current by about 0.08 %, and the stretch factor
and INL rows hold.

The PMOS source and reference are low-Vt devices of 120/8, so the matched devices take about
2400 um2 instead of 1430 um2, and a 3 um finger beside the source mirror centres k on 14,
because the source's switched node takes 2.5 % off the ratio.

## Set-up and use

You need the tools of this machine's image on the PATH: ngspice 45 with its code models and
`ivlng.vpi`, Icarus Verilog, Magic, Netgen, KLayout with its Python module under
`$PYTHON_EXE`, OpenROAD and Yosys with OpenROAD-flow-scripts under `$FLOW_HOME`, the SKY130
PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command. `signoff` judges every
bench against the locked limits in `signoff/demi_stretch.limits.toml` and
`signoff/ds_core.limits.toml`, and the drawn core against the kit's DRC and LVS. Its last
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

The sign-off takes about 21 to 25 minutes on 8 cores. While you work on one bench, run it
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
| `circuits/` | one SPICE subcircuit a block, and `demi_stretch.spice`, the whole converter |
| `layout/` | `ds_core.py`, which draws the core into `build/layout/ds_core.gds` (`make layout`) |
| `rtl/` | `ds_control.sv`, the frame sequencer and counter, and its d_cosim wrapper |
| `model/` | the real-number model (`ds_model.sv`, its core and its parameter file reader) and the generated parameters at tt |
| `flow/` | the OpenROAD flow's configuration and constraints of `ds_control`, and the script that times each corner |
| `benches/` | ngspice decks of the benches and the block decks of the model, and the SystemVerilog testbenches of the model and the logic; `*_photons.inc` are generated by `python3 -m dsmeas.schedule` |
| `dsmeas/` | measurements that turn bench output into figures |
| `tests/` | unit tests of the measurements, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | the two sign-off configurations (`demi_stretch.toml` of kind models, `ds_core.toml` of kind analog), the locked limits and the pending list |
| `doc/` | the datasheet, the design review, the design failures, the records of the attempts at the open row (`doc/records`), and the script of the plots |
