Design notes
============

Each entry is a failure met while the first cut was designed, with its cause and the fix. Figures
are from schematic simulations at the corner named.

Reference
---------

Stuck at high current
   The reference settled with the mirror gate at 0.17 V and node b at 1.10 V. The amplifier's load
   could carry only half the tail at a large source-gate voltage, so the input pair left saturation.
   The load is now sized for the whole tail.

Relaxation oscillation
   The loop oscillated with a period of 11.5 us and 9 degrees of phase margin, because its
   crossover at 475 kHz sat above poles at 0.3 to 1 MHz (node b with the amplifier's input gate,
   and the amplifier's load node). A 4.5 pF cap_cmim from the gate line to the rail and a smaller
   amplifier load give 55 to 71 degrees. The resized reference drops that capacitor (``Loop
   slower than 0.5 us``).

Start-up overshoot
   The first kick device (W 0.5 um, L 1 um) pulled the gate line to 0.07 V and vref overshot to
   1.12 V. The kick is now W 0.15 um, L 4 um. Returning the kick to vref or to node a instead made
   start-up take 22 us and was dropped.

Temperature drift
   vref drifted by 25 mV over 0 to 70 C with R2/R1 of 13.5, which is too PTAT. R1 is now 292 um
   and R3 1758 um (R2/R1 near 9.6), which gives 1.1 mV at tt.

Ready rising at half a volt
   The first ready sensed the bipolars against a pull-up gated by vref. In the rail's DC sweep at
   tt, ready rose at 0.51 V, where vref (0.27 V) sat below the tap, so RST_N rose with the rail
   between 0.53 V and 0.63 V. A pull-up copied from the core current fixed the level at tt but not
   across corners, because the bipolar share of the current moves with temperature.

Ready from a headroom replica
   Ready now senses a replica branch: a 50 nA copy of the core current flows through about 200 mV
   of rhigh into three npn13G2 units, so it runs out of headroom before the core does as the rail
   falls. Four units mirror the replica against a pull-up equal to it, and a PMOS switch adds 40 mV
   of headroom while ready is low, for hysteresis. A first replica of 12.5 nA through 19 MOhm took
   about 40 us to charge the resistor's own capacitance, so ready rose 60 us late. The replica
   now carries 50 nA through 4.8 MOhm and is ready within 2 us of the core.

Leaky discharge devices at ff_hot
   At ff and 70 C the two NMOS that discharge ready's delay capacitor (W 0.15 um, L 2 um, gates near
   40 mV) leaked 14.6 nA together, as much as the charging current, so ready fell above a 1.2 V rail
   in the DC sweep. They are now L = 10 um.

Start-up stuck in partial states
   The DC sweeps found states with vref near 0.35 V at a 1.2 V rail. Part of them were numerical:
   the npn13G2 internal nodes of 144 cut-off units made the matrix singular, and the solver settled
   with nanoamperes of base current at a few millivolts of VBE. ``rshunt=1e12`` in the sign-off
   configuration removes those. The rest were real: the start node's pull-down (an NMOS gated by
   vref in series with four npn13G2 on node a) conducted through a low-threshold NMOS at vref near
   0.35 V. The NMOS is W 0.5 um, L 2 um and the pull-up gated by vref is W 0.15 um, L 80 um, which
   leaves no stuck state at any corner in the DC sweeps.

Start-up oscillation at ss_cold
   With the first kick device (W 0.15 um, L 4 um) the reference relaxed at ss_cold: the kick drove
   vref to 1.3 V, the loop overshot on the way back below the start level, and the kick fired again
   every 4 us. The kick is now L = 8 um. It still drives vref to about 1.26 V at the end of a 10 us
   ramp, because the 4.5 pF compensation capacitor ties the gate line to the rail, so the
   ``ref_startup`` row at 10 us is missed. The kick has since been redesigned (``Kick that grows
   with the rail`` and ``Start-up on the 10 us ramp``).

Ready's delay
   The first delay (10 nA into 180 fF) held ready back by 19 us at tt and 34 us at ss_cold. The delay
   capacitor is now the smallest cap_cmim (74 fF) with 17 nA, for 5.7 us at tt, 8.4 us at ss_cold and
   4.7 us at ff_hot (``bg_dc`` bench).

vref rises as the rail falls at ss_cold
   At ss_cold vref peaked 21 mV above its settled value near a 0.85 V rail (``bg_dc`` bench,
   ``rise_mv``). The amplifier's input pair (W 8 um, L 4 um) put its tail near 0.31 V, and at
   ss_cold its diode-side device reached the triode region first as the rail fell, which held
   node b 3.6 mV above node a, multiplied by about R3/R1 at vref. The pair is now W 4 um, L 16 um,
   which lowers the tail, and the loads (W 2 um, L 8 um) sit below the mirror's source-gate
   voltage, so the output side leaves saturation first and vref sags rather than rises. The rise is
   0 mV at tt and ff_hot and 0.34 mV at ss_cold (``signoff sim`` of ``bg_dc``, 2026-12-25, commit
   03538c1).

