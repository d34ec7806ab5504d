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
       current into a cap_cmim (4.6 us at tt, 13.7 us at ss_cold and 4.4 us at ff_hot on the bg_dc bench, CI run of 2026-12-25, commit 8cd2e1a). This line first said that ready sensed a replica branch and
       that a falling ready reached RST_N without the filter's delay; both are superseded. Ready
       now compares the filtered vref with node a (case 23) and is high only while the reference
       regulates, and its fall passes a delay of its own: the delay capacitor empties through
       about 3 MOhm, about 0.27 us by hand, longer than a dip (case 27). The filter still holds its
       output low while ready is low.
     - Rows ``por_hold``, ``por_release``, ``function_tt``, ``function``, ``ready_fall``,
       ``ready_delay``, ``ready_margin``, ``low_rail_hold`` and ``dip_immunity``.
   * - 4
     - The dips reach about 0.85 V at the monitor's pin, below the plan's headroom point, so ready
       could drop on every dip.
     - Serious
     - Ready falls at 0.714 V, 0.753 V and 0.652 V of rail at tt, ss_cold and ff_hot on the dc bench's ramp (CI run of 2026-12-25, commit 8cd2e1a),
       under the 0.80 V row, because the amplifier now reads taps at four fifths of nodes a and b
       and the reference regulates down to about 0.83 V at ss_cold (design notes). The dips rows
       hold at every corner in the same run.
     - Rows ``dip_immunity``, ``ripple_shift`` and ``ready_fall``.
   * - 5
     - npn13G2 mismatch is drawn per instance, so one unit against eight gives about 27 mV of
       threshold sigma at the rail.
     - Serious
     - Two arrays of separate instances typed out by ``ip/gen_npn_arrays.py``, first 16 units
       against 128, then 4 against 128 (case 10), and now eight single units against 32 instances
       of Nx=8 (case 41).
     - Rows ``vth_fall``, ``vth_fall_3sigma`` and ``hysteresis`` with 20 samples at every corner.
   * - 6
     - The reference's loop settled slower than the tap, so vref was still low when the
       comparator's decision started to count.
     - Serious
     - The amplifier's tail runs at about 4.5 times its bias diode's current, the mirror gates
       set the loop's dominant pole, and ready's rise is delayed. The loop's speed is case 25.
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
     - Every transient bench prints the CPU seconds of its run (``cpu_s``), and the README records
       CI's wall and CPU time and each bench's share.
     - Figure ``cpu_s`` of every transient bench, and the README's simulation-time table.
   * - 9
     - VBE near 0.52 V lies below the 0.65 V to 0.96 V for which the kit's VBIC card was fitted.
     - Minor
     - None in the circuit. The datasheet will state it.
     - None; documented.

Second review of the plan
-------------------------

