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
plan added R1 to R3, and a review of the first loop on transistors added L1
to L9. The crossings of the ranges, run once outside CI, added X1 to X4,
which are mended and held as rows. A review of the signed-off state added M1
and M2, and a review of the plan of the quarter-rate output added Q1 to Q5.
The plans of the ring supply and of the jitter (S1 to S5, J1 to J5) are in
section 5, the review of the core scaled by five (V1 to V6) in section 6, and
the reviews of the temperature tracking plan (T1 to T5, X1 to X5 of the
review record's part 8, and D1 and D2 found when the DAC was sized) in
section 7.
A fault whose cover is a part not built yet, or which is not mended yet, is
listed in ``signoff/pending``.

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
     - The pm bench's phase_margin row over every channel and its band after
       trim, on the filter read from the corner's netlist with the measured
       vco input capacitance, at every corner.
   * - DR2
     - Trim counted fdiv over 128 cycles, so one count was 21% of Kvco at
       2 GHz/V, and an unaligned window gave a loop gain 1.58 times high.
     - high
     - The calibration counter counts cal_clk (the prescaler output divided
       by 2) in windows aligned to a cal_clk edge, and the pump is trimmed in
       5 bits.
     - Logic bench case 6 (trim at 3.1 and 6 GHz/V with N of 28 and 32,
       loop gain within 20% of nominal) and tb/ctrl_tb.sv; the pm bench's
       phase_margin row after the trim law at every corner.
   * - DR3
     - The top band of 11.4 GHz at tt fell to 7.98 GHz at ss, because the
       switched capacitors follow cscale and the ring's own capacitance does
       not.
     - high
     - The ring's spread over corners was measured first and the bands were
       sized for it, with at least 12% fine range at every corner.
     - vco bench rows band_high, band_low and band_overlap at every corner,
       with the fine range printed (fine_min_pct). The vco bench ran once at
       the four crossings (bench/crossings.toml) and met every band row,
       with a fine range of 12.0% at least (doc/notes/range-crossings.md).
   * - DR4
     - The binary search kept the last code whose count reached the target and
       never counted the neighbour, so the lock point could sit a whole step
       from vcal_mid.
     - high
     - One more window on the neighbouring code, keeping the nearer count.
     - Logic bench case 7 (a target on each side of a band boundary and in
       the upper half of code 0), and the planted fault
       bandsearch_farther_neighbour, which the logic bench catches.
   * - DR5
     - Loss of lock needed a 2-count difference in one 32-cycle window, so a
       steady error under 3.1% never tripped it.
     - high
     - Loss of lock on a running ref minus fdiv difference of 2 cycles since
       lock.
     - Logic bench case 5 (lol within 300 reference cycles of a 0.8% error
       with vctrl at the pump's clamp, then recalibration).
   * - DR6
     - Cold lock took 3.4 to 4 us against the 3 us stretch row.
     - medium
     - Shorter search windows on cal_clk counts, release from vcal_mid, and a
       force switch on the top of C1.
     - The model bench's cold_lock row (stretch) at every corner, with the
       sequencer's own window lengths; logic bench case 1 checks the release
       at 512 cycles.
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
     - Logic bench case 3 (a write during trim restarts calibration) and
       tb/ctrl_tb.sv (s launched on the falling edge). The divider write bench
       (bench/divider_write.sp in bench/design.toml, a recorded run): 40
       writes in lock at eight phases, 0 bad periods of 42 at tt, ss and ff
       (doc/notes/divider-channel-write.md).
   * - R1
     - At the largest band step the trim windows at 0.25 and 0.40 V can miss a
       channel that lies within 0.20 to 0.45 V, and trim then flags failure on
       a valid channel.
     - high
     - Trim extends its two window counts outward by a third of their
       difference, which estimates the counts at 0.20 and 0.45 V, and flags
       failure only outside those.
     - The trim module (rtl/mazclk_trimlaw.sv), the logic bench's cold-lock
       cases on every channel and case 7 at code 0, and tests/test_calib.py,
       which holds the same rule in Python.
   * - R2
     - A channel write after calibration is never checked against the reach of
       the band, so the pump can work outside 0.20 to 0.45 V or lock never
       comes.
     - high
     - On any channel write after calibration the kept trim counts are scaled
       by Nold/Nnew, and calibration restarts when the target falls outside
       the band's reach.
     - Logic bench case 4 (a write after lock inside the reach keeps the band
       and derives the trim again, one outside it recalibrates).
   * - R3
     - At 6 GHz/V and N = 28 the trim law needs 27 uA, below the 32 uA that
       2 uA units give at code 0, so a valid 7.0 GHz channel is rejected.
     - high
     - The pump unit is 1.5 uA, so Icp = 1.5 uA x (16 + code) covered 24 to
       70.5 uA. The base is now 12 units (18 to 64.5 uA, X3).
     - cp bench (code 21, 33 units) and the pm and loop benches, which print
       the trim code the measured Kvco needs.


3. Review of the first loop
===========================

The first loop on transistors was read again from the netlists of every leaf
cell, the loop bench and the lock waveforms of a CI run at tt, ss and ff, and
the planned work was read against the specification. The table gives each
failing case that was found, measured from those waveforms or recomputed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The phase-step test was a frequency step. The vco bench read the ring
       in rises 4 to 12 after a uic start, before the bottom plates of the
       off band capacitors had settled, so the settled ring ran 23 MHz slower
       at ss (6 MHz at tt), the loop started that far off its target at the
       preset, and at ss it held 44 ps of phase error after 200 ns.
     - high
     - The off plates are held at a DC level, so the ring settles within a
       few cycles and its frequency no longer depends on its history. Every
       bench that reads a frequency reads the settled ring in two windows
       that must agree. The loop bench measures the ring's offset at the
       preset in the loop deck and gives it to both models.
     - vco bench rows at every corner; loop bench lock, static_phase_error
       and model_agreement at every corner, with offset_ppm printed.
   * - L2
     - The loop bench chose the trim code from a nominal 1.5 uA unit, while
       the pump's unit follows VDD/R, so the transistor loop did not run at
       the code that calibration sets.
     - medium
     - The loop bench and the pm bench apply the controller's law to the
       counts that the settled ring predicts at vcal_lo and vcal_hi.
     - loop and pm benches print the predicted counts and the code;
       tests/test_calib.py and tests/test_rtl.py check that the Python law
       and the RTL law agree.
   * - L3
     - A one-channel step leaves a tail on C1, which an averaged model puts at
       about 710 ns to 10 ps at ss, 30% inside the 1 us relock row.
     - low
     - None in the plan. The model bench uses the sampling delay, the trim
       code that the controller sets and the measured detector gain.
     - model bench relock row at every corner.
   * - L4
     - The ring hangs on vdd through a fixed header, so supply noise goes
       straight into frequency, and no row covers it.
     - medium
     - The vco bench prints the supply pushing at the band that band search
       picks for 7.5 GHz, and the noise bench measures it again at the lock
       point and gives the supply ripple at fref, the worst sinusoid inside
       10 kHz to 100 MHz and the flat supply noise that each cost 1 ps rms.
       The ring stays unregulated, and the datasheet states the supply that
       it needs.
     - vco bench (pushing_mhz_per_mv) and noise bench (supply_ripple_fref_mv,
       supply_ripple_band_mv, supply_noise_nv_rthz) at every corner, CI run;
       datasheet section 6.
   * - L5
     - Benches share no results, so a detector run needed by three benches is
       paid three times, and a plain build of every bench and fault reached
       290 to 430 CPU minutes.
     - high
     - Every detector offset runs in one deck of a few cycles from the pump's
       own operating point, the logic bench runs on recorded parameters with
       no transistor, and the faults aim at the shortest benches (the pump
       fault reruns the cp bench, a fraction of a minute). The noise bench
       runs its row's corner only, and the crossings run outside CI. The CPU
       minutes of every bench and fault rerun are recorded.
     - doc/notes/ci-time.md, from the CI run.
   * - L6
     - ``make sim`` on a fresh clone stopped with exit 2 after a complete run,
       because a missed row makes ``signoff sim`` exit non-zero, so the lock
       plot was never copied.
     - medium
     - ``make sim`` and ``make model`` deliver the plot and the figures from
       the run folder whenever the simulation ran, list the rows missed, and
       fail only when the simulation did not run (flow/deliver.tcl).
     - ``make sim`` on a fresh clone, recorded in doc/notes/ci-time.md.
   * - L7
     - Relock and cold lock come from the behavioural loop, but only the
       Python linear loop was compared with the transistors.
     - high
     - The loop bench runs the behavioural loop with the controller's words
       held on the stimulus that the transistors get, and model_error_pct is
       the worse of the two models.
     - loop bench model_agreement at every corner, with
       model_error_linear_pct and model_error_behavioural_pct printed.
   * - L8
     - The behavioural pump had no output compliance and the fitted ring kept
       tuning past 0.20 V, so the loss-of-lock case at the rail relocked with
       no cycle slip and said nothing about the controller.
     - high
     - The block runs measure the pump's compliance and the ring down to that
       rail, and the behavioural filter clamps there. The logic case puts the
       target 0.8% beyond the ring at the rail and checks the clamp.
     - logic bench loss-of-lock case, with the clamp voltage printed: the
       run rail_short reaches the clamp before lol. The large-step run
       cold_ch2 slips before the clamp on the fit of the scaled core, a
       listed miss (doc/notes/logic-case5-large-step.md).
   * - L9
     - The filter values were typed into the model, so a slip in the lpf
       schematic moved no model row, and the vco input capacitance was never
       measured.
     - medium
     - pm, model and loop read R1, C1, C2, R3 and C3 from the lpf subcircuit
       of the corner's netlist and measure the vco input capacitance at the
       corner.
     - pm bench prints the filter it read and cin_ff; the planted filter
       fault moves the phase_margin row.
   * - X1
     - At ss with the passives at -20% the pump's mismatch reached 2.21% at
       0.20 V, because the replica's error amplifier left twice its error at
       the higher current.
     - high
     - The replica's regulating device N63 was halved to 48 fins, which gave
       1.14% there and lowered the mismatch at every corner.
     - signoff/crossings.toml row cp_mismatch at ss_passive_low, in CI; cp
       and cp_mismatch rows at every corner.
   * - X2
     - At ff with the passives at +20% the pm bench stopped on a ring run that
       ended exactly at its stop time, and once it ran, the least margin was
       54.1°. The loop gain was 28% above the typical corner's, because the
       bias start-up stayed half on there and raised Iref by 16%.
     - high
     - The bench library passes a ring run that reached its stop time. The
       start-up's sense device N13 has eight fins, so it releases at every
       corner; the margin is 57.3°.
     - signoff/crossings.toml row phase_margin at ff_passive_high, in CI.
   * - X3
     - At ss and 0 °C the trim law asks for code -1 on channel 0 (Kvco
       8.3 GHz/V), so calibration would flag failure there.
     - high
     - The pump's base is 12 units instead of 16, with the law's offset in
       the controller and the model, so channel 0 takes code 3.
     - signoff/crossings.toml row phase_margin at ss_cold, in CI; the pm
       bench fails when calibration flags any channel.
   * - X4
     - The output duty cycle at the serializer load falls to 44.8% at ss and
       0 °C and 47.4% at ff with the passives at +20%.
     - low
     - o1 is AC-coupled into a self-biased first stage that slices at its
       own trip point, so the swing of the ring no longer sets the duty
       cycle (49.9 to 50.3% at every corner and crossing). This departs from
       the plan's plain tapered chain.
     - signoff/crossings.toml row duty_cycle at ss_cold and ff_passive_high,
       in CI; the duty_cycle row at every corner.
   * - M1
     - Model agreement missed at ss and ff (27.3 and 34.0%) and barely met at
       tt (18.8%), because both models took the detector gain from a deck
       that held the pump output with an ideal source. Into the real filter
       the detector and pump deliver 0.78 to 0.83 of that charge.
     - high
     - The switch-side node of the on current source, with its arrays' drain
       capacitance, follows the output during a pulse and keeps the charge
       (an ideal cascode there gave 0.97). A cascode has no headroom at
       0.7 V, so the node is kept and modelled. The charge deck drives the
       real lpf with the vco input capacitance, reads the charge from the
       capacitor voltages over offsets of -40 to +40 ps, and every model
       takes that free slope (doc/notes/cp-switch-node-charge.md). The
       behavioural loop also needed its filter's model card written one
       parameter a line, since ngspice had dropped its R1
       (doc/notes/osdi-model-card.md).
     - loop bench model_agreement at tt, ss and ff, with the free and held
       slopes both printed (7.6, 10.2 and 5.0% in the CI run of 13d4877);
       pm, model and noise benches on the free slope; tests/test_behave_deck.py
       for the filter card.
   * - M2
     - The pm bench judged each band only at the channels that cold band
       search gives it, but after a channel write the controller keeps the
       band while the target stays in its reach. At ss channel 0 can stay
       on band 2, locking near 0.42 V where Kvco is about 5.8 GHz/V.
     - medium
     - The pm bench judges every band at every channel in its reach, with
       the code that the trim law gives on the scaled counts. Building that
       cover showed that repeated writes walked the code, because the
       controller kept the rounded, scaled counts; it now scales from the
       calibration's own counts on every write
       (doc/notes/pm-every-band-in-reach.md, doc/notes/trim-write-counts.md).
     - pm bench phase_margin at tt, ss and ff over every band and channel in
       reach; controller bench case of a sequence of writes.

4. Review of the quarter-rate output
====================================

The plan of the quarter-rate output was read against the built output buffer,
detector and register block by a reviewer who had only the specification and
the plan. Each case was recomputed before the plan was fixed. The table gives
each failing case, its fix as built and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - With a single-ended latch the complement is the true output through one
       more inverter, so the spacings are T/4, T/4 − d, T/4 and T/4 + d, and
       the quadrature error is the inverter delay, 10 to 16 ps. A pass-gate
       complement still leaves 1.0 to 2.1 ps of true/complement skew.
     - high
     - qdiv's latches drive the true and the complement node each from its
       own clocked stage, with weak cross-coupled keepers. The skew is
       printed for each latch, and the budget holds a term for it.
     - qdiv bench quarter_phase_error at tt, ss and ff, with skew_master and
       skew_slave printed at 7.0 and 8.0 GHz.
   * - Q2
     - Feeding the slave's complement back to the master loads q0 and q270 with
       a latch input that q90 and q180 do not carry, 1.6 ps at tt and 2.6 ps
       at ss.
     - high
     - Differential data inputs, so each of the four latch nodes drives one
       latch input, one keeper and one output buffer, and carries the same
       reset devices.
     - qdiv bench quarter_phase_error at tt, ss and ff.
   * - Q3
     - An enable gate ahead of the true/complement split adds its rise/fall
       difference to the high time of ck, 0.8 to 3 ps, which the
       cross-coupled inverters cannot remove.
     - medium
     - qclk is not gated and draws about 20 µW with the latches held. qen
       cuts each latch's clocked stages from the supply through matched
       header and footer devices and holds its nodes through matched reset
       devices, so the outputs stop while the clocks run.
     - qdiv bench, with qclk_duty (ck rising to ckb rising less the high time
       of clk_out) and held_power printed.
   * - Q4
     - The mismatch row had no σ budget, and the output buffer's 2-fin slicer
       was expected to give about 0.9 ps σ of half-rate high time alone.
     - medium
     - A σ budget of 1.2 ps with a nominal error of at most 1.0 ps at tt. The
       slicer was run alone first over 30 seeds and gave 1.12 ps σ, so the
       buffer was enlarged (slicer 12 fins, second stage 24, coupling
       capacitor 12 fF) to about 0.45 ps σ, and the vco and outbuf benches
       ran again (doc/notes/qdiv-mismatch-budget.md).
     - qdiv_mismatch bench quarter_phase_error_run at tt, with the σ of the
       q0-to-q90 spacing and of the half-rate high time printed.
   * - Q5
     - CI cost of the new benches and of about 90 more devices in the lock
       run, and a mode change in lock never exercised. Setting the mode in
       CTRL would rewrite enable and start and drop lock.
     - medium
     - The qdiv bench reads codes once for both targets and the seeds reuse
       the nominal run's band and vctrl, each from settled plates; the loop
       bench steps qen high 22 reference cycles before the end of its run,
       inside the window of lock, static phase error and power; the mode
       bit lives in OUTPUT (address 5, bit 0 QEN, reset 0).
     - loop bench lock and lock_tt with the qen step, and its power row with
       the quarter-rate output running; logic bench case of QEN written in
       lock; CI time table (doc/notes/ci-time.md).


5. Review of the ring supply and of the jitter plan
===================================================

Two plans were read by reviewers who had only the specification and the plan:
one to reject the supply inside the ring, and one to scale the loop core in
impedance for the row jitter_low. The supply plan was set aside and the ring
got its own supply pin, vddr. The jitter plan is built with k = 5, because
the noise bench's worst point at k = 4 was 0.954 ps at tt, above the 0.9 ps
that J3 set for taking k = 5 (doc/notes/loop-core-scaling.md). The supply
figures of every path, on vddr and on vdd, are given by the noise bench
(section 6, V1 and V2).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A header run as a current source keeps only 0.165 to 0.215 V of drain
       voltage at ss and 105 °C, where it pushes 1.9 to 5.9 MHz/mV, so 20 dB
       of supply rejection inside the ring is out of reach.
     - fatal
     - The plan was set aside. The ring has its own supply pin vddr (headers
       and plate-bias wells), which every testbench ties to vdd.
     - The noise bench at every corner gives the ring's pushing at the
       channel-2 point and at the corner's two extreme lock points, and the
       ripple and flat noise on vddr whose own jitter is 0.5 ps rms
       (vddr_* figures, section 6, V2);
       the vco bench gives the ring's rail current.
   * - S2
     - A saturated header leaves too little tuning above vcal_mid for a
       one-channel write, and its Kvco falls to about half.
     - serious
     - Set aside with S1. The header is unchanged.
     - None needed, the header is unchanged.
   * - S3
     - The supply transfer down to 10 kHz cannot be read from transients of a
       7.5 GHz ring, and a filter returned to vdd opens an unmeasured path
       through the idle buffer.
     - serious
     - Supply figures are to come from short static decks and ``.ac`` runs
       of each block's netlist with vdd as the source. The filter stays on
       vss.
     - The noise bench at every corner in CI: vddr and every vdd path from
       short static decks and ``.ac`` runs of each block's netlist
       (bench/supply.tcl, ``doc/notes/supply-vdd-figures.md``).
   * - S4
     - A header in saturation puts its whole drain noise into the ring.
     - minor
     - Set aside with S1.
     - None needed.
   * - S5
     - With the filter on vdd, c1 follows the supply while the ladder follows
       0.464 of it, about 35 tracking steps over ±5%.
     - minor
     - Set aside with S1. The tracking taps are to be checked against a slow
       supply drift in the track bench.
     - Track bench at every corner in CI: each need is read at vcal_mid
       moved with the 2% supply drift as the ladder moves it. The taps
       themselves are not built yet.
   * - J1
     - Scaling only the filter resistors and Rb would put 228 to 240 mV across
       the pump's degeneration, out of its headroom.
     - fatal
     - Every element of the core scales, degeneration, bias branches and
       compensation included.
     - cp bench and cp_mismatch run (pump mismatch and its 30 seeds), loop
       bench (lock, spur, power) at every corner in CI, on the core scaled
       by five.
   * - J2
     - Supply pushing does not scale, so the rail must be stated for 0.5 ps,
       not 1 ps.
     - serious
     - jitter_low is device noise only, and the datasheet is to give the rail
       noise and ripple that add 0.5 ps, with the rail current.
     - The noise bench at every corner in CI: the ripple and flat noise on
       vddr and on every vdd path whose own jitter is 0.5 ps rms, added in
       root sum square (supply_total_ps), at channel 2 and at the worst lock
       point (section 6, V2).
   * - J3
     - Channel 2 from cold is not the worst lock point, and a fixed kick is a
       quarter of its size on nodes four times larger.
     - serious
     - jitter_worst_ps over every pm point, the ring at the two extreme lock
       points, the kick scaled with the nodes.
     - noise bench at every corner in CI: jitter_worst_ps over every point
       that the pm bench judges, the ring read at the corner's lowest and
       highest lock vctrl with a 2.5 fC kick on the 720-fin stages, and the
       kicks in pairs of opposite sign that stop the run when not linear
       (doc/notes/noise-isf-sign-pairs.md).
   * - J4
     - R3 at an eighth with C3 at eight times but C2 at four lowers the ss
       margin to 58.4°.
     - minor
     - C3 with the vco input at six times.
     - R3 1.5 kOhm and C3 431 fF with the 19 fF vco input at k = 5; pm bench
       (phase margin over every point in reach) and loop bench at every
       corner in CI.
   * - J5
     - Plate-bias devices and force switches left unscaled settle four times
       slower than the bench and controller waits allow.
     - minor
     - They scale with the core, and the waits are to be checked at ss.
     - Plate-bias devices 5 fins: the vco bench's two windows that must
       agree at every corner in CI. Force path: the force_settle design bench
       at ss (doc/notes/force-settling.md); the count window's mean error is
       0.04% of the trim's slope, so the 8-cycle waits stand; the logic and
       model benches run the calibration at every corner in CI.


6. Review of the scaled core
============================

The core scaled by five was reviewed once it met every row and jitter_low at
every corner. The review ran CI again on a fresh clone, recomputed seven
figures from the logs by independent means, and swept the cp deck at ss below
its window. The recomputations agreed with the project, and the faults below
are what the scaling left open. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - vdd reaches the ring through the gates of the band switches, which
       the controller's outputs drive at vdd (about 1.1 MHz/mV at ff code 15
       by estimate), and the detector, the reference buffer, qclk and qdiv
       have no supply figure.
     - serious
     - The vco buffers its band bits on vddr inside the cell, so that vdd
       reaches the ring only through its loads. The remaining vdd paths get
       figures from short static decks and ``.ac`` runs.
     - vco bench at every corner in CI (band plan, overlap, fine range and
       the switch gates' rise at code 15 with the drivers); the noise bench's
       supply_ring deck at every corner in CI (vdd into the ring through the
       band inputs, and vddr with the drivers); ``make crossings`` with the
       drivers (``doc/notes/vco-band-drivers.md``,
       ``doc/notes/range-crossings.md`` section 7).
   * - V2
     - Each supply figure let the loop's total rise by 0.5 ps, so each was a
       term of about 1 ps on its own, and each was read at channel 2 only,
       while the pushing moves by 15% over the lock points at ss.
     - serious
     - Each figure is the ripple or noise whose own jitter is 0.5 ps rms,
       added in root sum square to the loop's own jitter, with the total
       stated, at channel 2 and at the worst lock point.
     - noise bench at every corner in CI: every path's figures at channel 2
       and with the suffix _worst at the worst lock point, with
       supply_total_ps (bench/supply.tcl, model/mazclk/supply.py,
       tests/test_supply.py, ``doc/notes/supply-vdd-figures.md``).
   * - V3
     - Relock was judged on channel 2 and its neighbour only, while the
       phase margin that relock follows is least elsewhere (57.0° at ff).
     - serious
     - Every one-channel write between channels that share a band, both
       ways, at every lock point that calibration or a write can set, on
       the pulse-by-pulse model (``mazclk.relock``), and the worst pair on
       the behavioural loop with the controller, which the relock row
       judges.
     - model bench at every corner in CI: relock_ns of the worst pair, named
       by relock_from_channel, relock_to_channel, relock_band and
       relock_calibration_channel (tests/test_relock.py,
       ``doc/notes/model-relock-every-pair.md``).
   * - V4
     - A one-channel write locks the loop at 0.190 V at ss, below the 0.20 to
       0.45 V window over which the cp bench swept.
     - minor
     - The cp bench also gives its mismatch over 0.15 to 0.50 V, set in the
       datasheet beside the lowest and highest lock vctrl in reach. The
       row keeps its window.
     - cp bench at every corner in CI (mismatch_wide_pct and the mismatch at
       0.15, 0.17, 0.19 and 0.50 V); the datasheet's section 6 sets them
       beside the lowest and highest lock vctrl in reach.
   * - V5
     - The README held two tables of the run before the scaling and a
       results section that read as a run history, the scaling note said
       that every pole was kept, the model kept the unscaled pump current
       and trim unit, and two documents said that 35 µV costs 1 ps.
     - minor
     - One results table made from the CI run of this change, the history
       moved to ``doc/notes/run-history.md`` with an index of the notes by
       block, the scaling note and the constants corrected.
     - README and datasheet made from the CI run of this change;
       ``doc/notes/loop-core-scaling.md``; model/mazclk/loop.py.
   * - V6
     - The noise bench took 84 of the 437 CPU minutes of CI, 55 of them in
       three ring readings of 240 kicks.
     - minor
     - Ring readings of 54 kicks in place of 240: o1 is kicked through the
       cycle and vring through a third, o2 and o3 are o1's copies, checked by
       one pair each; the outbuf deck starts from settled plates.
     - CI time table (``doc/notes/ci-time.md`` section 7) and
       ``doc/notes/noise-bench-cpu.md``; the noise bench's jitter figures at
       every corner in CI, within 0.4% of the run before. The supply
       figures' output deck is one transient whose supplies step in turn.
       Side by side with the bench of e8b6bf8 at tt, the readings run at 37%
       of their CPU, but the whole bench, with the supply decks of V2, at
       68%, so the half is not met and stays in ``signoff/pending``
       (noise_bench_cpu, ``doc/notes/noise-bench-cpu.md`` section 5).

7. Review of the temperature tracking plan
==========================================

The tracking plan was reviewed twice, on the unscaled core (part 4 of the
review record, T1 to T5) and on the core scaled by five (part 8, X1 to X5;
these are not the crossings' X1 to X4 of section 2). When the DAC was sized
on the scaled core, before any device was drawn, two further faults were
found (D1 and D2, ``doc/notes/track-dac-sizing.md``). The window
comparators are in the top. A DAC of header slices was built, measured and
withdrawn (section 6 of that note), and the controller's tracking is not
built, so most covers below stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - T1
     - A DAC centred on its calibration code gives too little range toward
       heat; the worst channel needs more than half of the range one way.
     - high
     - The range is given each way about the calibration code and measured
       where each half is used (raised again by X1).
     - Track bench at every corner in CI: the need of every channel each
       way and the worst channel (17.8, 18.0 and 15.7% up at 105 °C and
       14.6, 16.1 and 15.6% down at 0 °C at tt, ss and ff, schematic). The
       range beside it is not built yet.
   * - T2
     - After a hot calibration, a loop cooled to 0 °C runs at 1.5 to 2.3
       times its trimmed gain, with a phase margin under 55° at ss.
     - high
     - The trim follows track, one code for every K track codes.
     - Drift bench (least phase margin): not built yet.
   * - T3
     - Holding vctrl at the window's edge leaves too little fine range for a
       one-channel write after heating.
     - high
     - vctrl held near vcal_mid by window comparators at ±20 mV.
     - Drift bench (relock at both ends): not built yet.
   * - T4
     - A binary-weighted header DAC is not monotonic at its carries.
     - medium
     - Unary segments above a binary part, in the mismatch run.
     - track_mismatch bench: not built yet. D2 finds that header slices
       stay non-monotonic at any size the CPU cap allows.
   * - T5
     - The ramp rate and its margin were wrong, and fast ramps hide the
       phase hit.
     - medium
     - Slow ramps, the loop settled at each step, isolated steps judged.
     - Drift bench and CI time table: not built yet.
   * - X1
     - The DAC's range was less than the need: at ss channel 2 calibrated
       cold on band 4 needs about +18% at 105 °C with a 2% sag.
     - serious
     - Rows raised to 20% up at 105 °C and 16.5% down at 0 °C; the track
       bench prints the need beside the range.
     - Track bench at every corner in CI: ss channel 2 on band 4 needs
       17.95% (schematic). The range is not built yet.
   * - X2
     - One header fin is 0.11 to 0.13% of f, and fixed-gate units dilute
       the vctrl header's share.
     - serious
     - Each unit a slice of the whole header in its own ratio; 11 bits or
       graded segments.
     - Not built. D1 and D2 find that such slices miss track_step and
       track_monotonic.
   * - X3
     - A comparator's kick moves an undecoupled ladder tap by tens of mV.
     - serious
     - Each new tap decoupled by at least 1 pF to vss or buffered.
     - track_mismatch bench at tt in CI: trip points and kick over 30
       seeds with the comparators driven from the decoupled taps and the
       filter's c1 (largest trip 5.5 mV, kick 4.1 mV on a tap); the loop
       bench with vcmp in the top. A first build was withdrawn after its CI
       run (``doc/notes/vcmp-window-comparators.md``).
   * - X4
     - A 0.04% step costs 7 to 10 ps at ss, and steps 64 cycles apart pile
       up.
     - serious
     - The phase hit is judged, at least 128 cycles between steps.
     - Drift bench: not built yet.
   * - X5
     - A write at a drift end leaves c1 outside the dead band, tracking
       then steps at full rate, and a write discards the trim that tracking
       moved.
     - serious
     - Tracking holds during a relock, its trim is an offset kept through
       writes, reach judged on adjusted counts.
     - Drift bench and logic bench: not built yet.
   * - D1
     - The header's leverage on f falls from 0.43 to 0.49 at code 0 to 0.13
       to 0.19 at the top, so the span that the rows need is 0.62 to 2.55
       of today's header, and equal units at 11 bits step 0.065 to 0.074%
       at code 0, above track_step's 0.04%. Graded segments do not help,
       because the unit sets the step within a segment.
     - serious
     - Not decided: 12 bits, or slices of another kind (resistors or
       capacitors, section 5 of the note), which changes the plan.
     - Scratch decks of the header scaled by a factor, at every corner
       (``doc/notes/track-dac-sizing.md`` sections 2 and 3); the DAC built
       at 11 bits and withdrawn stepped 0.091 to 0.097% at code 0 (track
       bench, section 7 of the note).
   * - D2
     - Under the specification's mismatch (20 mV over the root of the fin
       count, at any length) a slice's vctrl part acts as an offset of
       vctrl, so one unit varies by 6.5%. With the 15 slices that a 15% rise
       of the lock deck's CPU allows, a carry varies by 1.5 steps and steps
       back in a quarter of cases; a carry held to 0.25 steps needs about
       400 pF of vctrl gates.
     - serious
     - Not decided: slices monotonic by construction (ideal resistors or
       capacitors), which changes the plan.
     - Per-fin runs at tt (``doc/notes/track-dac-sizing.md`` section 4);
       the DAC built and withdrawn stepped back at a carry in 19 of 30
       seeds (track_mismatch, section 7 of the note).