Where the threshold's sigma comes from
   ``benches/mismatch_share.py`` (``make share``) copies the project once for each device group,
   puts ``mm_ok=0`` on every kit device outside the group, and runs the threshold bench with the
   same 40 samples at tt in each copy. The sigma of each copy's falling threshold is that group's
   share. The shares add in squares only roughly, because 40 samples give each sigma to about
   11 %.

   .. list-table::
      :header-rows: 1

      * - Group
        - First cut, f932545 (mV)
        - Resized, 03538c1 (mV)
        - Taps at four fifths, 65644a3 (mV)
        - Eight against 32 instances, 44611ff (mV)
      * - All devices
        - 15.97
        - 9.73
        - 13.29
        - 11.77
      * - Amplifier pair
        - 12.91
        - 5.40
        - 6.73
        - 6.96
      * - Mirror
        - 9.64
        - 4.77
        - 4.76
        - 4.82
      * - Bipolar arrays
        - 6.48
        - 8.13
        - 8.17
        - 7.32
      * - Amplifier loads
        - 6.38
        - 3.80
        - 4.43
        - 4.60
      * - Reference resistors
        - 3.12
        - 2.61
        - 5.41
        - 5.33
      * - Comparator
        - 2.15
        - 2.14
        - 2.14
        - 2.15
      * - Divider
        - 1.62
        - 1.61
        - 1.61
        - 1.62
      * - Amplifier tail and bias
        - 0.67
        - 0.32
        - 0.34
        - 0.35
      * - Rest
        - 0.14
        - 0.16
        - 0.13
        - 0.13
      * - Root sum of squares
        - 18.97
        - 12.11
        - 13.82
        - 13.50

   The first two columns are from ``make share`` on 2026-12-25 and the last two from the same
   script on 2026-12-26. The second column's 9.73 mV for all devices was a low draw: 100 samples
   with seed 1 gave 12.48 mV, close to the sum of the shares. Once the amplifier read taps at four
   fifths of nodes a and b, the reference resistors' share doubled, because the ratio of each tap
   is drawn with the resistors (the kit's 5 % um on rhigh's sheet resistance gives about 0.42 % for
   the top segment of W 0.5 um against 0.21 % below it), and an error in either ratio acts as an
   offset at the amplifier's input. Widening the top segments to W 0.75 um or 1 um would cut that
   by a quarter to a third, but cost 6 to 8 degrees of phase margin at ss_cold and worsened the
   start-up on the 10 us ramp at tt (61 mV and 76 mV, ``bg_startup``, decks outside signoff on the
   netlist of commit 44611ff, 2026-12-26), so it was not taken.

Threshold sigma above 8 mV (open)
   The first cut's threshold had a sigma near 16 mV, mostly from the amplifier's offset, which the
   core multiplied by R3/R1 onto vref, and from the mirror running near weak inversion. A larger
   bipolar ratio raises ΔVBE to 89.6 mV and lowers that gain, and branches A and R take six units
   of W 1 um, L 40 um. That took sigma to 12.5 mV (100 samples at tt), but the four units of branch
   A then gave about 8 mV alone, because the kit draws 10 % of emitter area an instance, and the
   amplifier's taps at four fifths later raised sigma to 13.9 mV to 14.7 mV (``make mismatch`` on
   commit 65644a3). Branch A is now eight single units against 32 instances of Nx=8 in branch B,
   which gives 13.5 mV to 13.7 mV (``Threshold spread, attempt 2``). Each earlier attempt at 8 mV
   has its own page (``Threshold sigma, attempt 1`` to ``3``), and the aim stays listed in
   ``signoff/pending``.

Ready held high after a short interruption
   With the resized reference a first run of the whole sign-off (2026-12-25, commit 71293ff) missed
   interrupt_hold at ss_cold (0.814 V) and the function rows at tt (0.522 V). After the 1 us
   interruption RST_N followed the rail up from about 0.4 V to 0.8 V. Ready's delay capacitor is
   emptied through a PMOS gated by the rail only down to about its threshold, and it held 0.27 V to
   0.40 V, which the ready inverter reads as high at a rail of 0.3 V to 0.8 V. In the first cut the
   gate line, coming back from below ground as the rail returns, lifted sense through XMP1's gate
   capacitance, and sense then emptied the capacitor fully. The resizing had shrunk XMP1 and the
   replica's source XMH to W 1 um, L 29 um (80 um2 to 29 um2 of gate), which lost that path. Back at
   the first cut's W 2 um, L 40 um they hold RST_N at 2 mV or less after the interruption at every
   corner (``signoff sim`` of ``por`` and ``function``, 2026-12-25). At the resized mirror current
   that makes the replica about 70 nA, so ready falls at 0.835 V, 0.886 V and 0.766 V at tt, ss_cold
   and ff_hot (``signoff sim`` of ``dc``, 2026-12-25), above the 0.80 V row at tt and ss_cold, while
   the dips, brownout and ripple rows still hold at tt and ss_cold (``signoff sim``, 2026-12-25).
   W 2 um, L 58 um for both (48 nA, with more gate than the first cut) met the row (0.672 V,
   0.745 V, 0.615 V), but ready then rose with vref below the tap even without mismatch, and the
   por bench's 100 us ramp at ff_hot released RST_N at a 0.75 V rail (CI run of 2026-12-25, commit
   3fb5af2). The specification's por rows come first, so W 2 um, L 40 um stays and ready_fall is
   listed. The hold after an interruption rested on coupling, not on a device sized for it; the
   redesigned ready empties the capacitor by its own means (``Ready after a short interruption,
   without the replica``).

Long runs after a short search
   The same run spent 2,024 CPU seconds on the por bench's 100 us ramp at ss_cold, because its
   threshold search stopped on a time step at 157 us (trapezoidal) and at 21 us (Gear), and each
   time the deck went on to run the whole ramp (600 s to 700 s) before the runner could start the
   next attempt. The function bench at tt lost about 450 s the same way. The search, and the ripple
   bench's first two runs, now end the deck as soon as they stop short.

Loop read about an overdriven point
   With the amplifier's tail doubled, the loop bench's operating point at tt failed gmin and source
   stepping and fell back to a transient, which settled with vref at 0.958 V and node b 11.6 mV
   below node a. The bench printed 98 degrees of phase margin about that point. The bench now
   writes V(b) - V(a) and vref at its operating point, and the measurement fails where V(b) - V(a)
   is beyond 5 mV. Nodesets of 0.56 V on nodes a and b were tried to steer the point and made
   ss_cold fail outright, so they were not kept. On the design on main the point regulates at every
   corner (-0.5 mV to -1.1 mV).

