Demi-stretch datasheet
======================

Demi-stretch is the fine time-to-digital converter of one macro-pixel of a direct
time-of-flight SPAD depth sensor, in SKY130 at 1.8 V. It measures the time from a photon edge
to the next usable edge of a 250 MHz clock by analog time expansion. A current of 14 uA
charges a MIM capacitor for that interval, a current of 1 uA discharges it, and a 5-bit
counter counts the clock until a comparator sees the capacitor back at its reset level. The
interval is stretched by 14, so you get one code for every 4 ns / 14 = 286 ps of input time,
over intervals from the arming delay d to d + 4 ns, at 10 MS/s. The arming delay is about
0.3 ns (0.268 to 0.378 ns over the supply, temperature and process range).

Block diagram
-------------

::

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
     CLK ─────► ds_control (SystemVerilog) ──────────────► CODE[4:0], VALID, OVERFLOW

The stretch factor is set by device ratios alone: 14 NMOS feed units against one sink unit,
and a PMOS source equal to its reference. It does not depend on the capacitor, on IREF or on
the corner, to first order. The core (``ds_core``) is drawn as one common-centroid block. The
comparator, the window and the switch drivers are schematics. The drivers use only
``sky130_fd_sc_hd`` cells, and so does the window, except its arming delay stage
(``ds_arm_delay``), which times the arming delay by a current copied from IREF into a small
MIM.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 12 25 48

   * - Port
     - Direction
     - Level
     - Use
   * - VDDA, VSSA
     - supply
     - 1.8 V
     - analog blocks only
   * - VDDD, VSSD
     - supply
     - 1.8 V
     - window, drivers and logic
   * - IREF
     - input
     - 1.0 uA into the pin
     - reference current, from a PMOS mirror on the chip
   * - VREF
     - input
     - 0.60 V, through at most 200 Ohm with 10 pF at the pin
     - reset level of CAP and reference of the comparator's threshold
   * - PHOTON
     - input
     - VDDD logic, rising edge
     - photon arrival, a pulse of at least 1 ns
   * - CLK
     - input
     - VDDD logic, 250 MHz
     - stop edges and the logic's clock
   * - rst_n
     - input
     - VDDD logic
     - asynchronous reset of the logic, active low; it also closes the reset switch
   * - CODE[4:0]
     - output
     - VDDD logic
     - the conversion result, registered with VALID
   * - VALID
     - output
     - VDDD logic
     - high for one clock when CODE holds a new result
   * - OVERFLOW
     - output
     - VDDD logic
     - high with VALID when the comparator did not return within 21 clocks (CODE = 31)

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VDDA and VDDD
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - -20
     - 25
     - 85
     - C
   * - IREF
     -
     - 1.0
     -
     - uA
   * - VREF
     -
     - 0.60
     -
     - V
   * - CLK frequency
     -
     - 250
     -
     - MHz
   * - Conversion rate
     -
     -
     - 10
     - MS/s
   * - PHOTON pulse width
     - 1
     -
     -
     - ns

How a conversion runs
---------------------

The logic (``ds_control``) runs one frame of at most 25 clocks. It holds the reset switch
closed for two clocks, then raises ``arm``. The first photon edge while ``arm`` is high starts
the source into CAP after the window's delay. The first rising clock edge at least one arming
delay after the photon (0.312 ns at tt) stops the source and starts the sink, and sets
``stopped``. The window decides which edge that is with a latch that is open while the clock is
low, and the stop itself is that clock edge delayed by three buffers, so a photon near the
boundary moves the stop only in the rare case where the latch is still resolving then. The
start and the stop reach the source switch down separate chains of like gates, so the switch
passes the current for the interval less 30 to 50 ps at the three corners, the same for the
shortest interval as for the longest (``stretch`` bench). From that edge the counter
counts every clock edge until the synchronised comparator falls. The code and VALID are then
registered, ``arm`` falls, and the frame starts again with the reset.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Step
     - Clocks
     - What happens
   * - reset
     - 2
     - ``reset_cap`` closes the reset switch, the first clock overlapping the done step
   * - armed
     - until a photon, at most 255
     - ``arm`` is high and the photon starts the charge
   * - stop
     - at most 2 after the photon
     - the first clock edge one arming delay after the photon stops the charge
   * - count
     - at most 21
     - the counter counts the clock over the stretched time
   * - done
     - 1
     - CODE and VALID are registered and ``arm`` falls

A photon that comes while ``arm`` is low is ignored. Without a photon for 255 armed clocks the
logic drops ``arm`` and repeats the reset, so that CAP never floats for long. A comparator that
has not fallen 21 clocks after the stop ends the frame with CODE = 31 and OVERFLOW.

.. image:: conversion_tt.png
   :alt: One conversion at tt

