Timeout margin at ss, 1.62 V, 85 C: smaller conversion capacitor
=================================================================

Change
   An 8.1 um square MIM in place of the 9.07 um one, which steepens the discharge ramp, so
   the preset and the comparator's delay cost less stretched time. A 7.6 um one was also
   drawn.

Run
   The ``stretch`` and ``timeout`` benches on the extracted core with each capacitor, at tt,
   ff_hot and ss, 1.62 V, 85 C (``doc/failures.rst``, Timeout margin). The capacitor was
   not kept, so neither was its layout.

Result
   About 1.0 ns more margin at every slow corner, which still leaves the row short. The larger
   CAP swing took 0.8 % off k and added 0.1 % of span to the INL (0.53 % at tt, 0.70 % at
   ss, 1.62 V, 85 C), and the 7.6 um capacitor lifted CAP to 0.994 V at ff_hot, at the edge
   of the source's headroom. The capacitor stays at 9.07 um.