Loop slower than 0.5 us (open)
   The gate line's 4.5 pF cap_cmim of the first cut is gone, so the mirror gates alone set the
   dominant pole, and a 26 um by 26 um cap_cmim on node a adds lead. The loop settles with a
   constant of 0.91 us, 0.78 us and 1.10 us at tt, ss_cold and ff_hot, with 64, 55 and 73 degrees
   of phase margin (``signoff sim`` of ``loop``, 2026-12-25, commit d4efd20). With the ready
   replica's source and sense pull-up back at W 2 um, L 40 um (``Ready held high after a short
   interruption``) their gates load the gate line, and the constants are 1.13 us, 0.88 us and
   1.26 us with 70.6, 58.7 and 75.6 degrees (CI run of 2026-12-25, commit 0b6052d). The unity-gain
   frequency goes as the amplifier's transconductance over the gate line's capacitance. More tail
   current brings back the overdriven state and costs phase margin at node b, and a smaller
   mirror raises the threshold's sigma, so the row stays missed after three attempts
   (``Loop settling, attempt 1`` to ``3``). With the amplifier on taps at four fifths, its tail at
   six times the bias diode and two spare mirror units on the gate line in place of the replica's
   gates, the constants are 1.30 us, 1.09 us and 1.37 us with 63.5, 51.0 and 70.7 degrees (CI run of
   2026-12-25, commit 8cd2e1a); one and a half times that tail left 39 degrees at ss_cold
   (``signoff sim`` of ``loop``, 2026-12-25, uncommitted copy).

Ready's falling level at ss_cold and ff_hot
   The replica tracks VBE, while the vref branch needs vref plus the mirror's saturation voltage
   whatever the temperature. In the CI run of 2026-12-24 ready falls at 0.813 V at ss_cold, above
   the 0.80 V row, and at 0.571 V at ff_hot, where vref has already fallen below the tap, so the DC
   sweep at ff_hot without mismatch shows RST_N high between 0.57 V and 0.64 V. With the resized
   reference (commit 03538c1) ready falls at 0.705 V, 0.771 V and 0.648 V at tt, ss_cold and
   ff_hot, which meets the row, but RST_N still rises at a low rail in 12 to 16 samples of 20 at
   each corner (``signoff sim`` of ``dc``, 2026-12-25). Ready now compares the filtered vref with
   node a (``Ready's window at ss_cold``), and falls at 0.714 V, 0.753 V and 0.652 V with RST_N
   held at every sample (CI run of 2026-12-25, commit 8cd2e1a).

Regulation ended near 0.9 V at ss_cold
   After the resizing (four units in branch A) the amplifier's input pair sat on nodes a and b near
   0.61 V at ss_cold, its tail near 0.30 V, and its output could not pull the gate line below about
   0.32 V, so the mirror lost its current below a 0.9 V rail: vref was 13 mV low at 0.90 V and 56 mV
   low at 0.85 V, and vref less node a, 43 mV when regulated, fell through 30 mV at 0.90 V. A ready
   from vref against node a would then have fallen far above the 0.80 V row. The pair now reads
   taps of R2A and R2B at four fifths of nodes a and b, which lowers its tail by about 0.12 V, and
   the loop regulates down to about 0.83 V at ss_cold. The taps take a fifth of the amplifier's
   gain and multiply its offset by 1.25 at vref, so the tail is six times the bias diode instead of
   4.5. A pair of W 5.5 um, L 22 um with larger loads, to win the offset back, left 32 degrees of
   phase margin at ss_cold and was dropped. The threshold's sigma with the taps is 13.9 mV at tt
   (40 samples of the threshold bench, seed 1, on the reference before ready's redesign, ``signoff
   sim``, 2026-12-25), against 12.5 mV over 100 samples before (``Threshold sigma above 8 mV``).
   All figures in this entry before the fix come from decks outside signoff on designs that were
   not committed.

vref rose near 0.8 V with the larger tail
   With the tail at six times the bias diode and the loads still W 2 um, L 8 um, vref rose 5 mV as
   the rail fell to 0.80 V at ss_cold, because the loads then carried more than the mirror's
   source-gate voltage allows and the diode side of the pair left saturation first (``vref rises as
   the rail falls at ss_cold``). The loads are W 2.7 um, L 8 um, in proportion to the tail; the
   bg_dc bench's rise is 0 mV at tt and ff_hot and 0.38 mV at ss_cold (``signoff sim`` of
   ``bg_dc``, 2026-12-25, commit 0d6e145).

