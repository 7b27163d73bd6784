Timeout margin at ss, 1.62 V, 85 C: faster comparator
======================================================

Change
   Five 4 uA tail units with 28 kOhm loads, a third second-stage unit, lighter mirror and
   sharpening copies, four units on the input-well follower and a threshold divider of
   half-length units (``circuits/ds_comparator.spice`` as it stands).

Run
   ``signoff sim signoff/demi_stretch.toml timeout --corner ss_cold --at temp=85`` and
   ``.ci/run`` of the same sources (extracted core).

Result
   1.65 ns against 4 ns, the best figure. The comparator still takes 3.9 ns there and the
   12 mV preset 3.7 ns of discharge. With low resistors and capacitors at the same crossing,
   run by hand from a ``signoff sim`` deck, the margin was 2.86 ns.