The plot shows one conversion of a 4.15 ns interval at tt from the ``convert`` bench
(extracted core, transistors throughout, the logic in Icarus through ``d_cosim``).

The code is the interval in units of 286 ps plus a constant offset, which comes from the
comparator's 12 mV preset, its delay, its offset and the synchroniser's two clocks. No trim is
built. To read an absolute time, you subtract the offset of your part, which you can measure
with one known interval, and multiply by 286 ps. The offset before trim is in the table below.

Electrical characteristics
--------------------------

Typical is tt (1.8 V, 25 C). Minimum and maximum are taken over tt, ss_cold (ss, 1.62 V,
-20 C, high resistors and capacitors) and ff_hot (ff, 1.98 V, 85 C, low resistors and
capacitors), and a row that names a crossing holds that crossing alone. "Extracted core" means
the drawn ``ds_core`` with Magic's capacitance in a circuit whose comparator, window and
drivers are schematics, and "model" the real-number model with parameters from block
simulations at the same corner. Every figure meets its limit.

.. list-table::
   :header-rows: 1
   :widths: 34 8 8 8 8 12 12 10

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - View
     - Bench
   * - Stretch factor k
     - 13.869
     - 14.021
     - 14.157
     -
     - 13.58 to 14.42
     - extracted core
     - stretch
   * - Stretched-time INL, 0.3 to 4.3 ns
     - 0.27
     - 0.42
     - 0.42
     - % of span
     - 1.0
     - extracted core
     - stretch
   * - Mismatch sigma/mean of k, 30 samples at tt
     -
     - 0.0059
     -
     -
     - 0.01
     - extracted core
     - stretch
   * - Code error of 16 intervals, offset removed
     - 0.458
     - 0.458
     - 0.458
     - LSB
     - 1.0 at tt, 1.5
     - extracted core
     - convert
   * - Codes monotonic over the 16 intervals
     - yes
     - yes
     - yes
     -
     - yes
     - extracted core
     - convert
   * - Constant code offset before trim
     - 0.47
     - 1.10
     - 1.10
     - LSB
     - reported
     - extracted core
     - convert
   * - Sigma of the code offset, 30 samples at tt
     -
     - 0.20
     -
     - LSB
     - reported
     - extracted core
     - stretch
   * - Arming delay d (range is d to 4 ns + d)
     - 0.280
     - 0.312
     - 0.378
     - ns
     - 0.25 to 0.40
     - extracted core
     - timeout
   * - Arming delay at ss, 1.62 V, 85 C and at ff, 1.62 V, -20 C
     - 0.276
     -
     - 0.378
     - ns
     - 0.25 to 0.40
     - extracted core
     - timeout
   * - Analog power at 10 MS/s, full scale
     -
     - 193.7
     -
     - uW
     - 250 at tt
     - extracted core
     - power
   * - Input-referred jitter, estimate from .noise
     - 9.29
     - 9.80
     - 10.45
     - ps rms
     - 15 (goal)
     - extracted core
     - jitter
   * - Code-density DNL, 100,000 photons
     - 0.029
     - 0.029
     - 0.059
     - LSB
     - 0.3 (goal)
     - model
     - density
   * - Model's k against the transistors' k
     - 0.11
     - 0.50
     - 0.50
     - %
     - 1
     - model, extracted core
     - model
   * - Comparator trip less (VREF - 12 mV)
     - -0.625
     - -0.375
     - -0.125
     - mV
     - -3 to 3
     - schematic
     - trip
   * - Comparator delay on the discharge ramp
     - 3.39
     - 3.43
     - 3.89
     - ns
     -
     - schematic
     - model
   * - Timeout margin at the top of the range
     - 8.27
     - 9.02
     - 12.33
     - ns
     - at least 4
     - extracted core
     - timeout
   * - Timeout margin, least of 30 samples at ss_cold
     - 4.02
     -
     -
     - ns
     - above 0
     - extracted core
     - timeout
   * - Timeout margin at ss, 1.62 V, 85 C
     - 7.35
     -
     -
     - ns
     - at least 4
     - extracted core
     - timeout
   * - Timeout margin, least of 30 samples at ss, 1.62 V, 85 C
     - 3.86
     -
     -
     - ns
     - above 0
     - extracted core
     - timeout
   * - Timeout margin at ss, 1.98 V, 85 C
     - 4.95
     -
     -
     - ns
     - at least 4
     - extracted core
     - timeout
   * - Timeout margin at ss, 1.98 V, -20 C
     - 6.45
     -
     -
     - ns
     - at least 4
     - extracted core
     - timeout
   * - Largest fall of stretched time across the arming boundary
     - -134.5
     - -134.5
     - -129.6
     - ps
     - at most 30
     - extracted core
     - boundary
   * - The same at ss, 1.62 V, 85 C
     - -132.2
     -
     -
     - ps
     - at most 30
     - extracted core
     - boundary
   * - Photons whose stop the decision latch moves by more than 14 ps, ss, 1.62 V, 85 C
     -
     - 2.0e-4
     -
     -
     - at most 0.001
     - schematic window
     - resolution
   * - Highest CAP level, 4 ns + d
     - 0.831
     - 0.848
     - 0.863
     - V
     - at most 1.0
     - extracted core
     - timeout
   * - Armed margin to the trip, least of 30 samples
     - 4.96
     - 5.47
     - 5.57
     - mV
     - above 0
     - extracted core
     - armed
   * - Armed margin, mean less 3 sigma, 30 samples
     - 1.46
     - 2.20
     - 2.54
     - mV
     - above 0
     - extracted core
     - armed
   * - Reset pedestal
     - -1.17
     - -1.17
     - -0.91
     - mV
     - -2 to 2
     - extracted core
     - armed
   * - Rest history, first frame against a later one
     - 12.8
     - 15.4
     - 18.9
     - ps
     - at most 60
     - extracted core
     - history
   * - Code change after a dark wait past the timeout
     - 0
     - 0
     - 0
     -
     - 0
     - extracted core
     - history
   * - Bias settling after a supply ramp
     - 10.67
     - 10.85
     - 10.96
     - us
     - at most 20
     - extracted core
     - powerup
   * - Source headroom with CAP at 1.0 V
     - 66.0
     - 85.0
     - 85.0
     - mV
     - at least 50
     - schematic
     - headroom
   * - Source headroom at ss 1.62 V 85 C, ff 1.62 V -20 C
     - 74.0
     -
     - 78.0
     - mV
     - at least 50
     - schematic
     - headroom
   * - Stretch factor at ss, 1.62 V, 85 C
     -
     - 14.030
     -
     -
     -
     - extracted core
     - stretch
   * - INL at ss, 1.62 V, 85 C
     -
     - 0.48
     -
     - % of span
     - 1.0
     - extracted core
     - stretch
   * - INL at ss, 1.98 V, 85 C
     -
     - 0.40
     -
     - % of span
     - 1.0
     - extracted core
     - stretch
   * - Stretch factor at ff, 1.62 V, 85 C
     -
     - 13.657
     -
     -
     - 13.58 to 14.42
     - extracted core
     - stretch
   * - INL at ff, 1.62 V, 85 C
     -
     - 0.67
     -
     - % of span
     - 1.0
     - extracted core
     - stretch
   * - Setup slack of the logic, slow corner, 5 % derate
     - 0.320
     -
     -
     - ns
     - at least 0
     - routed
     - flow
   * - Hold slack of the logic, fast corner, 5 % derate
     - 0.207
     -
     -
     - ns
     - at least 0
     - routed
     - flow
   * - Routing violations of the logic
     -
     - 0
     -
     -
     - 0
     - routed
     - flow
   * - Failed checks of the logic bench, 1124 checks
     -
     - 0
     -
     -
     - 0
     - RTL and model
     - logic
   * - Unknown outputs after reset
     -
     - 0
     -
     -
     - 0
     - RTL and model
     - logic
   * - Area of the core
     -
     - 16,357
     -
     - um2
     -
     - layout
     - ds_core