Ready's window at ss_cold
   With four units in branch A, node a sits 36 mV higher than with sixteen, and vref less node a is
   only 43 mV to 46 mV when regulated at ss_cold (155 mV at ff_hot). Trips of 30 mV and 50 mV, as
   planned for the first cut's reference, would leave many samples at ss_cold in reset. The trips
   now scale with temperature: the comparator's pair of weak-inversion units (5 and, with
   hysteresis, 6 against 12) gives an offset of n Ut ln(ratio), and its node-a side reads a lower
   tap of R2A (0.766 against the vref tap's 0.8), which takes 0.034 of a VBE off and so falls with
   temperature. A first cut with 5 and 6 against 6 units on the amplifier's own tap met the margin
   at ss_cold but at ff_hot let vref fall to 7 mV above the tap where ready fell, and released RST_N
   at 0.58 V in one sample of 20 (``signoff sim`` of ``dc`` with 20 samples, 2026-12-25, design
   not committed). On commit 0d6e145, 20 samples a corner give vref less node a at the corner's rail
   less the same where ready rises of 70 mV to 88 mV at tt, 31 mV to 50 mV at ss_cold and 140 mV
   to 160 mV at ff_hot, vref at least 110 mV, 128 mV and 76 mV above the tap at ready's levels,
   ready falling at 0.71 V to 0.72 V, 0.74 V to 0.76 V and 0.65 V to 0.66 V, and RST_N at most
   6 mV below the thresholds (``signoff sim`` of ``dc``, 2026-12-25).

Ready's comparator read its own tail as high
   The comparator's output can fall only to its pair's tail, about 0.3 V at ff_hot. At a 0.6 V rail
   an inverter read that as high, so ready rose at 0.6 V at ff_hot while vref lay 47 mV below node
   a (deck outside signoff, design not committed). A PMOS common-source stage against a copy of the
   tail's bias now follows the comparator, so its output is low only while the comparator's output
   is near the rail.

Node a lags the kick
   Node a carries the loop's 26 um by 26 um cap_cmim. When the kick pulled the gate line, node b
   rose within a microsecond while node a took 3 us to 5 us to charge, so the amplifier saw node b
   above node a and pushed the gate line back up against the kick, and the core crawled until the
   rail reached about 1.1 V. A long NMOS follower from the rail, on while start is high, now charges
   node a with the mirror, so the amplifier helps the kick. A kick from the gate line straight into
   node a held the gate line at node a's level and could not give the mirror its current at a low
   rail, and a strong follower lifted node a 45 mV above its settled value and overdrove the core
   (decks outside signoff, designs not committed).

Kick that grows with the rail
   A kick through a source resistor from a start node at the rail held the gate line at a fixed
   voltage while the rail ramped, so the mirror's source-gate voltage grew with the rail and vref
   overshot to 0.95 V to 1.04 V. Start is now held near a VBE by a diode-connected npn13G2, so the
   kick's current (below 1 uA by hand, through about 200 kOhm) hardly moves with the rail, and the
   kick returns through a short PMOS of 13 times a mirror unit's aspect ratio, switched in while
   start is high,
   which bounds the gate line's source-gate voltage whatever the rail. The inverter that switches
   it has a strong NMOS, because start's high level is only a VBE; with a symmetric inverter the
   replica was only half connected at ss_cold and the clamp did nothing.

Loop sped up when the replica went
   Removing the ready replica's source and sense pull-up took 160 um2 of gate off the gate line. The
   loop's unity-gain frequency rose by a fifth and its phase margin at ss_cold fell to 42.8 degrees,
   under the 45 degree row. Two spare mirror units (W 2 um, L 40 um, source and drain on the rail)
   put that gate back: 60, 56 and 71 degrees at tt, ss_cold and ff_hot (``signoff sim`` of
   ``loop``, 2026-12-25, commit 0d6e145). In the drawn core they also serve as the mirror array's
   end dummies.

Start-up copies saturate
   The two copies of branch A's bipolar unit that release start saturate once start is low, and a
   saturated npn13G2 draws about its active current from its base, so node a carries roughly two
   more units' worth of current at its base than the arrays alone. The loop's DC gain at ff_hot
   fell from 33.7 dB to 27 dB. A follower from vref that would have held the copies' collectors
   near 0.25 V also lifted start whenever vref overshot, which kept the kick on and held vref at
   1.04 V at tt in the loop bench's operating point, a latch that the kick must not have; it was
   dropped (deck outside signoff, design not committed). The copies stay as they are, behind an
   NMOS gated by vref, and their share of node a's current is part of the threshold's mismatch
   draw.

Ready after a short interruption, without the replica
   Without the replica, nothing coupled into ready's path as the rail came back (``Ready held high
   after a short interruption``). The function bench at tt then missed its row: after the 1 us
   interruption RST_N rose to 0.44 V with the rail (``signoff sim`` of ``function``, 2026-12-25, on
   commit 0d6e145). The delay capacitor kept 0.28 V at tt and 0.35 V at ss_cold through the rail's
   PMOS, which the ready buffer reads as high at a returning 0.3 V to 0.5 V rail, where no biased
   device works yet. A comparator discharge through 3 MOhm instead of a copy of the bias only moved
   the release from 0.44 V to 0.37 V at tt and left ss_cold at 0.47 V; a wider discharge PMOS left
   0.23 V; and 50 fF from the buffer's middle node to the rail did nothing, because the node is
   pushed as far down when the rail falls as it is lifted when the rail returns (decks outside
   signoff on an ideal rail, designs not committed). Node a, whose capacitor discharges through
   4 MOhm, still holds 0.27 V to 0.33 V a microsecond after the rail has gone, so a PMOS from node
   a, gated by the rail, now turns on an NMOS that empties the delay capacitor to zero while the
   rail is below node a. On the same ideal rail RST_N is then below 10 mV from a 0.39 V rail up at
   every corner, and the function bench meets its row at tt and ss_cold with 1.1 mV and 0.6 mV
   (``signoff sim`` of ``function``, 2026-12-25). With that PMOS in a well of its own on node a,
   the loop bench's operating point failed at ss_cold ('timestep too small' in the transient
   fallback), so its well is on the rail, where node a forward-biases it only while the rail is
   down, as it does the mirror's drains.

