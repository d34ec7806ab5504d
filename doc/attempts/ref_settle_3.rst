Loop settling, attempt 3: twice the amplifier's tail current
============================================================

The aim is a settling constant of the reference's loop (one over 2 pi times its unity-gain
frequency) of 0.5 us or less at every corner.

This trial took attempt 2 and doubled the amplifier's tail (W 9 um), which doubles the amplifier's
transconductance. The netlist is commit 10536c0, reverted by commit ddd312b. The loop bench was
run with the operating-point check that commit d4efd20 adds, which prints V(b) - V(a) and vref at
the point about which the loop is read.

.. list-table::
   :header-rows: 1

   * - Run at commit 10536c0, 2026-12-25
     - tt
     - ss_cold
     - ff_hot
   * - ``signoff sim signoff/bod.toml loop``, settling constant
     - 3.01 us, overdriven
     - 0.51 us
     - 0.67 us
   * - Same runs, phase margin
     - 98.0 deg, overdriven
     - 37.0 deg
     - 60.0 deg
   * - Same runs, V(b) - V(a) and vref at the operating point
     - -11.6 mV, 0.958 V
     - 1.4 mV, 0.662 V
     - 0.7 mV, 0.660 V

At ss_cold the loop reaches 0.51 us, but with 37 degrees of phase margin, below the 45 degrees
of ref_phase_margin. At tt the operating point fell back to a transient that settled in the
reference's overdriven state, and the idd bench at tt (``signoff sim``, same commit) never
released RST_N. The larger tail lets the amplifier pull the gate line low enough to hold node b
out of the pair's input range, the second state that the next step of the design removes. The
supply current at 70 C rose to 2.47 uA. The trial was not kept.

The settling constant needs the amplifier's transconductance over the gate line's capacitance
roughly doubled at ff_hot, with node b's pole moved up by as much to hold the phase margin. That
needs more current in the amplifier and branches than the specification's stretch of 2 uA at
70 C leaves, or a smaller mirror gate, which raises the threshold's sigma. The best figure is
attempt 2's 0.78 us to 1.10 us.
