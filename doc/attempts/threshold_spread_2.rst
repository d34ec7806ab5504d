Threshold spread, attempt 2: node c charged during the kick
===========================================================

The aim is that of attempt 1. This trial keeps attempt 1's arrays (eight single units against 32
instances of Nx=8, four start-up copies, R2 5 % and R3 4.4 % longer) and adds a long NMOS follower
from kickon to node c (W 0.15 um, L 100 um), like the one that charges node a, so that node b keeps
pace with node a while start is high. The follower is off once start falls. Its length was chosen on
the bg_startup bench (design notes, ``Node c's capacitance held node b back during the kick``). The
netlist is commit 44611ff, which is kept.

Runs at commit 44611ff, 2026-12-26:

.. list-table::
   :header-rows: 1

   * - Run
     - tt
     - ss_cold
     - ff_hot
   * - ``make mismatch``: sigma over 200 samples
     - 13.50 mV
     - 13.52 mV
     - 13.71 mV
   * - ``make mismatch``: mean less and plus 3 sigma
     - 0.9770 V to 1.0580 V
     - 0.9818 V to 1.0629 V
     - 0.9781 V to 1.0603 V
   * - The same on commit 65644a3, for comparison
     - 0.9758 V to 1.0600 V
     - 0.9818 V to 1.0650 V
     - 0.9744 V to 1.0625 V
   * - ``signoff sim`` of ``por``: vref error at the end of the 10 us ramp (``ref_startup``)
     - 42.9 mV
     - 19.5 mV
     - 30.1 mV
   * - The same on main before, CI run of commit 8cd2e1a
     - 41.2 mV
     - 107.7 mV
     - 25.2 mV
   * - ``signoff sim`` of ``bg_startup``: the same with the offset at -2.9 mV and +2.9 mV
       (``startup_offset``)
     - 50.9 mV, 35.5 mV
     - 25.7 mV, 50.2 mV
     - 31.9 mV, 26.6 mV
   * - The same on main before, CI run of commit 8cd2e1a
     - 49.0 mV, 32.6 mV
     - 43.7 mV, 19.4 mV
     - 28.2 mV, 23.6 mV
   * - ``signoff sim`` of ``loop``: settling constant (``ref_settle``) and phase margin
     - 1.21 us, 59.1 deg
     - 1.08 us, 49.4 deg
     - 1.43 us, 70.4 deg
   * - The same on main before, CI run of commit 8cd2e1a
     - 1.30 us, 63.5 deg
     - 1.09 us, 51.0 deg
     - 1.37 us, 70.7 deg

The row is met at every corner, with 2.0 mV to 3.1 mV to spare, and no sample leaves the window.
The listed misses move by no more than a tenth on their worst figure: ``ref_startup`` 42.9 mV
against 107.7 mV, ``startup_offset`` 50.9 mV against 49.0 mV and ``ref_settle`` 1.43 us against
1.37 us. Single corners move further, because the 10 us figures sample vref while it still rings
after the release (ff_hot's ``ref_startup`` from 25.2 mV to 30.1 mV, ss_cold's ``startup_offset``
at +2.9 mV from 19.4 mV to 50.2 mV). The follower's gate adds capacitance to node c, which costs
4.5 degrees of phase margin at ss_cold against attempt 1. ``make mismatch`` took 4,221 CPU seconds
against 6,799 on commit 65644a3, because the threshold bench carries 45 bipolar instances in place of
135. ``make test`` in CI took 11,526 CPU seconds at commit 89109e5 against 10,192 at commit 8cd2e1a the
day before, but commit 65644a3, with the previous arrays, took 13,695 s on a clean clone right after
it on the same machine, so ``cpu_time`` falls by about 16 % with this change. A later run of the same
circuits at commit 95254b4 took 10,116 s (README, Simulation time). The same ``signoff sim`` run met
every other row of the dc, por, bg_dc and overdrive benches at the three corners, the dc bench with 20
samples a corner.
