Start-up, attempt 2: a lower clamp
==================================

The aim is that of attempt 1. This trial (commit a24dd36, reverted by commit fd03470) widens the
kick's replica to 32 times a mirror unit's aspect ratio (W 2 um, L 2.5 um), so that the same kick
current stops the gate line at a lower source-gate voltage, nearer the mirror's nominal current,
to cut the overshoot.

.. list-table::
   :header-rows: 1

   * - ``signoff sim signoff/bod.toml por --at tramp=1e-5`` on a clone of commit a24dd36, 2026-12-25
     - tt
     - ss_cold
     - ff_hot
   * - vref error at the end of the 10 us ramp
     - 42.4 mV
     - 185.5 mV
     - 6.6 mV
   * - The same with the offset forced to -2.9 mV and +2.9 mV
     - 50.5 mV, 34.5 mV
     - 169.8 mV, 201.1 mV
     - 9.9 mV, 3.5 mV

ff_hot comes close, but at ss_cold the lower clamp leaves the core short of its current when the
rail allows regulation, near 0.83 V and 7.3 us into the ramp, and vref is still far below its
settled value at 10 us. The trial was not kept.
