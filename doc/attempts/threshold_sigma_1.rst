Threshold sigma, attempt 1: more current and larger devices
============================================================

The aim is a falling-threshold sigma of 8 mV or less at the rail.

This trial kept the first cut's bipolar arrays (16 against 128 units) and bought matching with
current and area. The mirror units are three times as wide (W 3 um, L 20 um, about 115 nA each),
the amplifier pair is W 14 um, L 28 um, its loads W 12 um, L 12 um, the resistors are scaled down
for the larger current, and a 44 um by 44 um cap_cmim on node a replaces the gate line's
capacitor. The netlist is commit 0e6bc19, reverted by commit 3047c98.

Runs at commit 0e6bc19, 2026-12-25:

.. list-table::
   :header-rows: 1

   * - Run
     - Result
   * - ``signoff sim benches/mismatch.toml threshold --corner tt --samples 100 --seed 1``
     - sigma 9.72 mV, mean 1.0134 V, 0.9906 V to 1.0362 V
   * - ``signoff sim signoff/bod.toml loop`` at tt, ss_cold, ff_hot
     - settling constant 1.90 us, 1.94 us, 2.24 us; phase margin 59.9, 59.8, 65.9 degrees
   * - ``signoff sim signoff/bod.toml idd --corner tt``
     - 1.838 uA at 27 C, 2.018 uA at 70 C

Sigma stays above 8 mV. The estimate below puts the bipolar arrays' share near 7.0 mV with these
resistors, which leaves only about 4 mV for every other device, while the others still gave about
6.8 mV. The loop became four times slower than the ``ref_settle`` row allows, because the larger
mirror gates load the amplifier's output, and the supply current at 70 C passes the
specification's stretch of 2 uA. The trial was therefore not kept.

The bipolar arrays' share follows from the kit's 10 % sigma of emitter area a unit. With N_A
units in branch A, N_B in branch B, and the reference current set by R1 and R2 into R3, vref moves
by VT times 0.1 times the square root of (R3/R1 + R3/R2)^2 / N_A + (R3/R1)^2 / N_B, and the
threshold by that times the divider's 1.567.