The comparator's trip row holds its systematic shift only. Over the 30 mismatch samples of the
``armed`` bench at each corner the armed margin has a sigma of 2.9 to 3.5 mV, most of it the
comparator's offset. That offset moves the code offset of a part, and the sigma of the code
offset in the table holds it together with every other mismatch.

Main curves
-----------

.. image:: datasheet_stretch.png
   :alt: Stretched time and its INL at the three corners

Stretched time against the input interval at tt, ss_cold and ff_hot (dots from the ``stretch``
bench, which converts through PHOTON and CLK with the extracted core, lines from the model of
the ``model`` bench at the same corner), and the residual from the best-fit line in % of span.
The scatter at ff_hot is the simulator's tolerance on the comparator's fall, about 0.2 % of
span.

.. image:: datasheet_codes.png
   :alt: Codes of the 16 intervals at the three corners

The codes of the 16 intervals of the ``convert`` bench at the three corners (extracted core,
whole converter), against the ideal slope of one code every 286 ps.

.. image:: datasheet_mismatch.png
   :alt: Stretch factor over 30 mismatch samples

The stretch factor over the 30 mismatch samples of the ``stretch`` bench at tt (extracted
core).

.. image:: datasheet_density.png
   :alt: Code density of the model

The code density of 100,000 seeded photons spread evenly over four clock periods, from the
model and the RTL of the logic at tt (``density`` bench). The end codes are partial and left
out of the DNL.

.. image:: ds_core_layout.png
   :alt: Layout of ds_core

The core as drawn by ``layout/ds_core.py``, 142.75 by 114.58 um.

