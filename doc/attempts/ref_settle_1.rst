Loop settling, attempt 1: more current in the branches
======================================================

The aim is a settling constant of the reference's loop (one over 2 pi times its unity-gain
frequency) of 0.5 us or less at every corner.

This trial is the same netlist as the first attempt at the threshold's sigma (commit 0e6bc19,
reverted by commit 3047c98): three times the mirror current, larger amplifier devices and a
44 um by 44 um cap_cmim on node a.

.. list-table::
   :header-rows: 1

   * - Run at commit 0e6bc19, 2026-12-25
     - tt
     - ss_cold
     - ff_hot
   * - ``signoff sim signoff/bod.toml loop``, settling constant
     - 1.90 us
     - 1.94 us
     - 2.24 us
   * - Same runs, phase margin
     - 59.9 deg
     - 59.8 deg
     - 65.9 deg

The loop is slower than the first cut's (0.97 us to 1.12 us). The unity-gain frequency goes as
the amplifier's transconductance over the gate line's capacitance, and this trial tripled the
mirror's gate area while the amplifier's tail current fell. The trial was not kept.
