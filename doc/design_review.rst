Design review
=============

The plan was reviewed by readers who had only the specification, its rows and the plan. Each finding
below names the case that failed on paper, how serious it is, what the design does about it, and the
bench or row that covers it. Rows named here are in ``signoff/bod.limits.toml`` (the specification's)
or in ``signoff/bod.toml`` (the project's own). A row that is still missed is listed in
``signoff/pending`` with its figure.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Hysteresis sized as n Ut ln(alpha) instead of 2 n Ut ln(alpha). With alpha = 2 the width is
       about 79 mV at the rail at 27 C, so the rising threshold can pass the lowest regulated rail
       and the dips and ripple benches start in reset.
     - Serious
     - The cross-coupled loads are 8 against 5 units (alpha 1.6), which gives 25 mV at the
       comparator's input in the kit's moderate inversion. The dips and ripple benches check that
       RST_N is released before their stimulus and void the run if it is not.
     - Rows ``hysteresis``, ``vth_fall`` (20 samples at every corner) and ``vth_rise``; bench
       ``cmp_dc`` prints the comparator's hysteresis at 0 C and 70 C.
   * - 2
     - A class-A second stage driving the 2 pF glitch filter takes 13 us or more to assert.
     - Serious
     - A CMOS inverter ends the comparator, and a CMOS NAND and inverter drive the filter
       resistor.
     - Rows ``brownout_delay`` and ``por_release``; bench ``cmp_delay``.
   * - 3
     - Ready bypassed the glitch filter, so a ramp could release RST_N near 0.8 V while the starved
       reference sat below the tap.
     - Serious
     - Ready is combined with good ahead of the filter and its rise is delayed by a small mirror
       current into a cap_cmim (5.7 us at tt). Ready senses a replica branch that needs about
       200 mV more rail than the core, so it stays low until the core regulates. Note that ready
       low also forces the filter's output low directly, so a falling ready asserts reset without
       the filter delay.
     - Rows ``por_hold``, ``por_release``, ``function_tt``, ``function``, ``ready_fall`` and
       ``ready_delay``.
   * - 4
     - The dips reach about 0.85 V at the monitor's pin, below the plan's headroom point, so ready
       could drop on every dip.
     - Serious
     - Ready falls near 0.67 V of rail at tt in the DC sweep, below the dip floor. At ss_cold it
       falls at 0.804 V, which misses the row by 4 mV and is listed.
     - Rows ``dip_immunity``, ``ripple_shift`` and ``ready_fall``.
   * - 5
     - npn13G2 mismatch is drawn per instance, so one unit against eight gives about 27 mV of
       threshold sigma at the rail.
     - Serious
     - Two arrays of separate instances, 16 units against 128, typed out by ``ip/gen_npn_arrays.py``.
     - Rows ``vth_fall`` and ``hysteresis`` with 20 samples at every corner.
   * - 6
     - The reference's loop settled slower than the tap, so vref was still low when the
       comparator's decision started to count.
     - Serious
     - The amplifier's tail carries 350 nA and the gate line carries a 4.5 pF cap_cmim to the rail;
       ready's rise is delayed.
     - Rows ``ref_startup`` at both ramps, ``por_release`` and ``ref_phase_margin``.
   * - 7
     - At 0.95 V, ss and 0 C, a strong-inversion mirror needs a gate the NMOS amplifier cannot
       reach.
     - Serious
     - The mirror works in moderate inversion (W/L of 1/20 per 50 nA unit).
     - Bench ``bg_dc`` prints the mirror's source-gate voltage at a 0.85 V rail (``vsg085_v``) and
       the rise of vref as the rail falls (``rise_mv``).
   * - 8
     - The CPU time of one CI pass was never summed.
     - Moderate
     - The por bench prints its CPU time per simulated microsecond, and the README records CI's
       wall time and the slowest run.
     - Bench ``por`` (figures ``cpu_s`` and ``cpu_per_us_s``).
   * - 9
     - VBE near 0.52 V lies below the 0.65 V to 0.96 V for which the kit's VBIC card was fitted.
     - Minor
     - None in the circuit. The datasheet will state it.
     - None; documented.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 10
     - After a short interruption (1.2 V to 0 V in 100 ns, 1 us off, back in 10 us) the charge
       left on the filter capacitor and on ready's delay capacitor can release RST_N at a 0.4 V
       rail.
     - Serious
     - The filter's last gate holds its output low while ready is low, with long-L devices that
       still conduct at a 0.3 V rail, so leftover charge on the filter capacitor cannot release
       reset. A PMOS gated by the rail drains ready's delay capacitor while the rail is down.
     - Rows ``interrupt_hold`` (1 us at 0 V, every corner) and ``interrupt_hold_long`` (10 us at
       0 V, tt) on the whole monitor; bench ``flt_interrupt`` on the filter and output alone.
   * - 11
     - A resistor-only state of the Banba core, with both core nodes near 0.3 V, could survive
       start-up under an adverse amplifier offset, and ready would then release reset.
     - Serious
     - Start-up senses the bipolars' own current on node a, and ready senses a replica branch whose
       bipolars carry a copy of the core current, so neither lets go until the bipolars conduct.
     - The DC sweeps of the ``dc`` bench (up, down and up again, 20 samples at every corner)
       pass through the low-rail states. The start-up and por benches with the amplifier's offset
       forced to plus and minus 3 sigma are not built yet and are listed in ``signoff/pending``.
   * - 12
     - The inverter bank had no minimum strength, so the transient rows could pass on a quiet
       rail.
     - Serious
     - Every transient bench prints the bounce at the monitor's pin and the bank's peak current,
       and a row of the project's own holds the bounce to at least 50 mV peak to peak at every
       corner.
     - Rows ``bounce_dips``, ``bounce_brownout``, ``bounce_por``, ``bounce_ripple``,
       ``bounce_idd``, ``bounce_function`` and ``bounce_startup``.
