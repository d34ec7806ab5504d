Loop settling, attempt 2: short branch B units and lead at node a
=================================================================

The aim is a settling constant of the reference's loop (one over 2 pi times its unity-gain
frequency) of 0.5 us or less at every corner.

This is the design on main from commit 03538c1. Commit 7131290 later returned the ready replica's source and sense
pull-up to the first cut's W 2 um, L 40 um, which keeps ready's delay capacitor emptied after a
short interruption. Their gates load the gate line, so the loop on main is slower than below
(1.13 us, 0.88 us and 1.26 us in the CI run of 2026-12-25, commit 0b6052d). Branch B keeps three short mirror units
(W 1 um, L 20 um), because the drain charge of long units on node b costs phase margin, the
amplifier's tail runs at about 4.5 times the bias diode's current, and a 26 um by 26 um cap_cmim on
node a adds phase lead, because the loop senses V(b) - V(a).

.. list-table::
   :header-rows: 1

   * - Run at commit 03538c1, 2026-12-25
     - tt
     - ss_cold
     - ff_hot
   * - ``signoff sim signoff/bod.toml loop``, settling constant
     - 0.91 us
     - 0.78 us
     - 1.10 us
   * - Same runs, phase margin
     - 64.4 deg
     - 55.0 deg
     - 73.4 deg
   * - Same runs, unity-gain frequency
     - 176 kHz
     - 203 kHz
     - 144 kHz

The loop is the fastest of the three attempts and keeps ref_phase_margin, but still settles about
twice as slowly as the row allows. It was kept on main.
