Timeout margin at ss, 1.62 V, 85 C: preset from 20 to 12 mV
==============================================================

Change
   The comparator's threshold divider was set for 12 mV below VREF instead of 20 mV, which
   takes about 1.9 ns of discharge (8 mV at 1 uA into about 235 fF) off the stretched time.

Run
   The ``timeout`` bench at ss, 1.62 V, 85 C on the extracted core, before and after the
   change (``doc/failures.rst``, Timeout margin).

Result
   The margin rose from -2.12 ns to -0.35 ns against the 4 ns of the row. The top of the
   range still overflowed.
