Threshold sigma, attempt 3: twice the bipolar units
===================================================

The aim is a falling-threshold sigma of 8 mV or less at the rail.

This trial took attempt 2 and doubled both bipolar arrays (8 against 256 units, the same ratio),
with R3 at 2174 um to bring the threshold back to 1.016 V. The netlist is commit 4f127e8,
reverted by commit f3fc29a.

Runs at commit 4f127e8, 2026-12-25:

.. list-table::
   :header-rows: 1

   * - Run
     - Result
   * - ``signoff sim benches/mismatch.toml threshold --corner tt --samples 100 --seed 1``
     - sigma 10.93 mV, mean 1.0145 V, 0.9847 V to 1.0381 V; 783 CPU seconds against 544 for
       attempt 2
   * - ``signoff sim signoff/bod.toml idd --corner tt``
     - 78 CPU seconds a run against 51 for attempt 2
   * - ``signoff sim signoff/bod.toml loop --corner tt``
     - settling constant 1.04 us, phase margin 70.3 degrees

The arrays' share falls as estimated, from about 8.9 mV to 6.3 mV, and sigma falls to 10.9 mV.
That is still above 8 mV, because the other devices give about 8.7 mV. The whole-monitor benches
take half as much CPU time again, which would carry CI's 136 CPU minutes past its budget of 170,
and 16 against 512 units (estimated 4.5 mV for the arrays) more than doubled an idd run (117 CPU
seconds). The trial was therefore not kept.

Reaching 8 mV needs the arrays near 5 mV and every other device near 6 mV together. The
amplifier pair and loads would need several times their area, whose gate capacitance on node b
sets the loop's second pole, and the mirror would need more area on the gate line, which sets its
first pole, while the loop is already twice as slow as the ``ref_settle`` row allows. Within the
CPU budget, the current of about 1.6 uA at 27 C and the loop's speed, the best figure is attempt
1's 9.7 mV.
