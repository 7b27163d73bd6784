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
                └──────────────────────► ds_comparator (threshold VREF - 20 mV)
                                               │
 PHOTON ──► ds_window ──charge, discharge──► ds_drive ──► switch gates in ds_core
 CLK ─────► (kit cells)                       ds_drive ──► comp
              ▲ arm, reset_cap    │ stopped           │
              │                   ▼                   ▼
 CLK ─────► ds_control (SystemVerilog in d_cosim) ──► CODE[4:0], VALID, OVERFLOW
```

## Results

Every figure below is from the schematic (no layout is drawn yet), simulated by `signoff`
with the kit's models at each corner, and comes from the bench named in the last column. The
corners are tt (1.8 V, 25 C), ss_cold (1.62 V, -20 C) and ff_hot (1.98 V, 85 C). The
figures were read from `make test` (`signoff run signoff/demi_stretch.toml`) on the committed
sources. The model, the logic flow and the layout are not built yet, and their rows stand in
`signoff/pending`.

| figure | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| stretch factor k | 13.58 to 14.42 | 13.838 | 13.910 | 13.866 | stretch |
| stretched-time INL (% of span) | 1.0 | 0.29 | 0.38 | 0.30 | stretch |
| mismatch sigma/mean of k, 30 samples | 0.01 | 0.0068 | | | stretch |
| code error of 16 intervals (LSB) | 1.0 at tt, 1.5 | 0.49 | 0.49 | 0.49 | convert |
| 16 codes monotonic | 1 | 1 | 1 | 1 | convert |
| constant code offset (LSB) | reported | 1.78 | 1.97 | 1.60 | convert |
| arming delay (ns) | 0.2 to 0.6 | 0.325 | 0.575 | 0.225 | convert |
| code change after a long dark wait | 0 | 0 | 0 | 0 | convert |
| analog power at 10 MS/s, full scale (uW) | 250 | 134.6 | | | power |
| input-referred jitter, estimate from .noise (ps rms) | 15 (stretch) | 9.9 | 9.2 | 11.4 | jitter |

The 16 intervals run from 0.65 to 4.15 ns. At tt they give the codes 4 5 6 7 7 8 9 10 11 11
12 13 14 15 15 16. The jitter is an estimate from `.noise` analyses of the source, the sink,
the comparator and the reset switch, because ngspice has no periodic noise analysis and its
devices are silent in a transient.

![One conversion at tt](doc/conversion_tt.png)

The plot shows one conversion of 4.15 ns from the `convert` bench at tt on the schematic,
drawn by `python3 doc/plot_conversion.py RUN_FOLDER` from the bench's run folder.

## Known limits

The comparator misses two of its design targets on the schematic. Its delay is 3.9 ns at tt
and 5.0 ns at ss_cold against 3 ns, and its 3-sigma offset is about 15 mV against 10 mV. The
delay is constant within 27 ps over the peak levels, so it adds only to the constant code
offset, but it takes margin from the 21-clock timeout. At ss_cold the top of the range
converts to code 18, the last code before overflow, with about 2 ns of stretched time to
spare. The low-Vt PMOS pair that
the headroom at ss_cold requires matches half as well as a standard one and adds about 85 fF
to CAP. The PMOS source and its reference are low-Vt devices too, so the matched devices
take about 2030 um2 instead of 1430 um2. `doc/failures.rst` keeps the details.

## Set-up and use

You need the tools of this machine's image on the PATH: ngspice 45 with its code models and
`ivlng.vpi`, Icarus Verilog, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the project's
sign-off command. `signoff` judges every bench against the locked limits in
`signoff/demi_stretch.limits.toml`. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

Two commands do all the set-up. The first runs the main job, a conversion sweep of the whole
converter at the typical corner, which prints its codes:

    make convert

The second installs the Python packages, builds the logic, runs the unit tests and then the
whole sign-off:

    make test

The sign-off takes about 10 minutes on 8 cores. While you work on one bench, run it at one
corner with `signoff sim signoff/demi_stretch.toml BENCH --corner tt`.

## Layout of the project

| folder | content |
|---|---|
| `circuits/` | one SPICE subcircuit a block, and `demi_stretch.spice`, the whole converter |
| `rtl/` | `ds_control.sv`, the frame sequencer and counter, and its d_cosim wrapper |
| `benches/` | ngspice decks of the benches; `*_photons.inc` are generated by `python3 -m dsmeas.schedule` |
| `dsmeas/` | measurements that turn bench output into figures |
| `tests/` | unit tests of the measurements, with their inputs in `tests/cases/` |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design failures |
