Threshold sigma, attempt 2: a larger bipolar ratio
==================================================

The aim is a falling-threshold sigma of 8 mV or less at the rail.

This trial raised the bipolar ratio to 32 (4 against 128 units), so that ΔVBE is 89.6 mV and the
amplifier's offset reaches vref with a smaller gain. The amplifier pair is W 4 um, L 16 um, its
loads W 2 um, L 8 um, branches A and R each take six half-current units (W 1 um, L 40 um) and R3 is
twice as wide as R1 and R2. The total current stays near the first cut's. This is the design on
main from commit 03538c1. Commit 7131290 later returned the ready replica's source and sense
pull-up to the first cut's W 2 um, L 40 um, which keeps ready's delay capacitor emptied after a
short interruption. Their gates load the gate line, so the loop on main is slower than below
(1.13 us, 0.88 us and 1.26 us in the CI run of 2026-12-25, commit 0b6052d).

Runs at commit 03538c1, 2026-12-25:

.. list-table::
   :header-rows: 1

   * - Run
     - Result
   * - ``signoff sim benches/mismatch.toml threshold --corner tt --samples 100 --seed 1``
     - sigma 12.48 mV, mean 1.0151 V, 0.9759 V to 1.0423 V
   * - ``make share`` (40 samples at tt, default seed)
     - all devices 9.73 mV; bipolar arrays 8.13, amplifier pair 5.40, mirror 4.77, amplifier
       loads 3.80, reference resistors 2.61, comparator 2.14, divider 1.61, amplifier tail 0.32,
       rest 0.16 mV; root sum of squares 12.11 mV
   * - ``signoff sim signoff/bod.toml loop`` at tt, ss_cold, ff_hot
     - settling constant 0.91 us, 0.78 us, 1.10 us; phase margin 64.4, 55.0, 73.4 degrees
   * - ``signoff sim signoff/bod.toml idd --corner tt``
     - 1.626 uA at 27 C, 1.773 uA at 70 C

Sigma stays above 8 mV. With only four units in branch A, the arrays alone give about 8 mV, as the
estimate of attempt 1 predicts (8.9 mV). The 40-sample draw of all devices at 9.73 mV was a low
one; the 100-sample run and the sum of the shares agree near 12 mV. The design was kept on main,
because it cures vref's rise at a low rail, keeps the loop fastest of the three attempts and
keeps the supply current inside the stretch.