The cases of this review are lettered, because its numbers repeated those of the first.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - A
     - After a short interruption (1.2 V to 0 V in 100 ns, 1 us off, back in 10 us) the charge
       left on the filter capacitor and on ready's delay capacitor can release RST_N at a 0.4 V
       rail.
     - Serious
     - The filter's last gate holds its output low while ready is low, with long-L devices that
       still conduct at a 0.3 V rail, so leftover charge on the filter capacitor cannot release
       reset. A PMOS gated by the rail drains ready's delay capacitor while the rail is down.
     - Rows ``interrupt_hold`` (1 us at 0 V, every corner) and ``interrupt_hold_long`` (10 us at
       0 V, tt), read at the end of the function bench; bench ``flt_interrupt`` on the filter and
       output alone.
   * - B
     - A resistor-only state of the Banba core, with both core nodes near 0.3 V, could survive
       start-up under an adverse amplifier offset, and ready would then release reset.
     - Serious
     - Start-up senses the bipolars' own current on node a, and ready senses a replica branch whose
       bipolars carry a copy of the core current, so neither lets go until the bipolars conduct.
     - The power-up ramps of the por and function benches, and runs with the amplifier's offset
       forced to plus and minus 3 sigma of its devices' threshold mismatch (2.9 mV, the pair's and
       the loads' sigma from the kit's coefficients taken at full weight), set on the input device
       on node b through the kit's own PSP instance parameter delvto: row ``startup_offset`` on the
       bg_startup bench at both ramps and every corner (100 us met, 1.9 mV to 3.9 mV; 10 us missed, 19.4 mV to 49.0 mV,
       listed) and row ``por_hold_offset`` on the por bench at tt (1.1 mV at both offsets), CI run of 2026-12-25, commit 8cd2e1a.
   * - C
     - The inverter bank had no minimum strength, so the transient rows could pass on a quiet
       rail.
     - Serious
     - Every transient bench prints the bounce at the monitor's pin and the bank's peak current,
       and a row of the project's own holds the bounce to at least 50 mV peak to peak at every
       corner.
     - Rows ``bounce_dips``, ``bounce_brownout``, ``bounce_por``, ``bounce_ripple``,
       ``bounce_idd`` and ``bounce_function``.

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 10
     - The reference amplifier's 32 um2 input pair gives about 10 mV of threshold sigma at the
       rail, so mean plus 3 sigma at ss_cold nears the window's edge.
     - Serious
     - Each device group's share of the sigma was measured with ``benches/mismatch_share.py``,
       which turns mismatch off (``mm_ok=0``) on every kit device outside one group (design
       notes). The amplifier pair is now W 4 um, L 16 um behind a bipolar ratio of 32, which cuts
       its gain onto vref, and branches A and R take six units of W 1 um, L 40 um each. Sigma fell
       from near 16 mV to 11.2 mV to 11.9 mV (``make mismatch``, 200 samples a corner,
       commit 0b6052d). Three attempts did not reach the 8 mV aim
       of case 30; the best gave 9.7 mV.
     - Row ``vth_fall_3sigma`` (20 samples) at every corner; ``make mismatch`` and its 200 samples
       a corner in the README; ``threshold_sigma`` in ``signoff/pending``.
   * - 11
     - With mismatch, RST_N rises between 0.56 V and 0.64 V of rail in the DC sweep at ff_hot,
       where ready is up but vref lies below the tap.
     - Serious
     - Ready compares the filtered vref with node a, so it is high only while the reference
       regulates, and the reference now regulates down to about 0.83 V at ss_cold. A row of the
       project's own holds RST_N below 0.1 V from 5 mV under each threshold down to 0.4 V on the dc
       bench's ramp, and reads every release.
     - Rows ``low_rail_hold`` and ``ready_margin``, 20 samples at every corner (RST_N at most 6.7 mV, 1.7 mV and 7.9 mV at tt, ss_cold and ff_hot; vref at
       least 111 mV, 128 mV and 76 mV above the tap where ready switches; CI run of 2026-12-25, commit 8cd2e1a), with known-answer tests of a second
       release, of a release 3 mV below the rising threshold and of RST_N's own edge.
   * - 12
     - The start-up kick drives vref towards the rail at the end of a 10 us ramp, and a second,
       overdriven DC state exists.
     - Serious
     - The kick is bounded: start sits at a VBE, so the kick's current hardly moves with the rail,
       and it returns through a short replica of a mirror unit that stops the gate line near the
       mirror's nominal source-gate voltage; it is released once four copies of branch A's bipolar
       unit outrun start's pull-up, near 70 % of the core current, with no latch. Followers charge
       node a's capacitor and node c's array meanwhile, so the amplifier helps the kick. The
       overdrive bench starts the reference with its loads from the overdriven state (gate line at
       ground, node b at the rail)
       and reads vref 20 us later against its settled value; the state does not hold at any corner.
     - Row ``overdrive_recovery`` at every corner (2.94 mV, 0.66 mV and under 0.01 mV at tt, ss_cold and ff_hot; CI run of 2026-12-25, commit 8cd2e1a). Row ``ref_startup``:
       the 100 us ramp is met at every corner (3.0 mV, 3.5 mV and 2.0 mV), the 10 us ramp is not (41.2 mV, 107.7 mV and 25.2 mV, listed
       in ``signoff/pending`` with its analysis and attempts).
   * - 13
     - A dead monitor (reference never started, comparator stuck high) passed the dips bench with
       0 trips, and the ripple bench never checked that its second run carried the ripple.
     - Serious
     - After the 100th dip the dips bench ramps to 0.95 V in 1 us and counts the assertions
       within 5 us of the falling crossing. The ripple bench prints the peak-to-peak of the
       rippled rail less the clean one at the monitor's pin before the trip.
     - Rows ``dips_final_assert`` (exactly one) and ``ripple_present`` (90 mV or more) at every
       corner; known-answer tests ``test_dips_dead_monitor_has_no_final_assert`` and
       ``test_ripple_absent_from_the_rippled_run``.
   * - 14
     - At ff_hot the DC sweeps inside the transient benches stopped at the rising threshold and
       the ripple bench's operating point failed, so those benches printed nothing there.
     - Serious
     - The transient benches find their thresholds on a slow ramp of the rail with the bank
       stopped, which has no trip point to jump, and every operating point starts from nodesets
       on the rail, vref, good, ready and RST_N.
     - Every row at every corner in CI. The dc bench no longer sweeps in DC: it ramps the rail in
       time, so no trip point is solved afresh (design notes).
   * - 15
     - CI took about 88 minutes on 8 cores, so it could not land within 120 minutes on 2 cores.
     - Moderate
     - The bank runs at 6.25 MHz, the interruption rides on the function bench and the
       reference's start-up on the por bench, the windows are as short as the figures allow, and
       the DC sweep steps finely only near the levels.
     - CI's wall time and each bench's CPU time in the README. The dc bench's first slow ramp took
       CI to 38.7 minutes of wall time and 220 minutes of CPU; with its fast ramp and slow windows
       CI took 26.8 minutes and 136 CPU minutes (CI run of 2026-12-25, commit 2178fd3).
   * - 16
     - The comparator's latch kicks back into vref through the input pair's gate-drain
       capacitance.
     - Risk at layout
     - vref now reaches the comparator through an rhigh of about 1.39 MOhm into a cap_cmim equal to
       the tap's, so the kickback lands on that filter's capacitor rather than on vref, as on the
       tap. The kickback of the drawn core is still to be run.
     - The dc and ripple rows on the schematic (CI run of 2026-12-25, commit 8cd2e1a); the drawn core's runs are listed under
       ``layout`` in ``signoff/pending``.
   * - 17
     - vref carried 26 to 37 mV of the bank's bounce, and no row compared the threshold under the
       bank with the threshold on a quiet rail.
     - Serious
     - A row of the project's own compares the ripple bench's clean trip level with the same ramp
       with the bank stopped. vref reaches the comparator through an RC matched to the tap's, and
       ready reads a tap of vref filtered with the same time constant, so the bank's bounce reaches
       both inputs alike. vref itself still carries about 21 mV peak to peak at tt before the
       filter (por bench, ``vref_pp_mv``, CI run of 2026-12-25, commit 8cd2e1a).
     - Row ``bank_shift`` (within 15 mV) at every corner; the por bench prints vref's
       peak-to-peak at the bank's clock once settled (``vref_pp_mv``).

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 18
     - A replica on the mirror's gate line cannot see the amplifier's floor at ss_cold, so ready
       stays high while vref meets the tap.
     - Serious
     - Ready no longer looks at the gate line: it compares the filtered vref with node a, and vref
       is the mirror's current times R3, so ready falls when the mirror loses its current for any
       reason, the amplifier's floor included. ``ready_regulation`` is off the pending list.
     - Rows ``ready_fall``, ``ready_margin`` and ``low_rail_hold`` at every corner, 20 samples
       where mismatch matters (CI run of 2026-12-25, commit 8cd2e1a).
   * - 19
     - Shorter decks alone cannot bring the transients under 240 CPU minutes at the first cut's
       cost per point.
     - Serious
     - The bank's clock went from 50 MHz to 6.25 MHz, which cut the time points of a 2 us window
       from 11,609 to 5,366 with the bounce unchanged. A 4.17 MHz clock, which cut the function
       bench at tt from 568 s to 393 s, was taken out again (design notes). Fewer unit bipolars were not used, because
       2 against 16 units would break the threshold's mismatch budget.
     - Each bench's CPU time and the sum in the README.
   * - 20
     - Larger amplifier inputs load nodes a and b and cut the loop's phase margin.
     - Serious
     - The loop was compensated again with the new devices. The gate line's cap_cmim is gone,
       so the mirror gates alone set the dominant pole, and a 26 um by 26 um cap_cmim on node a
       adds lead, because the loop senses V(b) - V(a). Branch B keeps short mirror units to hold
       node b's capacitance down. The loop bench fails where its operating point does not
       regulate (V(b) - V(a) beyond 5 mV), because a failed operating point falls back to a
       transient that can settle in the overdriven state.
     - Row ``ref_phase_margin`` at every corner (63.5, 51.0 and 70.7 degrees at tt, ss_cold and
       ff_hot with the amplifier on taps and two spare mirror units on the gate line, CI run of
       2026-12-25, commit 8cd2e1a), with known-answer tests of the operating-point check. The check
       caught a part-started operating point at ss_cold in the CI run at commit 7c16657, whose
       stronger start-up kick was then reverted (design notes).
   * - 21
     - A 3 sigma row estimated from 20 samples flips with the draw.
     - Moderate
     - The 3 sigma row stays in CI with 20 samples, and ``make mismatch`` draws 200 samples a
       corner outside CI on the threshold bench. With the design on main the 20 samples give mean
       plus and minus 3 sigma inside the window at every corner, with the closest at 1.048 V at
       ss_cold (``signoff sim`` of ``dc``, 2026-12-25, commit 03538c1). The aim of systematic spread
       plus 4 sigma inside 45 mV is not met (case 30).
     - Row ``vth_fall_3sigma`` at every corner; the 200-sample runs in the README.
   * - 22
     - The start-up error compared vref with its value only a few microseconds after the ramp,
       so a slow settling could read small.
     - Moderate
     - The por bench takes the settled value 20 us after the ramp's end, and averages both values
       over two whole periods of the bank's clock.
     - Row ``ref_startup`` at both ramps and every corner.

