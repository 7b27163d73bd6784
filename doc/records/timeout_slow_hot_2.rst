Timeout margin at ss, 1.62 V, 85 C: stronger well followers
============================================================

Change
   Each well follower of the comparator's input pair took three 4 uA units instead of one,
   so the wells track CAP on the discharge ramp and the comparator's delay falls.

Run
   ``.ci/run`` of that commit, row ``timeout_margin_slow_hot`` (extracted core).

Result
   0.50 ns against 4 ns.