Repeated instance names
   Twice a new device took a name that the reference already used (XMI1 for ready's second stage,
   beside the comparator's bias copy, and XMR1 to XMR3 for the interruption's discharge, beside the
   vref branch's mirror units). With the repeated XMI1 the dc bench ran and printed figures without
   an error message, so those figures were discarded; with XMR1 to XMR3 ngspice stopped on an error,
   and a scratch deck that read an old output file first showed no change. The new devices are
   XMO1, XMO2 and XMZ1 to XMZ3; a listing of the subcircuits' instance names shows no repeat.

Start-up on the 10 us ramp (open)
   With the kick bounded and released at about 70 % of the current, vref at the end of the 10 us
   ramp was 41.2 mV, 107.7 mV and 25.2 mV off its settled value at tt, ss_cold and ff_hot (CI run of
   2026-12-25, commit 8cd2e1a), against 420 mV to 500 mV with the first cut's start-up; the 100 us
   ramp meets the row at every corner. Three attempts are recorded (``Start-up, attempt 1`` to
   ``3``); the third, twice the kick's current into twice the replica, ended the ramp 7.3 mV,
   17.3 mV and 16.2 mV off on the por bench (``signoff sim``, 2026-12-25, commit 07c1e44), but in
   the CI run at commit 7c16657, which kept it, the loop bench's operating point at ss_cold settled
   part-started (V(b) - V(a) of -72.7 mV, vref 0.42 V), a second DC state that the stronger kick
   and its wider replica hold against the amplifier. Main went back to the first attempt (commit
   eb8df74). The loop bench's operating point is the only search for such a state; with the first
   attempt it regulates at every corner (CI run of 2026-12-25, commit 8cd2e1a). At ss_cold the loop regulates only above a 0.83 V rail, 7.3 us into the ramp,
   and settles with a constant near 1.1 us, so 5 mV at 10 us needs the core within about 50 mV of
   its settled vref by then. A lower clamp left ss_cold far short, and more kick current overshot
   further at tt and ss_cold, so the row waits on a faster loop (``Loop slower than 0.5 us``).

Node c's capacitance held node b back during the kick
   Branch A as eight single npn13G2 units against 32 instances of Nx=8 (``Threshold spread,
   attempt 1``, commit 17a7c79) cut the threshold's sigma, but the bg_startup bench's 10 us ramp
   ended 155 mV off the settled vref at tt, against 49 mV before. The 32 instances put about 0.9 pF
   on node c, against 0.55 pF for 128 single units, and during the kick only branch B's current
   charges it, so node b fell behind node a. At the release the amplifier then pulled the gate line
   down instead of up, and vref overshot to 0.86 V. Adding 0.4 pF to node c of commit 65644a3 gave
   176 mV (deck outside signoff). A follower from kickon to node c, like node a's, now charges it
   during the kick. Its strength decides which way the release misses. At W 0.15 um, L 6 um left
   vref 105 mV and 120 mV low at the end of the 10 us ramp at tt. Over the three corners the worst
   of the bench's 10 us figures was 90 mV with L 64 um (low at ss_cold), 51 mV with L 100 um and
   82 mV with L 150 um (high at tt), so L 100 um is kept (``bg_startup``, decks outside signoff on
   the netlist of commit 44611ff, 2026-12-26). With twelve units against 48 instances of Nx=8 no
   length brought the worst figure below 60 mV.

Comparator
----------

Slow first cut
   The first comparator (load units W 1 um, L 4 um, second-stage PMOS W 10 um) took 4.5 us,
   because about 0.9 pF sat on the regenerating nodes. Units of W 0.4 um, L 2 um, smaller
   second-stage PMOS and a larger tail give 0.6 us.

Tail current too high
   The tail copied 157 nA instead of 100 nA. In weak inversion the diode's drain sat at 0.17 V and
   the tail's at 0.45 V, so drain-induced barrier lowering raised the copy. The bias devices are now
   L = 10 um with a ratio of 3.2.

Too little hysteresis
   alpha = 1.4 gave only 17 mV at the input, because the loads sit in moderate inversion. The loads
   are now 8 against 5 units (alpha 1.6) for 25 mV.

Slow falling output edge
   The second stage's pull-up PMOS fought the NMOS mirror while its gate discharged. Doubling the
   pull-up PMOS fixed it at no static current.

Offset
   Load units of 0.6 um2 gave 1.9 mV sigma on the falling trip. Units of 0.8 um2 and a 160 nA tail
   give 1.64 mV (20 samples at tt), still above the 1.5 mV allowance.

Divider
-------

Time constant
   Units of 75 um gave 6.6 MOhm and a 0.63 us tap time constant. Units of 68 um and a 10.5 um
   cap_cmim give 0.49 us at tt.

Filter and output
-----------------

Schmitt levels for the dip train
   With levels at 1/3 and 2/3 of the rail, the comparator's glitches under the dip train (low for up
   to 60 % of each 500 ns) pulled the filter node to about 0.33 of the rail, which would trip. The
   lower level is now 0.26 of the rail (feedback PMOS 6 um wide).

Low-rail latch
   A lock-out latch (a PMOS gated by rst_n with a diode drop) released at 0.24 V at ff_hot and
   0.91 V at ss_cold, because charge left on rst_n after a collapse kept its pull-up off. It was
   dropped.

Short NMOS at a low rail
   NMOS at L = 0.13 um has a high threshold in this kit (halo), so nothing conducted at a 0.3 to
   0.4 V rail at ss and 0 C and the interruption case failed at 0.32 V. The devices that must
   conduct there use L = 0.5 um.

Leakage of long NMOS
   NMOS at L = 0.5 um leaks about seven times more per um than at 0.13 um at ff and 70 C (70 nA in
   total). The long devices are stacked, which gives 18 nA.

Leftover charge after an interruption
   A direct clear of the filter capacitor on ready low, and a PMOS draining it into the collapsing
   rail, cut the leftover charge from 0.46 V to 0.18 V at tt but changed no result. Both were
   removed. Holding the filter's output low while ready is low fixes the case instead.

Benches
-------

Solver time
   The first whole-monitor transient ran at about 290 s per simulated microsecond, almost all of it
   in the sparse matrix factorisation of about 2000 equations. KLU (``options = "klu"`` in the
   sign-off configuration) brought it to about 17 s per microsecond at tt. A reltol of 2e-3 for the
   transient alone saved about a fifth, but the transient's own operating point then failed at
   ff_hot, so the default is kept. A damped package model or a sine clock saved less and was not
   kept. The 144 separate npn13G2 instances cost about a third of every time step. ``xmu`` of 0.4
   cut the por bench's run at ff_hot from 116 s to 72 s, but its numerical damping took the bounce
   at the monitor's pin from 135 mV to 121 mV (``ngspice`` runs of the ``signoff`` deck,
   2026-12-25), so it is not used.

Bank clock and time step
   After each bank edge the package inductance rings against the decoupling for about 40 ns, and
   the solver follows it at about 0.17 ns a step, so the cost of a run scales with the number of
   edges. In 2 us at tt the whole-monitor deck took 11,609 time points with the bank at 50 MHz,
   8,174 at 12.5 MHz, 5,366 at 6.25 MHz and 3,806 at 4 MHz, while the bounce at the monitor's pin
   stayed at 116 mV peak to peak in all four, because every edge rings out before the next. The
   bank runs at 6.25 MHz, whose 160 ns period is no multiple of the ripple's 100 ns or the dips'
   500 ns. A 4.17 MHz clock (240 ns) took the function bench at tt from 568 s to 393 s with the
   same bounce, but it was taken out again together with the vref filter (see "vref filter and
   slower clock taken out"). The idd bench averages over 42 whole clock periods. Two against sixteen unit bipolars cut a point's cost by a third, but the
   threshold's mismatch budget needs 16 against 128, so the arrays are kept.

Operating point by the transient fallback
   The whole deck's operating point at a 1.1 V to 1.32 V rail failed (dynamic and true gmin
   stepping, then source stepping) and ngspice fell back on a transient from zero, although the
   monitor alone and the bank alone each converged. Nodesets on the rail, vref, good, ready and
   RST_N helped at one corner and broke another (with all of them the search's operating point at
   tt failed, without good, ready and RST_N the one at tt and 70 C). Every transient bench now
   starts from a 0 V rail, whose operating point is trivial, and powers up to its first level in
   10 us. The bank starts at 28 us, once reset is released, so the power-up costs few time steps.
   Only the dc bench keeps nodesets, for its operating point at the top of the sweep.