Review of the revised low-supply plan and of the benches
--------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 25
     - Start-up can't settle to 5 mV within the 10 us ramp at the first cut's loop speed, which
       needs a settling constant of 0.5 us or less at ss_cold.
     - Serious
     - Three recorded attempts did not reach 0.5 us. The design on main settles with 1.30 us at
       tt, 1.09 us at ss_cold and 1.37 us at ff_hot (CI run of 2026-12-25, commit 8cd2e1a), and
       the best attempt with 0.78 us to 1.10 us. The 10 us ramp's start-up error has three
       attempts of its own (``Start-up, attempt 1`` to ``3``). Doubling the amplifier's tail reached 0.51 us
       at ss_cold, but with 37 degrees of phase margin and an overdriven operating point at tt.
       The loop bench prints the settling constant, one over 2 pi times the unity-gain
       frequency.
     - Row ``ref_settle`` (0.5 us or less) at every corner, missed and listed in
       ``signoff/pending`` with its best figure; row ``ref_startup`` at both ramps.
   * - 26
     - 240 CPU minutes on a 2-core machine fill CI's 120 minutes exactly, and the runs still to come
       (the extracted core, the overdriven start, the model, a layout fault) add about 120 CPU
       minutes to the 220 of the CI run of 2026-12-25.
     - Serious
     - The benches are budgeted at 170 CPU minutes. The dc bench finds its four levels on a fast
       ramp and runs slowly only in windows around them, with steps of up to 0.25 us, which took its
       63 runs from 5,585 s to 1,699 CPU seconds (design notes). Planted circuit faults aim at rows
       of one run at tt.
     - CI's wall and CPU time and each bench's CPU time in the README: 32.3 minutes and 170 CPU
       minutes (CI run of 2026-12-25, commit 8cd2e1a), at the budget with nothing to spare.
       ``cpu_time`` stays in ``signoff/pending``, because the longest transient runs take 6 to
       9 CPU minutes.
   * - 28
     - A fresh draw of 20 samples gave a falling-threshold sigma of 20 mV, so the threshold's
       sigma lies near 16 mV rather than CI's 12 mV.
     - Serious
     - Sigma was measured by device group (case 10). Of the first cut's 16 mV (40 samples at tt),
       the amplifier pair gave 12.9 mV, the mirror 9.6 mV, the bipolar arrays 6.5 mV and the
       amplifier's loads 6.4 mV. The design on main gives 11.2 mV to 11.9 mV over 200 samples a corner
       (``make mismatch``, commit 0b6052d).
     - Row ``vth_fall_3sigma`` at every corner; ``make mismatch`` in the README; share table in the
       design notes.
   * - 29
     - The por bench at ff_hot with a 1 us ramp stopped on 'timestep too small' in branch A's
       bipolars, and only the dc bench ran a stopped run again, so any deck could lose its figures
       at a new corner, sample or layout.
     - Serious
     - Every transient bench runs through ``benches/run_bench.py``: a run that stops or ends short
       of an analysis's stop time runs again whole with the next integration setting, and the bench
       prints its attempts. The stops sit where npn13G2 switches on at large steps, as the kit's
       issue tracker reports (design notes).
     - Every row at every corner in CI, with ``attempts`` printed by every bench; the por bench at
       ff_hot with a 1 us ramp finished on its second attempt (``signoff sim``, 2026-12-25, outside
       CI); known-answer tests of the retry with a stand-in for ngspice.
   * - 31
     - A faster ramp reads ready's fall lower (0.795 V at 2 mV/us against 0.807 V at 0.4 mV/us at
       ss_cold), so speeding up the dc bench could meet the 0.80 V row with no change in the
       circuit.
     - Serious
     - Ready's levels are read in windows at 0.05 mV/us. On the nominal decks, halving the rate from
       0.1 mV/us moved them by 0.6 mV to 1.9 mV, so they lie within about 2 mV of their level at
       zero rate (design notes). A level read where the rail moved fast fails the run or widens
       its window.
     - Rows ``ready_fall`` and ``ready_margin`` at every corner; the two-rate table in the design
       notes; known-answer tests of the windows.
   * - 30
     - With 13 mV of systematic spread, the aim of case 21 needs sigma of 8 mV or less.
     - Serious
     - Not met after three recorded attempts, whose figures are in their own pages (``Threshold
       sigma, attempt 1`` to ``3``): 9.7 mV with three times the current, 12.5 mV for the design
       kept on main (11.2 mV to 11.9 mV over 200 samples a corner) and 10.9 mV with twice the
       bipolar units. The systematic spread stays inside 15 mV: the dc bench without mismatch at
       the crossings of the ranges gives 1.0052 V to 1.0292 V against 1.0158 V at tt
       (``make crossings``, 2026-12-25). The bipolar arrays alone give about 8 mV
       with 4 against 128 units, and more units cost CPU time in every whole-monitor bench that
       the 170 CPU minutes of CI do not leave.
     - ``threshold_sigma`` in ``signoff/pending`` with the best figure; ``make mismatch``.
   * - 35
     - 200 samples of the dc bench a corner would take near 15 CPU hours.
     - Moderate
     - ``make mismatch`` runs the threshold bench, a single slow fall of the rail through the
       divider into the whole monitor, read at the comparator's output. Without mismatch it gives
       1.0159 V at tt against the dc bench's 1.0158 V, within the 2 mV asked, and its 600 runs
       took 3,727 CPU seconds (commit 0b6052d).
     - The agreement and the 200-sample runs' CPU time in the README.

