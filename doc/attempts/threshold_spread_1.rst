Threshold spread, attempt 1: eight units against 32 multi-emitter instances
===========================================================================

The aim is the falling threshold's mean less and plus 3 sigma inside 0.975 V to 1.065 V at every
corner over 200 mismatch samples (row ``threshold_3sigma`` of ``make mismatch``), without a listed
miss (``ref_startup``, ``startup_offset``, ``ref_settle``, ``cpu_time``) growing by more than a
tenth. On commit 65644a3 the row is missed at ff_hot (mean less 3 sigma 0.9744 V, sigma 14.68 mV),
and ss_cold (1.0650 V) and tt (0.9758 V) lie within 1 mV of the window's edges.

The kit draws one emitter area for each npn13G2 instance, whatever its Nx. This trial makes
branch A eight single units and branch B 32 instances of Nx=8 (a ratio of 32, as before), with four
start-up copies of branch A's unit in place of two, so that they still release start at half of
branch A's current. VBE falls by about 18 mV on both sides, so R2 is 5 % longer and R3 4.4 % longer,
which brings the nominal threshold back to 1.016 V to 1.021 V over the corners. The netlist is
commit 17a7c79, reverted by commit 1ca0a91.

Runs at commit 17a7c79, 2026-12-26:

.. list-table::
   :header-rows: 1

   * - Run
     - Result
   * - ``signoff sim benches/mismatch.toml threshold --corner tt --samples 100 --seed 1``
     - sigma 12.0 mV (13.1 mV on commit 0d6e145 with the same seed), 0.9914 V to 1.0501 V
   * - ``signoff sim signoff/bod.toml loop`` at tt, ss_cold, ff_hot
     - phase margin 59.1, 53.9, 70.4 degrees; settling constant 1.21 us, 1.17 us, 1.43 us
   * - ``signoff sim signoff/bod.toml bg_startup`` at tt, ss_cold, ff_hot
     - vref at the end of the 10 us ramp 155.4 mV and 137.3 mV off its settled value at tt
       (offset -2.9 mV and +2.9 mV), 125.9 mV and 99.7 mV at ss_cold, 44.0 mV and 37.6 mV at
       ff_hot, against 49.0 mV, 32.6 mV, 43.7 mV, 19.4 mV, 28.2 mV and 23.6 mV on main

The sigma falls as the arrays' share does, and the loop keeps its phase margin, but the start-up
on the 10 us ramp is three times as far off, so the trial worsens the listed ``startup_offset``
miss and was not kept. The 32 instances of Nx=8 put about 0.93 pF on node c against 0.55 pF for
128 single units (from the kit's junction capacitances), and during the kick branch B's current
charges that node, so node b lags node a. When start falls, node b is no longer ahead of node a,
the amplifier pulls the gate line further down instead of up, and vref overshoots to 0.86 V. A
deck outside signoff with 0.4 pF added to node c on commit 65644a3 gave the same picture (176 mV
at tt).