Thresholds inside the transient benches
   The DC sweep inside the transient decks stopped at ff_hot at the rising threshold. Where Newton
   cannot follow a latch past its trip point, ngspice restarts the whole circuit from zero with the
   rail at its full value, and with the package inductance and about 190 pF of decoupling in the
   circuit that step does not solve, with the bank in the circuit or not. The transient decks now
   find their thresholds on a slow ramp of the rail with the bank stopped, read at the
   comparator's output. Its lag was measured at tt against the DC sweep (1.0163 V and 1.0508 V,
   without mismatch): at 2 mV/us the falling level read 7.5 mV low and the rising one 6.8 mV high,
   at 0.5 mV/us 2.7 mV low and 2.4 mV high. 0.5 mV/us is used. On the 100 us power-up ramp the
   rising lag moves the crossing by about 0.2 us.

A stopped clock still cuts the time step
   With the bank's clock at zero amplitude a flat 10 us took 2,214 time points, because every
   corner of the pulse source is a breakpoint after which the step starts small again. The stopped
   clock's period is now 1 s, and the same 10 us take 135 points.

Parameters in expressions
   ngspice garbled a parameter in braces inside a B-source expression (the rail read 1.05 V where
   1.2 V was set), and a nodeset line with several braced values failed to parse. The search's
   selector is a DC source read by the B-source, and every nodeset sits on its own line.

DC sweep of the rail
   The sweep of 0.5 mV steps up, down and up again took 52 s at tt. The sweep now starts at the
   corner's rail, from an operating point held in the reference's normal state by the nodesets,
   runs down to 0.4 V and back, and steps 0.5 mV only between 0.95 V and 1.13 V (2 mV below, 5 mV
   above), which takes about 10 s. Starting at the top also leaves out the first crossing of the
   rising threshold.

Trip points in the DC sweep
   At a trip point the latch has no nearby solution, and Newton can only follow it with gmin
   stepping. Where that fails, source stepping and the transient fallback solve the monitor afresh
   at that rail, as a power-up would, and 18 of 20 tt samples stopped at the rising threshold when
   the rail was a plain function of the sweep, because source stepping then left the rail at its
   full value. The rail is now scaled by a source, so source stepping ramps it from 0 V, and all 60
   samples of the CI run solve. A fresh solution can place a threshold a few millivolts from the
   end of the branch (tt without mismatch: 1.0163 V and 1.0508 V by continuation alone, 1.0177 V
   and 1.0517 V in the CI run, which restarted twice), and signoff notes the transient fallback
   for the dc bench. Raising ``itl2`` from
   200 to 1000 at tt sample 10 cut its restarts from three to one and moved its falling threshold by
   2 mV, but did not remove them. This is listed in ``signoff/pending``.

   Further runs at tt sample 10 traced the restarts to the circuit. The operating point at the top
   of the sweep itself falls back on the transient, because with the nodesets on vref, good,
   ready and RST_N alone Newton reaches the reference's overdriven state or a singular matrix.
   With further nodesets on nodes a, b and the mirror's gate line that operating point converges
   directly, but the sweep then stops at the rising threshold, where the transient fallback fails
   too. ``rshunt`` of 10 GOhm or ``gmin`` of 0.1 nS let the sweep pass every trip point without
   a restart, but they settle in the overdriven state (vref 0.74 V to 0.79 V) and load the
   divider by 0.5 %, so neither is used. A sweep that starts at 0 V without nodesets restarted as
   often as today's, and showed RST_N high at rails of 0.64 V to 0.68 V on the way up. On today's
   deck ``itl2`` of 1000 or 5000 left one restart of three, and a lower ``pivtol`` two. With the
   further nodesets, raising ``itl2``, ``pivrel``, ``srcsteps`` or ``gminsteps`` or using the
   Sparse solver did not get the sweep past the rising threshold. The restarts follow from the overdriven state and the low-rail
   states of ready and RST_N. With the redesigned reference the restarts solved its start-up latch
   afresh and gave falling thresholds of 0.927 V to 1.167 V, so the DC sweep was given up for a
   ramp in time (next entry).