Review of the revised ready and start-up
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 23
     - With trips of 50 mV and 30 mV on vref less node a, ready at ss_cold would sit within 2.5
       sigma of the regulated margin, so some samples would never raise ready.
     - Serious
     - After the resizing the regulated margin is only 43 mV to 46 mV at ss_cold (155 mV at
       ff_hot), so the trips were set from it: a weak-inversion offset of n Ut ln(12/5), which grows
       with temperature, less 0.034 of node a's VBE from a lower tap, which shrinks with it. Ready
       rises with vref near 6 mV above node a at ss_cold and near 11 mV at ff_hot (dc bench). Ready
       reads vref's tap through the same time constant as the tap's filter.
     - Rows ``ready_margin``, ``low_rail_hold`` and ``ready_headroom_3sigma``, 20 samples at every
       corner (CI run of 2026-12-25, commit 8cd2e1a).
   * - 24
     - Ready can't see an overdriven reference (node b above 1 V, gate line low, vref high).
     - Serious
     - The state is shown not to hold: the overdrive bench starts the reference with its loads
       from it and the loop brings vref back. Node b is not clamped, and no second sensor was
       added, because the state does not last.
     - Row ``overdrive_recovery`` (5 mV, 20 us after the start, every corner; 2.94 mV, 0.66 mV and under 0.01 mV at tt, ss_cold and ff_hot; CI run of 2026-12-25, commit 8cd2e1a); the run
       fails outright if node b is more than 5 mV from node a at 40 us.
   * - 27
     - Ready's fall reached RST_N without the glitch filter.
     - Serious
     - Ready's falling edge now passes a delay of its own: the delay capacitor empties through
       about 3 MOhm, about 0.27 us by hand, so a glitch of the ready comparator shorter than a dip
       leaves ready high. The output's default pull-down still holds RST_N at a low rail.
     - Rows ``dip_immunity`` and ``dips_final_assert`` at every corner (CI run of 2026-12-25, commit 8cd2e1a); the extracted core
       comes with the drawn core.
   * - 32
     - Ready's rising rail can't show a sample whose regulated margin is close to its rising trip.
     - Serious
     - A row of the project's own holds vref less node a at the corner's rail, less the same
       where ready rises on the dc bench, to 10 mV or more at mean less 3 sigma.
     - Row ``ready_headroom_3sigma`` at every corner, 20 samples (mean less 3 sigma 62.3 mV, 23.3 mV and 131.0 mV at tt, ss_cold and ff_hot; CI run of 2026-12-25, commit 8cd2e1a), with a known-answer
       test of the figure and a test that a sweep without node a fails.

Review of the landed design
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 41
     - Over 200 samples, mean less 3 sigma fell to 0.9744 V at ff_hot.
     - Serious
     - Branch A is eight units against 32 instances of Nx=8, and node c is charged during the kick.
     - Row ``threshold_3sigma`` of ``make mismatch``, met at commit 44611ff.
   * - 51
     - A 10 us rise that stops between the thresholds released RST_N at tt and ss_cold, and a fast
       return after an interruption lifted RST_N above 0.1 V.
     - Moderate
     - The README narrows both claims.
     - Decks outside signoff on commit 44611ff.
