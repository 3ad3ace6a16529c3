.. ---------------------------------------------------------------------------
.. design_review.rst  faults found in the plan and their cover
.. ---------------------------------------------------------------------------

=====================
mazclk design review
=====================

1. Method
=========

The plan was read by reviewers who had only the specification and the plan,
each working concrete cases through it (headroom, range, stability and
start-up at the worst corner, the controller's sequences, and the CPU time of
the longest run). Each fault below was recomputed before the plan was fixed,
and no limit of the specification was eased. A second reading of the fixed
plan added R1 to R3. A fault whose cover is a part not built yet is listed in
``signoff/pending`` under that part.

2. Faults and their cover
=========================

The table gives each failing case, its severity, the fix and the test or run
that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A 0.25 pF C3 sat on a 0.31 pF C2 through 4 kohm, which pulled the
       second pole from 53 to 30 MHz and left 51 degrees of margin at ss
       for N = 28, and 47 degrees at +20% loop gain.
     - high
     - R1 = 8.6 kohm, C1 = 14.6 pF, C2 = 0.30 pF, R3 = 15 kohm and
       C3 = 60 fF including the vco input.
     - The loop bench prints the crossover and phase margin (crossover_mhz,
       pm_deg) from the Kvco and pump current it measures, on the full loaded
       filter, at every corner. The model bench's phase_margin row over all
       bands is not built yet.
   * - DR2
     - Trim counted fdiv over 128 cycles, so one count was 21% of Kvco at
       2 GHz/V, and an unaligned window gave a loop gain 1.58 times high.
     - high
     - The calibration counter counts cal_clk (the prescaler output divided
       by 2) in windows aligned to a cal_clk edge, and the pump is trimmed in
       5 bits.
     - cal_clk is built in the counters cell. The logic bench cases at 3.1
       and 6 GHz/V and N of 28 and 32 are not built yet.
   * - DR3
     - The top band of 11.4 GHz at tt fell to 7.98 GHz at ss, because the
       switched capacitors follow cscale and the ring's own capacitance does
       not.
     - high
     - The ring's spread over corners was measured first and the bands were
       sized for it, with at least 12% fine range at every corner.
     - vco bench rows band_high, band_low and band_overlap at every corner,
       with the fine range printed (fine_min_pct). The crossings are not run
       yet.
   * - DR4
     - The binary search kept the last code whose count reached the target and
       never counted the neighbour, so the lock point could sit a whole step
       from vcal_mid.
     - high
     - One more window on the neighbouring code, keeping the nearer count.
     - Not built yet (controller and logic bench).
   * - DR5
     - Loss of lock needed a 2-count difference in one 32-cycle window, so a
       steady error under 3.1% never tripped it.
     - high
     - Loss of lock on a running ref minus fdiv difference of 2 cycles since
       lock.
     - Not built yet (controller and logic bench).
   * - DR6
     - Cold lock took 3.4 to 4 us against the 3 us stretch row.
     - medium
     - Shorter search windows on cal_clk counts, release from vcal_mid, and a
       force switch on the top of C1.
     - The force switch on c1 is built in the cp cell. The model bench's
       cold_lock row is not built yet.
   * - DR7
     - The transistor loop of 300 to 450 devices over 300 ns was estimated at
       25 to 40 minutes a corner, over the 30 minute aim of CI.
     - medium
     - The loop bench runs only what the transistor deck needs, and the split
       into a behavioural settling run and ten transistor cycles applies where
       one corner exceeds 30 minutes.
     - The loop bench prints the CPU time per simulated ns (cpu_s_per_ns), and
       doc/notes/loop-cpu-time.md records it with the wall time of CI.
   * - DR8
     - s[2:0] launched on the reference edge that the loop aligns with the
       fdiv reload could be taken partially, and a write between the two trim
       windows changed N.
     - medium
     - s[2:0] is launched on the falling reference edge and taken only at the
       program-counter reload, and a channel write during calibration
       restarts it.
     - The counters take s[2:0] only at the reload. The divider run with a
       write in lock at several phases and the logic bench case are not built
       yet.
   * - R1
     - At the largest band step the trim windows at 0.25 and 0.40 V can miss a
       channel that lies within 0.20 to 0.45 V, and trim then flags failure on
       a valid channel.
     - high
     - Trim extends its two window counts outward by a third of their
       difference, which estimates the counts at 0.20 and 0.45 V, and flags
       failure only outside those.
     - Not built yet (trim module and logic bench).
   * - R2
     - A channel write after calibration is never checked against the reach of
       the band, so the pump can work outside 0.20 to 0.45 V or lock never
       comes.
     - high
     - On any channel write after calibration the kept trim counts are scaled
       by Nold/Nnew, and calibration restarts when the target falls outside
       the band's reach.
     - Not built yet (sequencer and logic bench).
   * - R3
     - At 6 GHz/V and N = 28 the trim law needs 27 uA, below the 32 uA that
       2 uA units give at code 0, so a valid 7.0 GHz channel is rejected.
     - high
     - The pump unit is 1.5 uA, so Icp = 1.5 uA x (16 + code) covers 24 to
       70.5 uA.
     - cp bench (currents at codes 0, 17 and 31) and the loop bench, which
       prints the trim code its measured Kvco needs.