Rail ramp in place of the DC sweep
   The dc bench ramps the rail in a transient: a power-up from 0 V in 10 us, 60 us at the top,
   then down to 0.4 V and back. The first version ran at 0.2 mV/us between 1.12 V and 0.96 V,
   0.4 mV/us below and 10 mV/us above (see "A fast ramp and slow windows" for today's). Each latch flips from the state it held, and the operating point is the unpowered
   circuit. Near its trip the comparator regenerates slowly, so the ramp's lag moves the levels:
   on the first cut at tt the falling threshold read 1.0148 V at 0.2 mV/us, 1.0155 V at 0.1 mV/us
   and 1.0158 V at 0.05 mV/us, against 1.0163 V by DC continuation, and the rising one as much the
   other way (``ngspice`` runs of the nominal tt deck, 2026-12-25). 0.2 mV/us is kept for time, and
   reads the falling threshold about 1.5 mV low. Below 0.96 V the ramp runs at 0.4 mV/us, because
   the first cut's ready lags on its way down: at ss_cold without mismatch it fell at 0.795 V at
   2 mV/us and at 0.807 V at 0.4 mV/us, against 0.813 V in the DC sweep of the CI run of
   2026-12-24 (``signoff sim`` of ``dc``, 2026-12-25), so the ramp still reads ready's falling
   level about 6 mV low. RST_N follows the comparator within 1.1 us,
   0.2 mV of rail. The low-rail peak is read from 5 mV of rail below each threshold, because RST_N's
   own edge takes part of that ramp; every rising crossing of RST_N but the last is counted as a
   low-rail release.

Time steps on the rail ramp
   The long ramp with its microsecond steps stopped on 'timestep too small' in a few runs in 20 at
   every setting tried, on the first cut and on the redesigned reference: with steps of at most
   1 us, 0.5 us, 0.2 us and 0.1 us, with the trapezoid rule (which also rang on good and ready after
   the comparator's flip), with Gear integration and with Gear at reltol 1e-4. Each failure sits at
   a fixed time for a given setting, mostly where a latch flips or ready rises, and the node named
   changes (the amplifier's load node, the filter's NAND, branch A's bipolars); ``itl4`` of 50 or
   100 did not move it, and another setting passes the same run. The bench was therefore run by a
   script that runs a stopped run again whole with the next setting (Gear, the trapezoid rule, then
   Gear at reltol 1e-4). In the CI run of 2026-12-25 five of the 63 runs needed the second attempt
   (two at tt, one without mismatch at ss_cold, two at ff_hot) and none a third. Every transient
   bench now runs this way (see "Every transient bench runs again on a stop").

A fast ramp and slow windows
   The slow ramp cost 93 CPU minutes in its 63 runs of a CI run (2026-12-25), most of it below
   0.96 V. The bench now runs twice in each attempt. A fast ramp (4 mV/us below 1.12 V, 10 mV/us
   above) finds both thresholds and ready's two levels. A second ramp then runs at the fast rates
   except in a window around each level: 0.2 mV/us near the thresholds, as before, and 0.05 mV/us
   near ready's levels. At 4 mV/us a false release window of 16 mV still lasts 4 us, as long as
   ready's delay and the filter's together. The fast ramp reads each level late: in 63 runs (20
   samples and the nominal deck at each corner, ``signoff sim`` of ``dc``, 2026-12-25) by 8.5 mV to
   17.7 mV at the thresholds, 7.5 mV to 36.3 mV at ready's fall and 29.3 mV to 54.3 mV at ready's
   rise, which waits out ready's delay. A level that the slow ramp reads outside its window, or
   within 4 mV of where the slow part starts, widens that window and the slow ramp runs once more;
   a level still outside fails the run. With windows that reached 25 mV, 35 mV and 55 mV past the
   fast level on the late side, 9 of those 63 runs widened a window at ready's levels, each at the
   cost of a whole slow ramp, so the windows now reach 28 mV, 45 mV and 65 mV, and 6 mV on the
   other side.

   The thresholds agree with the earlier ramp within 0.1 mV at each corner without mismatch
   (1.0148 V and 1.0522 V at tt, 1.0222 V and 1.0569 V at ss_cold, 1.0126 V and 1.0518 V at
   ff_hot). Steps of at most 0.1 us, 0.2 us and 0.3 us gave the same four levels within 0.1 mV
   (nominal runs at the three corners, 2026-12-25), and the ramp now steps at most 0.25 us, which
   cuts the points by more than half.

   Ready's levels were read at two rates on the nominal decks (``signoff sim`` of ``dc``,
   2026-12-25), at 0.1 mV/us and 0.05 mV/us in their windows:

   .. list-table::
      :header-rows: 1

      * - Corner
        - Ready's fall, 0.1 and 0.05 mV/us
        - Ready's rise, 0.1 and 0.05 mV/us
      * - tt
        - 0.6842 V, 0.6848 V
        - 0.7250 V, 0.7231 V
      * - ss_cold
        - 0.8112 V, 0.8121 V
        - 0.8264 V, 0.8251 V
      * - ff_hot
        - 0.5671 V, 0.5682 V
        - 0.5898 V, 0.5887 V

   Halving the rate moved each level by 0.6 mV to 1.9 mV. With a lag in proportion to the rate,
   that is the lag left at 0.05 mV/us, within the 2 mV aimed at, so ready's windows run at
   0.05 mV/us. The earlier ramp's 0.4 mV/us read ready's fall at ss_cold at 0.8074 V, 4.7 mV below
   today's. Note that ready's rise at ss_cold at 0.1 mV/us first read 0.8414 V, when its window
   started only 1 mV below that level: the rail had arrived fast, so the level was read too early
   in the window. That run is what the 4 mV guard and the widening catch.

Every transient bench runs again on a stop
   signoff voids a run whose log holds any ngspice error, even when a later analysis of the same
   ngspice run finishes: a deck whose first ``tran`` stopped on 'timestep too small' and whose
   second finished gave no figure (``signoff sim`` of a test deck outside the project,
   2026-12-25). A retry inside the deck's control block therefore cannot help. Every transient
   bench (the whole-monitor benches and the block benches) is now a command bench run by
   ``benches/run_bench.py``, which gives each attempt its own folder and ngspice run. Each deck
   records in ``reached.txt`` the last time point and the stop time of each analysis (the ripple
   bench's runs, which stop on purpose after the trip, record their stop), and an attempt counts
   only when ngspice exits cleanly, prints no error and every analysis reached its stop. Otherwise
   the next setting runs: the deck's own first (Gear for the dc bench, Gear at reltol 1e-4 for the
   block benches that used it, the trapezoid rule for the rest), then the others of the trapezoid
   rule, Gear, and Gear at reltol 1e-4. Every bench prints ``attempts`` and ``cpu_s``, the CPU
   seconds of all its attempts. The corner's header is included after the deck, because ngspice
   keeps the last value of a parameter, so a ramp time or off time given by ``--at`` replaces the
   deck's default.

Where the bipolars stop the time step
   The por bench at ff_hot with a 1 us ramp stopped at 14.57 us on 'timestep too small' in branch
   A's first npn13G2 unit. The stop lay in the threshold search, with the bank stopped and steps
   of up to 100 ns, 4.6 us after the rail reached 1.32 V, while the first cut's reference came
   back from its start-up kick. The same deck without the search finished, and so did the search
   with Gear, with Gear at reltol 1e-4, with ``chgtol`` of 1 pC or with ``xmu`` of 0.4 (``ngspice``
   runs of the ``signoff`` deck, 2026-12-25). The search is the same for every ramp time, so the
   1 us ramp's breakpoint alone moved the steps onto the failing one. Through the runner the run
   finished on its second attempt, with Gear (``signoff sim`` of ``por`` at ff_hot with
   ``--at tramp=1e-6``, 2026-12-25, 262 CPU seconds in all); it is outside CI.

   In 63 dc runs with steps of up to 0.25 us (``signoff sim`` of ``dc``, 2026-12-25), 9 first
   attempts stopped and all finished on the second. Six stopped in branch A's first unit, one in the
   headroom replica's unit, and two at the comparator's output and the amplifier's load node. Each
   stop came where the reference starts: in the power-up, 10.7 us to 17.5 us, or where the rail
   climbs back through about 0.7 V. Every stop in branch A named its first unit of 16, with and
   without mismatch, so the name does not single out one device. The kit's own issue tracker shows
   the same failure ("Convergence issues in transient simulation with switched HBT devices", IHP
   Open PDK): npn13G2's VBIC instance stops at large steps where the device switches, and the
   reporter found only steps below 30 ns to converge. The
   units already run without self-heating (``selft=0``). No circuit change was made for it; the
   runner's retry covers it, and the start-up's redesign will change the events at which it
   happens.

vref filter and slower clock taken out
   vref was routed to the comparator through a filter matched to the tap's (rhigh of 1.4 MOhm into
   0.36 pF), and the bank's clock went to 4.17 MHz. In the por bench at tt (``signoff sim``,
   2026-12-24) the comparator's vref input then carried 1.05 mV of the bank's bounce against the
   tap's 1.15 mV. In a run of the whole sign-off on 2026-12-24, stopped once its spec check had
   reported, the por bench's 100 us ramp at ff_hot released reset at a 0.72 V rail (por_hold
   0.716 V, por_release -30 us), and the idd run at ff_hot stopped on a time step too small in
   branch A's bipolars at 15 us, during the first cut's start-up. Both rows were met before.
   The cause was not separated between the two changes in the time left, so both were taken out.
   The first cut's reference start-up is the likely weak point (its low-rail states are
   findings 11 and 12). The vref filter is back with the redesigned reference (commit 0d6e145),
   and the por rows hold at every corner (CI run of 2026-12-25, commit 8cd2e1a); the bank's clock
   stays at 6.25 MHz.