Where the figures come from
---------------------------

Every figure of the table and every plot comes from one run of ``.ci/run`` (``make test``,
which runs ``signoff run --release`` on ``signoff/demi_stretch.toml`` and
``signoff/ds_core.toml``) in a fresh clone of commit 75426cd on 8 cores, which took
31 minutes and ended SIGNOFF PASS for both configurations. The plots are drawn by
``python3 doc/plot_datasheet.py build/signoff/demi_stretch`` from that run's folder, except
the layout, which the same script draws from ``build/layout/ds_core.gds``. The comparator's
delay is printed by the ``model`` bench from its block simulations, and the stretch factor at
ss, 1.62 V, 85 C and at ff, 1.62 V, 85 C by the ``stretch`` bench that holds the rows there.
The sigma of the code offset is the sigma of the ``intercept_ns`` that the ``stretch`` bench
prints for each of its 30 samples at tt (0.79 ns), divided by the stretch factor and by
286 ps.

The real-number model
---------------------

``model/ds_model.sv`` models the converter for logic and system simulation. Its ports are
those of the converter's analog side (``photon``, ``clk``, ``arm`` and ``reset_cap`` in,
``stopped`` and ``comp`` out), so you can put it in place of the circuit next to
``ds_control``. It solves, in closed form between events,

- (C + Cx) dV/dt = I_source - g_source (V - VREF) while charging,
- C dV/dt = -(I_sink + g_sink (V - VREF)) while discharging,

and lets ``comp`` fall one comparator delay after CAP crosses VREF - 12 mV plus the
comparator's offset. CAP steps by a fixed amount when the sink closes, for the charge that the
switches and the comparator's input move at the stop. The window follows ``ds_window``: the
photon starts the charge after its delay, and the first clock edge one arming delay later
stops it. A seeded input-referred jitter can be added to the start.

The model reads its parameters from the file named by ``+ds_params=FILE``. The ``model`` and
``density`` benches write one for each corner from block simulations of that corner: DC sweeps
of the source, the sink and the comparator, two conversions of the core, and the window's
delays. ``model/ds_model_tt.params`` holds those of tt, regenerated by ``make model-params``,
and it is the file of the logic benches. A missing, unknown, repeated or unreadable parameter
stops the simulation.

Logic
-----

``rtl/ds_control.sv`` is synthesisable SystemVerilog. The ``logic`` bench checks it around the
model, and the ``flow`` bench takes it through the stock OpenROAD flow for sky130hd at 250 MHz,
timed at the slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) Liberty corners with a
5 % derate on every cell and net delay.

Known limits
------------

- The comparator takes 3.4 to 3.9 ns on the discharge ramp and draws 62 uA at tt, against a
  35 uA budget. The analog power still meets its limit.
- The comparator, the window and the switch drivers are schematics with estimated wire loads.
  Only the core is drawn and extracted.
- The comparator synchroniser has two kit flops. With the resolution time constant that the
  ``resolution`` bench fits at ss, 1.62 V, 85 C (91 ps) and about 3.4 ns between the
  flops, an array of 10,000 converters at 10 MS/s would see a late decision every few years
  there, and far more often at ss_cold, where the kit flop resolves more slowly still (an
  extrapolation of the fitted curves over many decades). A late decision can spoil one frame's
  code, and the next frame starts again from the reset step.
- Photons within about 1 ps of the arming boundary can see their stop up to 0.47 ns late at
  ss_cold, where the decision latch resolves slowly. About one photon in a thousand there has
  its stop moved by more than 14 ps (``resolution`` bench run outside CI). The row
  ``late_decision_odds`` judges ss, 1.62 V, 85 C, where it is 2.0e-4.
- Mismatch of the arming delay stage moves the arming delay by a sigma of 36 ps at ss, 1.62 V,
  85 C and 52 ps at ss_cold (30 samples of the ``timeout`` bench each).
- The jitter is an estimate from ``.noise`` analyses of the source, the sink, the comparator
  and the reset switch, because ngspice has no periodic noise analysis and its devices make no
  noise in a transient.
- The source's output resistance is 20 to 23 MOhm over the corners (``model`` bench, DC
  sweeps of CAP) against the 25 MOhm planned for it. The stretch factor and INL rows hold.
- The stretch factor is lowest at ff, 1.62 V, 85 C, a crossing of the supply and temperature
  ranges: 13.657 against the lower limit of 13.58 (``stretch`` bench).
- The constant code offset is not trimmed.
- The model's comparator has one delay for every ramp, and its stretch line is straighter than
  the transistors' (INL under 0.01 % of span against 0.27 to 0.42 %). Use the transistor
  benches for linearity.
- The arming delay stage draws about 7 uA from VDDD at all times, which the analog power
  leaves out.
