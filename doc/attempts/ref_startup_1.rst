Start-up, attempt 1: a kick bounded by a mirror replica
=======================================================

The aim is vref within 5 mV of its settled value at the end of the por bench's 10 us ramp, at every
corner (the specification's ``ref_startup`` row), and the same with the reference amplifier's
offset forced to plus and minus 2.9 mV (the project's ``startup_offset`` row).

The first cut's kick pulled the gate line with no bound and left vref 420 mV to 500 mV off at the
end of the ramp. This attempt (commit 8cd2e1a) holds start near a VBE, so the kick's current, about
1 uA through about 200 kOhm, hardly moves with the rail; it returns the kick through a short PMOS of
13 times a mirror unit's aspect ratio, switched in while start is high, which stops the gate line
near the mirror's source-gate voltage; it charges node a's capacitor through a long follower while
start is high; and it releases start once two copies of branch A's bipolar unit outrun start's
pull-up, with no latch.

.. list-table::
   :header-rows: 1

   * - CI run of 2026-12-25, commit 8cd2e1a
     - tt
     - ss_cold
     - ff_hot
   * - por bench, 10 us ramp, vref error
     - 41.2 mV
     - 107.7 mV
     - 25.2 mV
   * - por bench, 100 us ramp, vref error
     - 3.0 mV
     - 3.5 mV
     - 2.0 mV
   * - bg_startup bench, 10 us ramp, offset -2.9 mV and +2.9 mV
     - 49.0 mV, 32.6 mV
     - 43.7 mV, 19.4 mV
     - 28.2 mV, 23.6 mV

The 100 us ramp meets the row at every corner; the 10 us ramp misses it at every corner. At the
ramp's end the gate line still carries the overshoot of the kick, which the loop (settling constant
1.1 us to 1.4 us) has not removed.
