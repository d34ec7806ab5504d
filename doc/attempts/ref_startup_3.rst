Start-up, attempt 3: twice the kick into twice the replica
==========================================================

The aim is that of attempt 1. This trial (commit 07c1e44, reverted by commit 0d8c9cb, kept by commit
7c16657 and reverted again by commit eb8df74) halves the kick's source resistor (L 30 um, about 100 kOhm, about 2 uA by hand)
and doubles the replica's width (W 2 um, L 3 um, 27 times a mirror unit's aspect ratio), so the
gate line reaches the same clamp in about half the time, while the rail is still low.

.. list-table::
   :header-rows: 1

   * - ``signoff sim signoff/bod.toml por --at tramp=1e-5`` on a clone of commit 07c1e44, 2026-12-25
     - tt
     - ss_cold
     - ff_hot
   * - vref error at the end of the 10 us ramp
     - 7.3 mV
     - 17.3 mV
     - 16.2 mV
   * - The same with the offset forced to -2.9 mV and +2.9 mV
     - 1.4 mV, 13.0 mV
     - 26.6 mV, 8.1 mV
     - 18.3 mV, 14.1 mV

This is the best of the three on the por bench, but it still misses 5 mV at every corner, and in the
CI run at commit 7c16657 (2026-12-25) the loop bench's operating point at ss_cold settled
part-started, with node b 72.7 mV below node a and vref at 0.42 V: the stronger kick and its wider
replica hold a second DC state against the amplifier, which the plan rules out, so main went back to
attempt 1. One and
a half and twice its current, each into a replica widened in proportion, ended the 10 us ramp 19 mV
to 29 mV and 33 mV to 41 mV off at tt and 48 mV to 106 mV off at ss_cold on the bg_startup bench
(``signoff sim``, 2026-12-25, on uncommitted copies), so the error does not fall monotonically with
the kick. The loop's settling constant (1.1 us to 1.4 us, against the 0.5 us that the plan counts
on) leaves too little of the ramp once the rail lets the reference regulate, which is the loop
settling row's own open item.