Reference redesign held back
   A redesign of the reference's start-up and ready (a kick bounded by a mirror replica and
   released on branch A's current, ready from the vref branch's headroom and the amplifier's floor,
   and an amplifier pair of W 2 um, L 16 um) met ready_fall, ref_sag_only and the 100 us start-up
   error at the nominal corners and cut the 10 us start-up error at tt from 420 mV to 86 mV
   (``signoff sim`` runs of 2026-12-24). In the dc bench with 20 mismatch samples a run of the whole
   sign-off on 2026-12-24, stopped after 20 minutes, showed falling thresholds from 0.927 V to
   1.167 V and negative hysteresis in some samples, where the sweep's restarts solve the new
   start-up latch afresh, and four of 62 dc runs had not finished. The rows vth_fall and
   hysteresis, met with the first cut, would have been missed, so the redesign (commit 0033043)
   was reverted (commit 1f82e86), and main keeps the first cut's reference.

   With the dc bench on the ramp, the redesign (with the amplifier's loads at 50 um2) gave falling
   thresholds of 0.999 V to 1.053 V and hysteresis of 31 mV to 45 mV over 20 samples at each
   corner, and ready fell at 0.69 V, 0.76 V and 0.62 V with vref at least 84 mV above the tap
   (``signoff sim`` of ``dc``, 2026-12-25). Two runs of the whole sign-off on 2026-12-25 then
   stopped other transient decks on 'timestep too small' in branch A's bipolars, at a different
   deck and corner each time (function at ff_hot; brownout at ff_hot, por's 100 us ramp at ss_cold
   and bg_dc at ss_cold), after ``xmu`` of 0.4 and moving ready's hysteresis switch had cleared the
   first ones. Five samples in 20 at tt also released RST_N near 0.5 V on the ramp's way up, where
   the reference sits part-started and neither of ready's sensors reports. That second trial was
   never committed, so it is not in the project and its figures are the only record of it. Main
   kept the first cut's reference until commit 03538c1 resized its devices (``Threshold sigma above
   8 mV``). Its start-up and ready were the first cut's until the redesign described from
   ``Regulation ended near 0.9 V at ss_cold`` on.

Overdriven reference
   The reference has a second stable state in DC with node b above 1 V. There the amplifier's input
   pair leaves its common-mode range, its output stays low and the mirror stays wide open. vref is
   then high, so the comparator reports a low rail and reset is held, which is safe but never
   releases. The transient runs at tt pass through the start-up overshoot without being caught in
   it. The overdrive bench now starts the reference with its loads from that state (gate line at
   ground, node b at the rail) at every corner, and vref is within 2.94 mV of its settled value
   20 us later at worst (CI run of 2026-12-25, commit 8cd2e1a), so the state does not hold in the
   design on main; node b is not clamped.

A csparam read by another parameter
   The idd bench's window was first written as ``.csparam`` lines that read one another, and
   ngspice stopped on an undefined parameter, because a ``.csparam`` is not a netlist parameter.
   The window is now a ``.param`` pair, copied into ``.csparam`` lines for the control section.

The por bench's window at a slower clock
   With the 240 ns clock the por bench's settled window (two clock periods from 20 us after the
   ramp) ran past the end of the run, which stopped 20.4 us after the ramp, and the measurement
   failed. The run now stops two whole clock periods after the window's start.

Measures on a lost vector
   A vector made before a new ``tran`` is lost, so later ``meas`` lines failed. Values that must
   survive an analysis are kept in a string variable or written to a file.

Planted fault read as an error
   With the reset pull-down wired to the output stage's input, RST_N never rises, so the function
   bench found no threshold in its sweep and its measurement stopped with an error. The planted
   fault then counted as a crash, not a catch. A search with no threshold now gives ok = 0, while a
   missing or garbled file still fails. The search reads the comparator's output, so under this
   fault it finds both levels and the sequence itself gives ok = 0.

Ripple runs padded with zeros
   The ripple runs stop soon after reset asserts, and ``linearize`` filled the rest of the run
   with zeros, so one trip level read 0 V and the shift read about 1 V. The bench now writes the
   raw points.
